# ------------------------------------------------------------------------------
# trim.py  production trim of the reference at 27 C
# ------------------------------------------------------------------------------
"""The production trim: the code at 375 nA at trim codes 8 and 24, and from the
two the trim code that reaches the target, interpolated in 1/code and clamped
to 0..31. That code is converted and kept if it lies within a quarter of the
measured step of the target. Otherwise its neighbour toward the target is
converted, and further codes until the target lies between two codes, and the
best is kept."""

import dataclasses
import math

from converter import convert_together, ideal_code

# 375 nA is an accuracy input, so a bench at 1.2 V and 27 C keeps the trim's
# conversion at the chosen code as that input. No gain within the trim range
# clips it: a die 9 % low at code 8 reads about 876.
TRIM_CURRENT = 375e-9
MIDDLE = 16
LOW, HIGH = 8, 24               # trim codes that the interpolation measures
STEP = 1 / 180                  # design Iref step of one trim code, relative to the middle code
TRIM_VDD, TRIM_TEMP = 1.2, 27.0
WALK = 3                        # trim codes tried beyond the neighbour


@dataclasses.dataclass
class Trim:
    code: int
    clamped: bool
    estimate: float
    codes: dict
    conversions: dict = dataclasses.field(default_factory=dict)

    @property
    def conversion(self):
        """The trim's own conversion at the code kept."""
        return self.conversions[self.code]


def checked(*values):
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"codes must be positive and finite, got {value!r}")


def interpolate(low_code, high_code, target, low=LOW, high=HIGH):
    """Trim code at which the output code reaches target, from the codes at trim
    codes low and high. The output code goes as 1/Iref and Iref is linear in the
    trim code, so 1/code is linear in it."""
    checked(low_code, high_code, target)
    if not high_code < low_code:
        raise ValueError(f"code {high_code} at trim code {high} is not below code {low_code} at trim code {low}: "
                         "more reference current must give a lower code")
    return low + (1 / target - 1 / low_code) * (high - low) / (1 / high_code - 1 / low_code)


def code_step(low_code, high_code, target, low=LOW, high=HIGH):
    """Change of the output code for one trim code at the target, from the two
    measured codes."""
    checked(low_code, high_code, target)
    return target ** 2 * (1 / high_code - 1 / low_code) / (high - low)


def within_quarter(code, target, step):
    """Whether code lies within a quarter step of the target, so that a neighbour
    could only be nearer with less than half a step between them."""
    return abs(code - target) <= abs(step) / 4


def bracketed(codes, candidates, target):
    """Whether the converted candidates hold codes on both sides of the target."""
    values = [codes[trim] for trim in candidates]
    return min(values) <= target <= max(values)


def ahead(requests, jobs):
    """An extra for production_trim. In the first round that converts a code
    other than the two measured ones (the interpolated code, or a guess beside
    them), the jobs that it leaves free take requests(code), so that a
    conversion at the code kept is often done when the trim ends."""
    state = {"used": False}

    def extra(trims):
        others = [trim for trim in trims if trim not in (LOW, HIGH)]
        if state["used"] or not others or len(trims) >= jobs:
            return []
        state["used"] = True
        return requests(others[0])[:jobs - len(trims)]
    return extra


def production_trim(converter, extra=None, guess=None):
    """Runs at 1.2 V and 27 C, and leaves the converter there. extra, when given,
    takes the trim codes of each round and returns (converter, current, trim)
    requests that run beside them; their results come back as the second item.
    A guess is converted in the first round beside the two measured codes, which
    saves the check round whenever the interpolation lands on it."""
    converter.conditions(TRIM_VDD, TRIM_TEMP)
    target = ideal_code(TRIM_CURRENT)
    codes, conversions, early = {}, {}, []

    def convert(trims):
        more = extra(trims) if extra else []
        if more:
            done = convert_together([(converter, TRIM_CURRENT, trim) for trim in trims] + more, converter.jobs)
        else:
            done = converter.convert_all([(TRIM_CURRENT, trim) for trim in trims])
        for one in done[:len(trims)]:
            codes[one.trim], conversions[one.trim] = one.code, one
        early.extend(done[len(trims):])

    convert([LOW, HIGH] + ([guess] if guess is not None and guess not in (LOW, HIGH) else []))
    estimate = interpolate(codes[LOW], codes[HIGH], target)
    step = code_step(codes[LOW], codes[HIGH], target)
    clamped = not 0 <= estimate <= 31
    nearest = int(min(max(round(estimate), 0), 31))
    if nearest not in codes:
        convert([nearest])

    # Mismatch in the trim mirror can leave two neighbours on one side of the
    # target (codes 812 and 812 at trim codes 17 and 18 for a target of 819 on
    # one die), so the trim walks on until the target lies between two codes.
    candidates = [nearest]
    for _ in range(1 + WALK):
        if within_quarter(codes[nearest], target, step) and len(candidates) == 1:
            break
        if bracketed(codes, candidates, target):
            break
        # a higher trim code gives more Iref and so a lower output code
        direction = 1 if codes[nearest] > target else -1
        following = (max(candidates) if direction > 0 else min(candidates)) + direction
        if not 0 <= following <= 31:
            break
        if following not in codes:
            convert([following])
        candidates.append(following)
    best = min(candidates, key=lambda trim: (abs(codes[trim] - target), trim != nearest))
    result = Trim(best, clamped, estimate, codes, conversions)
    return (result, early) if extra else result
