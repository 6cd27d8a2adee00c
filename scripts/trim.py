# ------------------------------------------------------------------------------
# trim.py  production trim of the reference at 27 C
# ------------------------------------------------------------------------------
"""The production trim: the code at 400 nA at the middle trim code, and from it
the trim code that reaches the target at the reference's design step, clamped
to 0..31. That code is converted and kept if it lies within a quarter step of
the target. Otherwise its neighbour toward the target is converted, and further
codes until the target lies between two codes, and the best is kept."""

import dataclasses
import math

from converter import convert_together, ideal_code

TRIM_CURRENT = 400e-9
MIDDLE = 16
STEP = 1 / 180                  # Iref step of one trim code, relative to the middle code
TRIM_VDD, TRIM_TEMP = 1.2, 27.0
WALK = 3                        # trim codes tried beyond the neighbour


@dataclasses.dataclass
class Trim:
    code: int
    clamped: bool
    estimate: float
    codes: dict


def estimate_from(middle_code, target, middle=MIDDLE, step=STEP):
    """Trim code at which the output code reaches target. The output code goes as
    1/Iref and Iref is linear in the trim code, so 1/code is linear in it."""
    for value in (middle_code, target):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"codes must be positive and finite, got {value!r}")
    return middle + (middle_code / target - 1) / step


def production_trim(converter, extra=None):
    """Runs at 1.2 V and 27 C, and leaves the converter there. extra, when given,
    takes the trim codes of each round and returns (converter, current, trim)
    requests that run beside them; their results come back as the second item."""
    converter.conditions(TRIM_VDD, TRIM_TEMP)
    target = ideal_code(TRIM_CURRENT)
    codes, early = {}, []

    def convert(trims):
        more = extra(trims) if extra else []
        if more:
            done = convert_together([(converter, TRIM_CURRENT, trim) for trim in trims] + more, converter.jobs)
        else:
            done = converter.convert_all([(TRIM_CURRENT, trim) for trim in trims])
        codes.update({one.trim: one.code for one in done[:len(trims)]})
        early.extend(done[len(trims):])

    convert([MIDDLE])
    estimate = estimate_from(codes[MIDDLE], target)
    clamped = not 0 <= estimate <= 31
    nearest = int(min(max(round(estimate), 0), 31))
    if nearest not in codes:
        convert([nearest])

    # Mismatch in the trim mirror can leave two neighbours on one side of the
    # target (codes 812 and 812 at trim codes 17 and 18 for a target of 819 on
    # one die), so the trim walks on until the target lies between two codes.
    candidates = [nearest]
    for _ in range(1 + WALK):
        if within_quarter(codes[nearest], target) and len(candidates) == 1:
            break
        if bracketed(codes, candidates, target):
            break
        # a higher trim code gives more Iref and so a lower output code
        step = 1 if codes[nearest] > target else -1
        following = (max(candidates) if step > 0 else min(candidates)) + step
        if not 0 <= following <= 31:
            break
        if following not in codes:
            convert([following])
        candidates.append(following)
    best = min(candidates, key=lambda trim: (abs(codes[trim] - target), trim != nearest))
    result = Trim(best, clamped, estimate, codes)
    return (result, early) if extra else result


def within_quarter(code, target, step=STEP):
    """Whether code lies within a quarter step of the target, so that a neighbour
    could only be nearer with less than half the design step between them."""
    return abs(code - target) <= target * step / 4


def bracketed(codes, candidates, target):
    """Whether the converted candidates hold codes on both sides of the target."""
    values = [codes[trim] for trim in candidates]
    return min(values) <= target <= max(values)
