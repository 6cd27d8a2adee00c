# ------------------------------------------------------------------------------
# trim.py  production trim of the reference at 27 C
# ------------------------------------------------------------------------------
"""The production trim: the code at 400 nA at trim codes 8 and 24, 1/code
interpolated to the trim code, clamped to 0..31, then the chosen code and its
neighbour converted, and further codes until the target lies between two
codes, and the best kept."""

import dataclasses
import math

from converter import convert_together, ideal_code

TRIM_CURRENT = 400e-9
LOW, HIGH = 8, 24
TRIM_VDD, TRIM_TEMP = 1.2, 27.0
WALK = 3                        # trim codes tried beyond the two candidates


@dataclasses.dataclass
class Trim:
    code: int
    clamped: bool
    estimate: float
    codes: dict


def interpolate(low_code, high_code, target, low=LOW, high=HIGH):
    """Trim code at which the output code reaches target. The output code goes as
    1/Iref and Iref is linear in the trim code, so 1/code is linear in it."""
    for value in (low_code, high_code, target):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"codes must be positive and finite, got {value!r}")
    slope = (1 / high_code - 1 / low_code) / (high - low)
    if slope == 0:
        raise ValueError("the trim codes gave one output code, so the trim does not act")
    return low + (1 / target - 1 / low_code) / slope


def choose(estimate, lowest=0, highest=31):
    """The nearest trim code and its neighbour on the other side of the estimate,
    both within range, and whether the estimate had to be clamped."""
    clamped = not lowest <= estimate <= highest
    nearest = int(min(max(round(estimate), lowest), highest))
    other = nearest + (1 if estimate > nearest else -1)
    if not lowest <= other <= highest:
        other = nearest - 1 if nearest == highest else nearest + 1
    return nearest, other, clamped


def production_trim(converter, extra=None):
    """Runs at 1.2 V and 27 C, and leaves the converter there. extra, when given,
    takes the two candidate codes and returns (converter, current, trim) requests
    that run beside the candidates' conversions; their results come back as the
    second item."""
    converter.conditions(TRIM_VDD, TRIM_TEMP)
    target = ideal_code(TRIM_CURRENT)
    codes = {done.trim: done.code for done in converter.convert_all([(TRIM_CURRENT, LOW), (TRIM_CURRENT, HIGH)])}
    estimate = interpolate(codes[LOW], codes[HIGH], target)
    nearest, other, clamped = choose(estimate)
    missing = [(converter, TRIM_CURRENT, trim) for trim in (nearest, other) if trim not in codes]
    more = extra(nearest, other) if extra else []
    if missing or more:
        done = convert_together(missing + more, converter.jobs)
        codes.update({one.trim: one.code for one in done[:len(missing)]})
        more = done[len(missing):]
    # Mismatch in the trim mirror can leave both candidates on one side of the
    # target (codes 812 and 812 at trim codes 17 and 18 for a target of 819 on
    # one die), so the trim walks on until the target lies between two codes.
    candidates = [nearest, other]
    for _ in range(WALK):
        if bracketed(codes, candidates, target):
            break
        # a higher trim code gives more Iref and so a lower output code
        step = 1 if codes[nearest] > target else -1
        following = (max(candidates) if step > 0 else min(candidates)) + step
        if not 0 <= following <= 31:
            break
        codes[following] = converter.convert(TRIM_CURRENT, following).code
        candidates.append(following)
    best = min(candidates, key=lambda trim: (abs(codes[trim] - target), trim != nearest))
    result = Trim(best, clamped, estimate, codes)
    return (result, more) if extra else result


def bracketed(codes, candidates, target):
    """Whether the converted candidates hold codes on both sides of the target."""
    values = [codes[trim] for trim in candidates]
    return min(values) <= target <= max(values)
