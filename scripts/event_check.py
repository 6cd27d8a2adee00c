# ------------------------------------------------------------------------------
# event_check.py  every comparator decision of a conversion answered
# ------------------------------------------------------------------------------
"""Checks that the logic took every comparator decision of one conversion, from
COMPOUT on, and raises EventMissed on the first one that it did not. A lost
event ends the frame early, so the run would otherwise read as a plain code
error (imtick design review, section Review of the comparator's third cut,
entries 34, 45 and 46)."""

import dataclasses
import math

import numpy

# ------------------------------------------------------------------- bounds
# Whole conversions on the extracted core at trim code 16 and 250 nA gave a
# one-shot delay of 0.44, 0.57 and 0.86 ns, EN low 1.73 to 2.03 ns after the
# EVENT rise and the steering or resets moving 1.68 to 1.96 ns after its fall
# (ff_1v32_70c, tt_1v20_27c, ss_1v08_0c). A lost edge is never answered, so the
# bounds only need to sit well above these and far below the 68 ns pulse.
DECISION_TO_PULSE = 2.5e-9      # about three times the slowest one-shot delay
RISE_ANSWER       = 4e-9        # twice the slowest EN answer
FALL_ANSWER       = 4e-9        # twice the slowest steering or reset answer
VALID_ANSWER      = 4e-9        # VALID after its falling clock edge, as the answers
EDGE_SLACK        = 5e-9        # CLK crosses half the supply 0.5 ns into its 1 ns edge

# ------------------------------------------------------------------ sequence
FRAME_EVENTS    = 17            # SREF, then VT(k) and X2(k) for k = 0..7
OVERFLOW_EDGE   = 7             # fifth counted SREF edge, counted from CLEAR as 0
EXIT_AFTER      = 8             # the EXIT edge that follows the overflow stop
OVERFLOW_EVENTS = 1             # a SREF decision between the fifth edge and the stop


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
    rise_answer: float          # EVENT rise to EN low
    fall_answer: float          # EVENT fall to the first steering or reset edge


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


# -------------------------------------------------------------------- check
def measure(time, supply, clear, decision, event, enable, clock, valid, steering):
    """The events of one conversion from its CLEAR edge on, and how the logic
    answered them. steering maps names to the steering and reset nets whose
    edges answer an EVENT fall (any of GIN1..GRFG, RST1, RST2)."""
    if not supply > 0 or not steering:
        raise ValueError("a positive supply and at least one steering or reset net are needed")
    half = supply / 2
    time = numpy.asarray(time, float)
    start = clear - EDGE_SLACK
    decisions, _ = crossings(time, decision, half)
    rises, falls = crossings(time, event, half)
    _, enable_falls = crossings(time, enable, half)
    clock_rises, clock_falls = crossings(time, clock, half)
    valid_rises, _ = crossings(time, valid, half)
    decisions, rises, valid_rises = decisions[decisions >= start], rises[rises >= start], valid_rises[valid_rises >= start]
    answers = numpy.sort(numpy.concatenate([numpy.concatenate(crossings(time, net, half))
                                            for net in steering.values()]))

    events = []
    for rise in rises:
        fall = first_after(falls, rise)
        if float(numpy.interp(rise, time, enable)) < half:
            rise_answer = 0.0
        else:
            rise_answer = first_after(enable_falls, rise) - rise
        fall_answer = first_after(answers, fall) - fall if math.isfinite(fall) else math.nan
        events.append(Event(last_before(decisions, rise), float(rise), fall, rise_answer, fall_answer))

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


def check(time, supply, clear, decision, event, enable, clock, valid, steering, partial=False):
    """Raises EventMissed on the first comparator decision that the logic missed,
    or on a frame that ended otherwise than its events say; returns the FrameEvents.

    Every COMPOUT rise must give an EVENT rise within DECISION_TO_PULSE, and
    every EVENT rise must follow one. EN must be low RISE_ANSWER after each
    EVENT rise, and a steering or reset net must move within FALL_ANSWER of
    each EVENT fall. An in-range frame has FRAME_EVENTS events and VALID rises
    on the falling clock edge after the edge that follows the last one. An
    overflow frame stops on the falling edge after the fifth counted SREF edge
    and raises VALID after the next one. The stop switches the comparator off,
    so such a frame has no event, or one whose decision came between that
    edge and the stop; its fall is not answered if it comes after the stop.

    partial is for the waveforms of a run that stalled. Only the edges whose
    bound ends before the last point are judged, and not the frame's end."""
    frame, decisions, stop = measure(time, supply, clear, decision, event, enable, clock, valid, steering)
    end = float(time[-1])
    misses = []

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
        if not one.rise_answer <= RISE_ANSWER and not (partial and one.rise + RISE_ANSWER > end):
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
