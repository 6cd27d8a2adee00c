# ------------------------------------------------------------------------------
# event_check.py  every comparator decision of a conversion answered
# ------------------------------------------------------------------------------
"""Checks that the logic took every comparator decision of one conversion, from
COMPOUT on, and raises EventMissed on the first one that it did not. A lost
event ends the frame early, so the run would otherwise read as a plain code
error (imtick design review, section Review of the comparator's third cut,
entries 34, 45 and 46). A decision that comes well before the comparator's
own delay after its crossing is a miss too, because a long time step can let
the simulated latch decide early (entry 47)."""

import dataclasses
import math
import pathlib
import re

import numpy

# ------------------------------------------------------------------- bounds
# Whole conversions on the extracted core at trim code 16 and 250 nA gave a
# one-shot delay of 0.71, 0.89 and 1.30 ns, EN low 1.74 to 2.04 ns after the
# EVENT rise and the steering or resets moving 1.68 to 1.97 ns after its fall
# (ff_1v32_70c, tt_1v20_27c, ss_1v08_0c, 2026-12-22). A lost edge is never
# answered, so the bounds only need to sit well above these and far below the
# 68 ns pulse.
DECISION_TO_PULSE = 2.5e-9      # about twice the slowest one-shot delay
RISE_ANSWER       = 4e-9        # twice the slowest EN answer
FALL_ANSWER       = 4e-9        # twice the slowest steering or reset answer
VALID_ANSWER      = 4e-9        # VALID after its falling clock edge, as the answers
EDGE_SLACK        = 5e-9        # CLK crosses half the supply 0.5 ns into its 1 ns edge

# ------------------------------------------------------------------ sequence
FRAME_EVENTS    = 17            # SREF, then VT(k) and X2(k) for k = 0..7
OVERFLOW_EDGE   = 7             # fifth counted SREF edge, counted from CLEAR as 0
EXIT_AFTER      = 8             # the EXIT edge that follows the overflow stop
OVERFLOW_EVENTS = 1             # a SREF decision between the fifth edge and the stop

# ------------------------------------------------------------ decision delay
# Shortest crossing-to-pulse delay of the comparator bench by corner, over its
# eight cases (signoff sim signoff/imtick.toml comparator --corner C, extracted
# core, nominal sample, runs of 2026-12-22). Case 1 ramps C2 from 0 V over C1
# held at 5 mV. The bench ramps at the ideal 125 nA over C from held levels of
# 5 mV, 0.2 V and 0.395 V in both directions, a pedestal after the wake, and
# rearms after inputs reversed by 83 and 22 mV as at the start of X2. It does
# not cover the ramp of a trimmed Iref (up to 9 % steeper), the ss and ff
# processes at 1.2 V and 27 C, where the trim converts, or mismatch. The trim's
# conditions take the shortest delay of all corners. A mismatch sample is held
# to its own decisions alone, because its delays lay 13.8 ns below to 18.2 ns
# above the bench's (whole conversions of the eight samples at tt_1v20_27c and
# of sample 4 at ff_1v32_70c, 2026-12-22). So is a run on the schematic core,
# whose comparator without its wire loads decided 36.5 ns after the crossing
# at tt_1v20_27c (make psp-check in the CI run of 21b99a6). The bench times the one-shot's
# pulse, 0.7 to 1.3 ns after COMPOUT, so the bound is that much tighter on
# COMPOUT.
#    process vdd   temp      delay          case  range of the eight cases
BENCH_DELAYS = {
    ("tt", 1.20, 27): 49.00e-9,   # 1     49.00 to 49.90 ns
    ("ss", 1.08,  0): 51.57e-9,   # 1     51.57 to 53.42 ns
    ("ff", 1.32, 70): 49.48e-9,   # 1     49.48 to 50.18 ns
}
EARLY_DECISION = 5e-9           # allowed lead on the bench's shortest delay


class EventMissed(ValueError):
    """A comparator decision that the logic did not take, or a frame that did not
    end as its events say. kind names the miss and moment the edge left
    unanswered. frame holds the FrameEvents measured, for a bench that reports it."""

    def __init__(self, kind, moment, detail, frame=None):
        super().__init__(f"{kind} at {moment * 1e6:.4f} us: {detail}")
        self.kind, self.moment, self.detail, self.frame = kind, moment, detail, frame


@dataclasses.dataclass(frozen=True)
class Event:
    decision: float             # COMPOUT rise
    rise: float                 # EVENT rise
    fall: float                 # EVENT fall, nan if the run ended in the pulse
    rise_answer: float          # EVENT rise to EN low, nan if EN was low already
    fall_answer: float          # EVENT fall to the first steering or reset edge
    direction: int = 0          # DIR in its phase, 1 where C1 rises over C2
    crossing: float = math.nan  # the capacitors' crossing that the decision answers
    enabled: bool = True        # EN high at the EVENT rise

    @property
    def delay(self):
        """Crossing to COMPOUT rise; -inf for a decision before its crossing."""
        return self.decision - self.crossing


@dataclasses.dataclass(frozen=True)
class FrameEvents:
    events: tuple
    clock_rises: tuple          # frame edges, CLEAR first
    clock_falls: tuple
    valid: float                # VALID's first rise, nan if none
    overflow: bool

    def worst(self):
        """Largest one-shot delay, rise answer and fall answer, in seconds."""
        def largest(values):
            values = [value for value in values if math.isfinite(value)]
            return max(values) if values else math.nan
        return (largest(one.rise - one.decision for one in self.events),
                largest(one.rise_answer for one in self.events),
                largest(one.fall_answer for one in self.events))

    def shortest_delays(self):
        """Shortest decision delay of each direction of DIR, in seconds, nan for a
        direction without a decision."""
        return self.delays(min)

    def longest_delays(self):
        """Longest decision delay of each direction of DIR, in seconds."""
        return self.delays(max)

    def delays(self, statistic):
        def measured(direction):
            values = [one.delay for one in self.events if one.direction == direction and not math.isnan(one.delay)]
            return statistic(values) if values else math.nan
        return measured(0), measured(1)


# -------------------------------------------------------------- edge finding
def crossings(time, signal, level):
    """(rising, falling) arrays of the times at which signal crosses level, interpolated."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2 or not numpy.all(numpy.isfinite(signal)):
        raise ValueError("time and signal must be equal finite one-dimensional arrays of two or more points")
    above = signal >= level
    index = numpy.flatnonzero(above[:-1] != above[1:])
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    moments = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    up = above[index + 1]
    return moments[up], moments[~up]


def first_after(moments, start):
    """The first of the sorted moments at or after start, nan if none."""
    position = numpy.searchsorted(moments, start, side="left")
    return float(moments[position]) if position < len(moments) else math.nan


def last_before(moments, stop):
    position = numpy.searchsorted(moments, stop, side="right")
    return float(moments[position - 1]) if position > 0 else math.nan


# ------------------------------------------------------------ decision delay
def direction(number):
    """DIR in the phase of a frame's event number (0 for SREF, then VT(k) as
    2k + 1 and X2(k) as 2k + 2). DIR is the logic's phase flip, which moves at
    the rise of each VT event, so it is low in SREF and VT(0), high in X2(0)
    and VT(1), and so on. Low, the comparator takes C2 rising over C1."""
    return (number // 2) % 2


def crossing_before(time, ramp, held, start, decision):
    """The crossing of ramp over held that a decision answers, the last one
    between start and the decision; inf if ramp is still below held at the
    decision, and nan if it has been above since start."""
    if float(numpy.interp(decision, time, ramp)) < float(numpy.interp(decision, time, held)):
        return math.inf
    rising, _ = crossings(time, numpy.asarray(ramp, float) - numpy.asarray(held, float), 0.0)
    found = last_before(rising, decision)
    return found if found >= start else math.nan


def bench_delay(process, vdd, temp):
    """The comparator bench's shortest delay for the conditions, in seconds."""
    for (corner, supply, degrees), delay in BENCH_DELAYS.items():
        if process == corner and math.isclose(vdd, supply, abs_tol=1e-6) and math.isclose(temp, degrees, abs_tol=1e-6):
            return delay
    return min(BENCH_DELAYS.values())


def header_corner(header):
    """The MOS process corner (tt, ss or ff) of the model header file that a run
    includes, and whether it draws a mismatch sample."""
    text = pathlib.Path(header).read_text()
    found = set(re.findall(r"cornerMOSlv\.lib\s+mos_(tt|ss|ff)(_mismatch)?(?!\w)", text))
    if len(found) != 1:
        raise ValueError(f"{header} names {len(found)} MOS corners, one is needed for the decision delay")
    process, sample = found.pop()
    return process, bool(sample)


# -------------------------------------------------------------------- check
def measure(time, supply, clear, decision, event, enable, clock, valid, steering, c1, c2):
    """The events of one conversion from its CLEAR edge on, and how the logic
    answered them. steering maps names to the steering and reset nets whose
    edges answer an EVENT fall (any of GIN1..GRFG, RST1, RST2), and c1 and c2
    are the capacitor voltages, the comparator's inputs."""
    if not supply > 0 or not steering:
        raise ValueError("a positive supply and at least one steering or reset net are needed")
    half = supply / 2
    time = numpy.asarray(time, float)
    c1, c2 = numpy.asarray(c1, float), numpy.asarray(c2, float)
    if c1.shape != time.shape or c2.shape != time.shape or not numpy.all(numpy.isfinite(c1 - c2)):
        raise ValueError("c1 and c2 must be finite and sampled at the run's time points")
    start = clear - EDGE_SLACK
    decisions, _ = crossings(time, decision, half)
    rises, falls = crossings(time, event, half)
    _, enable_falls = crossings(time, enable, half)
    clock_rises, clock_falls = crossings(time, clock, half)
    valid_rises, _ = crossings(time, valid, half)
    decisions, rises, valid_rises = decisions[decisions >= start], rises[rises >= start], valid_rises[valid_rises >= start]
    answers = numpy.sort(numpy.concatenate([numpy.concatenate(crossings(time, net, half))
                                            for net in steering.values()]))

    # Each ramp is searched for its crossing from the rise of the event before,
    # because in TV both capacitors start from reset and cross at the start.
    events = []
    for number, rise in enumerate(rises):
        fall = first_after(falls, rise)
        enabled = float(numpy.interp(rise, time, enable)) >= half
        rise_answer = first_after(enable_falls, rise) - rise if enabled else math.nan
        fall_answer = first_after(answers, fall) - fall if math.isfinite(fall) else math.nan
        moment = last_before(decisions, rise)
        ramp, held = (c1, c2) if direction(number) else (c2, c1)
        since = rises[number - 1] if number else start
        crossing = crossing_before(time, ramp, held, since, moment) if math.isfinite(moment) else math.nan
        events.append(Event(moment, float(rise), fall, rise_answer, fall_answer, direction(number), crossing,
                            enabled))

    frame_rises = clock_rises[clock_rises >= start]
    frame_falls = clock_falls[clock_falls > frame_rises[0]] if len(frame_rises) else clock_falls[:0]
    valid_at = float(valid_rises[0]) if len(valid_rises) else math.nan
    stop = first_after(frame_falls, frame_rises[OVERFLOW_EDGE]) if len(frame_rises) > OVERFLOW_EDGE else math.nan
    exit_fall = first_after(frame_falls, frame_rises[EXIT_AFTER]) if len(frame_rises) > EXIT_AFTER else math.nan
    overflow = bool(math.isfinite(exit_fall) and exit_fall <= valid_at <= exit_fall + VALID_ANSWER)
    frame = FrameEvents(tuple(events), tuple(map(float, frame_rises)), tuple(map(float, frame_falls)), valid_at, overflow)
    return frame, decisions, stop


def ending(frame, end):
    """The misses of a frame's end: VALID after its last event, or after the
    overflow stop."""
    count = len(frame.events)
    period = float(numpy.median(numpy.diff(frame.clock_rises))) if len(frame.clock_rises) > 1 else math.nan
    if not math.isfinite(frame.valid):
        return [(end, "no exit", f"VALID never rose, after {count} events")]
    if frame.overflow:
        if count > OVERFLOW_EVENTS:
            return [(frame.events[OVERFLOW_EVENTS].decision, "extra decision",
                     f"an overflow frame has at most {OVERFLOW_EVENTS} event, this one {count}")]
        return []
    if count != FRAME_EVENTS:
        moment = frame.events[FRAME_EVENTS].decision if count > FRAME_EVENTS else frame.valid
        return [(moment, "extra decision" if count > FRAME_EVENTS else "short frame",
                 f"{count} events in an in-range frame, against {FRAME_EVENTS}")]
    last = frame.events[-1].fall
    if not last <= frame.valid <= last + 1.5 * period + VALID_ANSWER:
        return [(frame.valid, "exit not by the last digit",
                 f"VALID rose {(frame.valid - last) * 1e9:.1f} ns after the last EVENT fall")]
    return []


def check(time, supply, clear, decision, event, enable, clock, valid, steering, c1, c2, comparator_delay,
          partial=False):
    """Raises EventMissed on the first comparator decision that the logic missed,
    or on a frame that ended otherwise than its events say; returns the FrameEvents.

    Every COMPOUT rise must give an EVENT rise within DECISION_TO_PULSE, and
    every EVENT rise must follow one. EN must be high at each EVENT rise and
    low RISE_ANSWER after it, and a steering or reset net must move within
    FALL_ANSWER of each EVENT fall. An in-range frame has FRAME_EVENTS events and VALID rises
    on the falling clock edge after the edge that follows the last one. An
    overflow frame stops on the falling edge after the fifth counted SREF edge
    and raises VALID after the next one. The stop switches the comparator off,
    so such a frame has no event, or one whose decision came between that
    edge and the stop. A rise after the stop may find EN low, and a fall
    after it is not answered.

    Each decision must come after the crossing of C1 and C2 that it answers,
    the ramping capacitor over the held one as DIR sets them, and at most
    EARLY_DECISION before the longest delay of its direction in the frame. On
    the nominal sample it must also come at most EARLY_DECISION before
    comparator_delay, bench_delay() of the run's conditions. comparator_delay
    is None for a mismatch sample, whose own delays move by several
    nanoseconds in each direction, because the bench runs the nominal sample
    alone.

    partial is for the waveforms of a run that stalled. Only the edges whose
    bound ends before the last point are judged, and not the frame's end."""
    if comparator_delay is not None and not comparator_delay > EARLY_DECISION:
        raise ValueError(f"a comparator delay of {comparator_delay!r} s leaves no bound on the decisions")
    frame, decisions, stop = measure(time, supply, clear, decision, event, enable, clock, valid, steering, c1, c2)
    end = float(time[-1])
    longest = frame.longest_delays()
    misses = []

    def references(one):
        own = longest[one.direction]
        found = [(own, "the longest of its direction,")] if math.isfinite(own) else []
        if comparator_delay is not None:
            found.append((comparator_delay, "the comparator bench's"))
        return found

    rises = numpy.array([one.rise for one in frame.events])
    for moment in decisions:
        pulse = first_after(rises, moment)
        if partial and moment + DECISION_TO_PULSE > end:
            continue
        if not pulse - moment <= DECISION_TO_PULSE:
            misses.append((moment, "decision without a pulse", "COMPOUT rose and no EVENT pulse followed within "
                           f"{DECISION_TO_PULSE * 1e9:g} ns"))
    for one in frame.events:
        if not one.rise - one.decision <= DECISION_TO_PULSE:
            misses.append((one.rise, "pulse without a decision", "EVENT rose with no COMPOUT rise before it"))
        elif not one.delay >= 0 or any(one.delay < reference - EARLY_DECISION for reference, _ in references(one)):
            ramp, held = ("C1", "C2") if one.direction else ("C2", "C1")
            seen = (f"{one.delay * 1e9:.2f} ns after {ramp} crossed {held}" if math.isfinite(one.delay)
                    else f"before {ramp} crossed {held}" if one.delay < 0
                    else f"with {ramp} above {held} since the phase began")
            against = "which it must follow"
            if references(one):
                reference, name = max(references(one))
                against = f"against {name} {reference * 1e9:.2f} ns less {EARLY_DECISION * 1e9:g} ns"
            misses.append((one.decision, "early decision", f"COMPOUT rose {seen}, {against}"))
        if not one.enabled:
            if not (frame.overflow and one.rise >= stop):
                misses.append((one.rise, "rise with EN low", "EN was already low when EVENT rose"))
        elif not one.rise_answer <= RISE_ANSWER and not (partial and one.rise + RISE_ANSWER > end):
            misses.append((one.rise, "unanswered rise", f"EN was still high {RISE_ANSWER * 1e9:g} ns after EVENT rose"))
        if not math.isfinite(one.fall):
            if not partial:
                misses.append((one.rise, "unended pulse", "EVENT was still high when the run ended"))
        elif partial and one.fall + FALL_ANSWER > end:
            continue
        elif not one.fall_answer <= FALL_ANSWER and not (frame.overflow and one.fall >= stop - FALL_ANSWER):
            misses.append((one.fall, "unanswered fall", "no steering or reset net moved within "
                           f"{FALL_ANSWER * 1e9:g} ns of the EVENT fall"))

    if not partial:
        misses += ending(frame, end)

    if misses:
        moment, kind, detail = min(misses, key=lambda miss: miss[0])
        more = f" ({len(misses) - 1} more)" if len(misses) > 1 else ""
        raise EventMissed(kind, moment, detail + more, frame)
    return frame
