# ------------------------------------------------------------------------------
# test_benches.py  known answers for the whole-converter bench helpers
# ------------------------------------------------------------------------------
import contextlib
import io
import math
import pathlib
import re
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import benches
import converter
import event_check
import spice_run

SUPPLY  = 1.2
CLEAR   = converter.CLEAR_EDGE
PERIOD  = converter.PERIOD
WIDTH   = 79e-9                 # event pulse
LAG     = 0.2e-6                # SREF edge to the SREF event, less the ramp time of the code
VT_LAG  = 0.28e-6               # VT(0) fall after 2 E - t_sref
RISES   = tuple(CLEAR + 0.5e-9 + edge * PERIOD for edge in range(40))
FALLS   = tuple(rise + PERIOD / 2 for rise in RISES)


def event(fall, width=WIDTH):
    return event_check.Event(fall - width - 50e-9, fall - width, fall, 1.8e-9, 1.8e-9)


def frame_of(sref, vt_fall, vt_rise=None, valid=30e-6):
    """Frame events with the SREF pulse falling at sref and the VT(0) pulse
    falling at vt_fall, rising at vt_rise or one width before."""
    second = event(vt_fall) if vt_rise is None else event(vt_fall, vt_fall - vt_rise)
    return event_check.FrameEvents((event(sref), second), RISES, FALLS, valid, False)


def point(current, rise, fall, sref=4.7030e-6, edge=5.5005e-6):
    return benches.VtEvent(current, rise, fall, sref, edge)


# ------------------------------------------------------------------ falling edge
class FallingEdge(unittest.TestCase):
    # the falling-edge run's clock, EVENT rises on the falling edges that end
    # SREF and TV(0), and EN awake before each rise until it answers
    def setUp(self):
        period, half = benches.FALLING_EDGE_PERIOD, benches.FALLING_EDGE_PERIOD / 2
        rising = [0.1e-6 + index * period for index in range(6)]
        points = [(0.0, 0.0)]
        for moment in rising:
            points += [(moment, 0.0), (moment + 1e-9, SUPPLY), (moment + half, SUPPLY), (moment + half + 1e-9, 0.0)]
        self.time = numpy.arange(0.0, 1.6e-6, 0.05e-9)
        self.clock = numpy.interp(self.time, *zip(*points))
        self.rises = [rising[2] + half + 0.5e-9, rising[3] + half + 0.5e-9]

    def enable(self, answers, wake=40e-9):
        """EN low in reset and awake from the start of SREF, falling answers[k]
        after rise k and awake again wake after each fall; None leaves it high."""
        start = self.rises[0] - benches.FALLING_EDGE_PERIOD / 2 + 2e-9
        steps = [(0.0, 0.0), (start, 0.0), (start + 0.2e-9, SUPPLY)]
        for rise, answer in zip(self.rises, answers):
            if answer is not None:
                steps += [(rise + answer, SUPPLY), (rise + answer + 0.2e-9, 0.0),
                          (rise + answer + wake, 0.0), (rise + answer + wake + 0.2e-9, SUPPLY)]
        return numpy.interp(self.time, *zip(*steps))

    def judge(self, enable, clock=None, rises=None, vdd=SUPPLY):
        return benches.falling_edge_unanswered(self.time, enable, self.clock if clock is None else clock,
                                               self.rises if rises is None else rises, vdd)

    def test_answered(self):
        self.assertEqual(self.judge(self.enable([1.8e-9, 1.8e-9])), 0)
        self.assertEqual(self.judge(self.enable([4.5e-9, 4.5e-9])), 0)

    def test_late_or_never(self):
        self.assertEqual(self.judge(self.enable([1.8e-9, 5.5e-9])), 1)
        self.assertEqual(self.judge(self.enable([5.5e-9, 1.8e-9])), 1)
        self.assertEqual(self.judge(self.enable([11e-9, 11e-9])), 2)
        self.assertEqual(self.judge(self.enable([1.8e-9, None])), 1)
        self.assertEqual(self.judge(self.enable([None, None])), 2)

    def test_enable_low_before_the_rise(self):
        with self.assertRaises(spice_run.SimulationError):
            self.judge(SUPPLY - self.enable([1.8e-9, 1.8e-9]))
        with self.assertRaises(spice_run.SimulationError):
            self.judge(self.enable([-1e-9, 1.8e-9]))
        with self.assertRaises(spice_run.SimulationError):
            self.judge(self.enable([1.8e-9, 1.8e-9], wake=300e-9))

    def test_rise_off_the_falling_edge(self):
        with self.assertRaises(spice_run.SimulationError):
            self.judge(self.enable([1.8e-9, 1.8e-9]), clock=SUPPLY - self.clock)
        with self.assertRaises(spice_run.SimulationError):
            self.judge(self.enable([1.8e-9, 1.8e-9]), rises=[self.rises[0], self.rises[1] + 30e-12])
        self.assertEqual(self.judge(self.enable([1.8e-9, 1.8e-9]), rises=[self.rises[0], self.rises[1] + 10e-12]), 0)

    def test_threshold_at_half_the_supply(self):
        # EN answers by falling to 0.45 or 0.55 of the supply
        awake = self.enable([1.8e-9, 1.8e-9]) > SUPPLY / 2
        asleep = self.time < self.rises[0] - 10e-9
        for low, unanswered in ((0.45, 0), (0.55, 2)):
            enable = numpy.where(awake, SUPPLY, numpy.where(asleep, 0.0, low * SUPPLY))
            self.assertEqual(self.judge(enable), unanswered)

    def test_missing_or_garbled(self):
        enable = self.enable([1.8e-9, 1.8e-9])
        with self.assertRaises(ValueError):
            self.judge(enable, rises=[])
        with self.assertRaises(ValueError):
            self.judge(enable[:-1])
        broken = enable.copy()
        broken[10] = math.nan
        with self.assertRaises(ValueError):
            self.judge(broken)
        with self.assertRaises(ValueError):
            self.judge(enable, vdd=0.0)


if __name__ == "__main__":
    unittest.main()
