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


# ------------------------------------------------------------------ latency
class SrefLag(unittest.TestCase):
    # SREF starts at 2.5 us, and code 512 stands for 2 us of ramp
    def probe(self, *falls, code=512):
        events = tuple(event(fall) for fall in falls)
        frame = event_check.FrameEvents(events, RISES, FALLS, 30e-6, False)
        return converter.Conversion(250e-9, 16, code, 25, SUPPLY, 27.0, frame_events=frame)

    def test_known_answer(self):
        self.assertAlmostEqual(benches.sref_lag(self.probe(4.7e-6, 6.0e-6)), 200e-9, delta=1e-15)
        self.assertAlmostEqual(benches.sref_lag(self.probe(4.8e-6)), 300e-9, delta=1e-15)
        self.assertAlmostEqual(benches.sref_lag(self.probe(4.7e-6, code=256)), 1.2e-6, delta=1e-15)

    def test_event_before_the_sref_edge_is_not_counted(self):
        self.assertAlmostEqual(benches.sref_lag(self.probe(1.6e-6, 4.7e-6)), 200e-9, delta=1e-15)

    def test_no_event(self):
        with self.assertRaises(spice_run.SimulationError):
            benches.sref_lag(self.probe(1.0e-6))
        with self.assertRaises(spice_run.SimulationError):
            benches.sref_lag(converter.Conversion(250e-9, 16, 512, 25, SUPPLY, 27.0))


class LongestCurrents(unittest.TestCase):
    def test_known_answer(self):
        # with a 200 ns lag the event falls 10 ns after edge k at k - 0.19 of
        # Iref, a gain of 2 halves the current, and a longer lag lowers it
        self.assertEqual(benches.LONGEST_EDGES, (2, 3))
        low, high = benches.longest_currents(200e-9, 1.0)
        self.assertAlmostEqual(low, 1.81 * 125e-9, delta=1e-15)
        self.assertAlmostEqual(high, 2.81 * 125e-9, delta=1e-15)
        self.assertAlmostEqual(benches.longest_currents(200e-9, 2.0)[1], 2.81 * 62.5e-9, delta=1e-15)
        self.assertAlmostEqual(benches.longest_currents(300e-9, 1.0)[1], 2.71 * 125e-9, delta=1e-15)
        self.assertAlmostEqual(benches.longest_currents(200e-9, 1.0, after=20e-9)[0], 1.82 * 125e-9, delta=1e-15)

    def test_garbled(self):
        for lag, gain in ((math.nan, 1.0), (200e-9, 0.0), (200e-9, math.inf)):
            with self.assertRaises(ValueError):
                benches.longest_currents(lag, gain)


class VtZero(unittest.TestCase):
    def test_conversion(self):
        frame = frame_of(4.7030e-6, 6.8300e-6, vt_rise=6.7510e-6)
        done = converter.Conversion(250e-9, 16, 512, 25, SUPPLY, 27.0, frame_events=frame)
        found = benches.vt_zero(250e-9, done)
        self.assertEqual(found, benches.VtEvent(250e-9, 6.7510e-6, 6.8300e-6, 4.7030e-6, RISES[5]))

    def test_edge_is_the_first_rise_after_the_sref_event(self):
        found = benches.vt_zero(250e-9, converter.Conversion(250e-9, 16, 512, 25, SUPPLY, 27.0,
                                                             frame_events=frame_of(5.4000e-6, 6.5e-6)))
        self.assertEqual(found.edge, RISES[5])
        found = benches.vt_zero(250e-9, converter.Conversion(250e-9, 16, 512, 25, SUPPLY, 27.0,
                                                             frame_events=frame_of(5.6000e-6, 6.5e-6)))
        self.assertEqual(found.edge, RISES[6])

    def test_missed_conversion(self):
        miss = event_check.EventMissed("unanswered rise", 6.75e-6, "", frame_of(4.7030e-6, 6.8300e-6))
        found = benches.vt_zero(260e-9, miss)
        self.assertEqual((found.current, found.rise, found.fall), (260e-9, 6.8300e-6 - WIDTH, 6.8300e-6))

    def test_no_frame(self):
        self.assertIsNone(benches.vt_zero(260e-9, RuntimeError("stalled")))
        self.assertIsNone(benches.vt_zero(260e-9, spice_run.SimulationError("Timestep too small")))
        short = event_check.FrameEvents((event(4.7e-6),), RISES, FALLS, math.nan, False)
        self.assertIsNone(benches.vt_zero(260e-9, converter.Conversion(260e-9, 16, 0, 36, SUPPLY, 27.0,
                                                                       frame_events=short)))


class EdgeTargets(unittest.TestCase):
    # SREF event at 4.7030 us and TV(0) edge at 5.5005 us, so each pulse edge
    # spans one period from its own time less 0.7975 us: the rise from
    # 5.9535 us, the fall from 6.0325 us, past the falling edge at 6.0005 us
    def setUp(self):
        self.probe = point(250e-9, 6.7510e-6, 6.8300e-6)
        self.frame = event_check.FrameEvents((), RISES, FALLS, 30e-6, False)

    def test_known_answer(self):
        targets = benches.edge_targets(self.probe, self.frame)
        self.assertEqual([target.name for target in targets], ["rise_on_fall", "rise_on_rise", "fall_on_fall",
                                                               "fall_on_rise"])
        moments = [target.moment for target in targets]
        numpy.testing.assert_allclose(moments, [6.0005e-6, 6.5005e-6, 7.0005e-6, 6.5005e-6], rtol=0, atol=1e-15)

    def test_swapped_pulse_edges_move_the_targets(self):
        swapped = point(250e-9, 6.8300e-6, 6.7510e-6)
        moments = [target.moment for target in benches.edge_targets(swapped, self.frame)]
        numpy.testing.assert_allclose(moments, [7.0005e-6, 6.5005e-6, 6.0005e-6, 6.5005e-6], rtol=0, atol=1e-15)

    def test_two_edges_in_the_window(self):
        frame = event_check.FrameEvents((), RISES, tuple(sorted(FALLS + (6.4e-6,))), 30e-6, False)
        with self.assertRaises(spice_run.SimulationError):
            benches.edge_targets(self.probe, frame)

    def test_no_edge(self):
        frame = event_check.FrameEvents((), RISES[:3], FALLS[:3], 30e-6, False)
        with self.assertRaises(spice_run.SimulationError):
            benches.edge_targets(self.probe, frame)

    def test_unmeasured_probe(self):
        with self.assertRaises(spice_run.SimulationError):
            benches.edge_targets(point(250e-9, 6.7510e-6, 6.8300e-6, edge=math.nan), self.frame)
        with self.assertRaises(spice_run.SimulationError):
            benches.edge_targets(point(250e-9, math.nan, 6.8300e-6), self.frame)


class Distances(unittest.TestCase):
    def setUp(self):
        self.rise = benches.EdgeTarget("rise", "fall", 6.0005e-6)
        self.fall = benches.EdgeTarget("fall", "fall", 7.0005e-6)

    def test_distance_takes_the_target_edge(self):
        one = point(250e-9, 6.7510e-6, 6.8300e-6)
        self.assertAlmostEqual(benches.distance(one, self.rise), 0.7505e-6, delta=1e-15)
        self.assertAlmostEqual(benches.distance(one, self.fall), -0.1705e-6, delta=1e-15)

    def test_distance_unmeasured(self):
        self.assertEqual(benches.distance(None, self.rise), math.inf)
        self.assertEqual(benches.distance(point(250e-9, 6.7e-6, math.nan), self.fall), math.inf)

    def test_nearest_in_both_orders(self):
        early, late = point(1e-9, 5.7005e-6, 0.0), point(2e-9, 6.2005e-6, 0.0)
        tries = [(1e-9, None, early), (2e-9, None, late)]
        self.assertAlmostEqual(benches.nearest(tries, self.rise), 0.2e-6, delta=1e-15)
        self.assertAlmostEqual(benches.nearest(tries[::-1], self.rise), 0.2e-6, delta=1e-15)
        early, late = point(1e-9, 5.8005e-6, 0.0), point(2e-9, 6.3005e-6, 0.0)
        tries = [(1e-9, None, early), (2e-9, None, late)]
        self.assertAlmostEqual(benches.nearest(tries, self.rise), -0.2e-6, delta=1e-15)
        self.assertAlmostEqual(benches.nearest(tries[::-1], self.rise), -0.2e-6, delta=1e-15)

    def test_nearest_unmeasured(self):
        self.assertEqual(benches.nearest([], self.rise), math.inf)
        self.assertEqual(benches.nearest([(1e-9, None, None)], self.rise), math.inf)
        self.assertAlmostEqual(benches.nearest([(1e-9, None, None), (2e-9, None, point(2e-9, 6.0e-6, 0.0))],
                                               self.rise), -0.5e-9, delta=1e-15)


class SameBin(unittest.TestCase):
    def test_bins(self):
        probe = point(250e-9, 6.7510e-6, 6.8300e-6)
        inside = point(300e-9, 6.3510e-6, 6.4300e-6, sref=5.1e-6)
        beyond = point(200e-9, 6.9e-6, 6.98e-6, sref=4.4e-6, edge=4.5005e-6)
        self.assertEqual(benches.same_bin([probe, None, beyond, inside]), [probe, inside])
        self.assertEqual(benches.same_bin([beyond, probe, None]), [beyond])


class EdgeCurrent(unittest.TestCase):
    # at unit gain the event moves 8 ns earlier for each nA more
    SHIFT = PERIOD / 125e-9

    def setUp(self):
        self.probe = point(250e-9, 6.7510e-6, 6.8300e-6)
        self.rise = benches.EdgeTarget("rise", "fall", 6.0005e-6)
        self.fall = benches.EdgeTarget("fall", "fall", 7.0005e-6)

    def test_from_the_probe(self):
        self.assertAlmostEqual(benches.edge_current([self.probe], self.rise, self.SHIFT), 343.8125e-9, delta=1e-15)
        self.assertAlmostEqual(benches.edge_current([self.probe], self.fall, self.SHIFT), 228.6875e-9, delta=1e-15)
        self.assertAlmostEqual(benches.edge_current([self.probe], self.rise, 2 * self.SHIFT), 296.90625e-9,
                               delta=1e-15)

    def test_line_through_two_events(self):
        tried = point(320e-9, 6.0200e-6, 6.0990e-6)
        self.assertAlmostEqual(benches.edge_current([self.probe, tried], self.rise, self.SHIFT),
                               320e-9 + 0.0195e-6 * 70e-9 / 0.731e-6, delta=1e-15)

    def test_nearest_two_in_any_order(self):
        # the event curve bends, so the line through the wrong pair misses
        near = point(340e-9, 6.0300e-6, 0.0)
        nearer = point(345e-9, 5.9900e-6, 0.0)
        answer = 340e-9 + 5e-9 * 0.0295 / 0.04
        for measured in ([self.probe, near, nearer], [self.probe, nearer, near]):
            self.assertAlmostEqual(benches.edge_current(measured, self.rise, self.SHIFT), answer, delta=1e-15)

    def test_slope_from_an_event_far_enough(self):
        # two tries 0.2 nA apart, whose own line would give 5 ns/nA, and the
        # probe 93 nA away
        close, closer = point(343.0e-9, 6.0070e-6, 0.0), point(343.2e-9, 6.0060e-6, 0.0)
        slope = (0.7505e-6 - 5.5e-9) / (250e-9 - 343.2e-9)
        for measured in ([self.probe, close, closer], [self.probe, closer, close]):
            self.assertAlmostEqual(benches.edge_current(measured, self.rise, self.SHIFT), 343.2e-9 - 5.5e-9 / slope,
                                   delta=1e-15)
        self.assertAlmostEqual(benches.edge_current([close, closer], self.rise, self.SHIFT),
                               343.2e-9 + 5.5e-9 / self.SHIFT, delta=1e-15)

    def test_events_that_do_not_move_earlier(self):
        later = point(300e-9, 6.9e-6, 0.0)
        with self.assertRaises(ValueError):
            benches.edge_current([self.probe, later], self.rise, self.SHIFT)

    def test_between_the_nearest_on_each_side(self):
        # two late events nearer than the early one, whose own line would
        # leave the span between the sides
        late, later = point(343.0e-9, 6.0006e-6, 0.0), point(342.9e-9, 6.0007e-6, 0.0)
        early = point(343.2e-9, 5.9996e-6, 0.0)
        for measured in ([self.probe, late, later, early], [self.probe, early, later, late]):
            self.assertAlmostEqual(benches.edge_current(measured, self.rise, self.SHIFT), 343.02e-9, delta=1e-15)

    def test_between_events_out_of_order(self):
        # jitter puts the early event at the lower input
        early, late = point(343.0e-9, 6.0001e-6, 0.0), point(343.1e-9, 6.0008e-6, 0.0)
        for measured in ([self.probe, early, late], [self.probe, late, early]):
            current = benches.edge_current(measured, self.rise, self.SHIFT)
            self.assertAlmostEqual(current, 343.0e-9 + 0.1e-9 * 0.4 / 0.7, delta=1e-15)

    def test_equal_currents_are_one_event(self):
        again = point(250e-9, 6.7520e-6, 6.8310e-6)
        self.assertAlmostEqual(benches.edge_current([self.probe, again], self.rise, self.SHIFT),
                               250e-9 + 0.7505e-6 / self.SHIFT, delta=1e-15)

    def test_other_bin_not_used(self):
        beyond = point(200e-9, 5.9e-6, 5.98e-6, sref=4.3e-6, edge=4.5005e-6)
        self.assertAlmostEqual(benches.edge_current([self.probe, beyond], self.rise, self.SHIFT),
                               benches.edge_current([self.probe], self.rise, self.SHIFT), delta=1e-21)

    def test_unmeasured_fall_not_used(self):
        tried = point(320e-9, 6.0200e-6, math.nan)
        self.assertAlmostEqual(benches.edge_current([self.probe, tried], self.fall, self.SHIFT), 228.6875e-9,
                               delta=1e-15)
        with self.assertRaises(ValueError):
            benches.edge_current([point(250e-9, 6.7510e-6, math.nan)], self.fall, self.SHIFT)

    def test_out_of_range(self):
        with self.assertRaises(ValueError):
            benches.edge_current([self.probe], benches.EdgeTarget("rise", "fall", 0.5e-6), self.SHIFT)
        with self.assertRaises(ValueError):
            benches.edge_current([self.probe], benches.EdgeTarget("fall", "rise", 9.5e-6), self.SHIFT)


class MeasuredShift(unittest.TestCase):
    def test_known_answer_in_any_order(self):
        low, middle, high = (point(240e-9, 6.8310e-6, 0.0), point(250e-9, 6.7510e-6, 0.0),
                             point(270e-9, 6.5510e-6, 0.0))
        for measured in ([middle, low, high], [middle, high, low]):
            self.assertAlmostEqual(benches.measured_shift(measured), -9.333333e-9 / 1e-9, delta=1e-6)

    def test_other_bin_and_single_event(self):
        middle = point(250e-9, 6.7510e-6, 0.0)
        beyond = point(200e-9, 5.0e-6, 0.0, sref=4.3e-6, edge=4.5005e-6)
        self.assertTrue(math.isnan(benches.measured_shift([middle, beyond, None])))


class FakeLatencyBench:
    """Conversions of a perfect converter at unit gain whose SREF event falls
    LAG after the ramp time of its input, and whose VT(0) pulse falls VT_LAG
    after 2 E - t_sref, with an error added to the given conversions, a
    jitter that follows the input, or no pulse rise within a dead zone
    (moment, half width)."""

    def __init__(self, errors=None, failing=(), jitter=None, dead_zone=None):
        self.jobs = 2
        self.batches = []
        self.currents = []
        self.errors = errors or {}
        self.jitter = jitter or (lambda current: 0.0)
        self.failing = failing
        self.dead_zone = dead_zone
        self.count = 0

    def conditions(self, vdd, temp):
        self.vdd, self.temp = vdd, temp

    def conversion(self, current, trim):
        self.count += 1
        if self.count in self.failing:
            return spice_run.SimulationError("Timestep too small")
        code = min(converter.FULL_CODE, round(converter.ideal_code(current)))
        sref = CLEAR + 2 * PERIOD + LAG + PERIOD * current / converter.IREF
        edge = next(rise for rise in RISES if rise > sref)
        fall = 2 * edge - sref + VT_LAG + self.errors.get(self.count, 0.0) + self.jitter(current)
        if self.dead_zone:
            moment, half = self.dead_zone
            if abs(fall - WIDTH - moment) < half:
                fall = moment + math.copysign(half, fall - WIDTH - moment) + WIDTH
        frame = frame_of(sref, fall)
        return converter.Conversion(current, trim, code, 30, self.vdd, self.temp, frame_events=frame)

    def convert_all(self, requests, keep_failures=False):
        self.batches.append(len(requests))
        self.currents += [current for current, _ in requests]
        return [self.conversion(current, trim) for current, trim in requests]


def latency_figures(bench):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        benches.latency(bench, SUPPLY, 27.0)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output.getvalue(), re.M)}


class Latency(unittest.TestCase):
    def test_four_edges_in_rounds_of_two(self):
        bench = FakeLatencyBench()
        figures = latency_figures(bench)
        # probe and 600 nA, the four edge inputs, the two longest inputs
        self.assertEqual(bench.batches, [2, 4, 2])
        for name in ("rise_on_fall", "rise_on_rise", "fall_on_fall", "fall_on_rise"):
            self.assertEqual(figures[f"edge_{name}_conversions"], 1)
            self.assertLess(abs(figures[f"edge_{name}_offset_ns"]), 0.01)
        # the rise comes one width before the fall, so it needs that much less input
        self.assertAlmostEqual(figures["edge_rise_on_fall_current_na"] - figures["edge_fall_on_fall_current_na"],
                               -WIDTH / 8e-9, delta=0.01)
        self.assertAlmostEqual(figures["sref_lag_ns"], 200, delta=0.1)
        self.assertEqual(figures["overrange_deficit"], 0)
        self.assertEqual(figures["failed_conversions"], 0)

    def test_retry_is_paired_with_a_longest_input(self):
        # the second edge input (the rise on a rising edge) lands 0.8 ns late,
        # the line from it lands the next try 0.8 ns early, and the third
        # try lands between the two, about 0.4 ns early
        bench = FakeLatencyBench(errors={4: 0.8e-9})
        figures = latency_figures(bench)
        self.assertEqual(bench.batches, [2, 4, 2, 2])
        self.assertEqual(figures["edge_rise_on_rise_conversions"], 3)
        self.assertEqual(figures["edge_fall_on_rise_conversions"], 1)
        offsets = [abs(value) for name, value in figures.items() if re.fullmatch(r"edge_\w+_on_\w+_offset_ns", name)]
        self.assertEqual(len(offsets), 4)
        self.assertEqual(figures["edge_offset_max_ns"], max(offsets))
        self.assertTrue(-0.45 < figures["edge_rise_on_rise_offset_ns"] < -0.35)

    def test_jitter_takes_new_inputs_and_fills_every_round(self):
        # events that jitter by up to 0.9 ns with the input's picoamperes
        bench = FakeLatencyBench(jitter=lambda current: 0.9e-9 * math.sin(current * 1.3e12))
        figures = latency_figures(bench)
        self.assertTrue(all(size % 2 == 0 for size in bench.batches[:-1]), bench.batches)
        for name in ("rise_on_fall", "rise_on_rise", "fall_on_fall", "fall_on_rise"):
            self.assertLessEqual(figures[f"edge_{name}_conversions"], 2 * (1 + benches.EDGE_RETRIES))
        self.assertEqual(len(bench.currents), len(set(bench.currents)))
        offsets = [abs(value) for name, value in figures.items() if re.fullmatch(r"edge_\w+_on_\w+_offset_ns", name)]
        self.assertEqual(figures["edge_offset_max_ns"], max(offsets))

    def test_second_try_in_a_spare_slot(self):
        # no event pulse rises within 0.7 ns of the rising edge at 6.5005 us,
        # so that edge input misses every time, its first retries take the
        # longest inputs along, and each retry after them comes with a second try
        bench = FakeLatencyBench(dead_zone=(RISES[6], 0.7e-9))
        figures = latency_figures(bench)
        self.assertEqual(bench.batches, [2, 4] + [2] * benches.EDGE_RETRIES)
        seconds = benches.EDGE_RETRIES - len(benches.LONGEST_EDGES)
        self.assertEqual(figures["edge_rise_on_rise_conversions"], 1 + benches.EDGE_RETRIES + seconds)
        self.assertEqual(figures["edge_fall_on_rise_conversions"], 1)
        self.assertAlmostEqual(figures["edge_offset_max_ns"], 0.7, delta=1e-6)
        self.assertEqual(len(bench.currents), len(set(bench.currents)))

    def test_largest_of_the_four_in_either_place(self):
        for conversion in (3, 6):
            bench = FakeLatencyBench(errors={conversion: 0.45e-9})
            figures = latency_figures(bench)
            self.assertAlmostEqual(figures["edge_offset_max_ns"], 0.45, delta=0.01)

    def test_failed_conversion_fails_after_the_figures(self):
        bench = FakeLatencyBench(failing=(5,))
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            with self.assertRaises(spice_run.SimulationError):
                benches.latency(bench, SUPPLY, 27.0)
        self.assertIn("failed_conversions = 1", output.getvalue())
        self.assertNotIn("code_error_lsb", output.getvalue())

    def test_failed_probe(self):
        with self.assertRaises(spice_run.SimulationError):
            latency_figures(FakeLatencyBench(failing=(1,)))


# ------------------------------------------------------------------ power-up
def settling_signal(final, step, tau, start=1e-6, stop=301e-6, points=30001):
    """A node that leaves the ramp step away from its final value and settles
    with time constant tau."""
    time = numpy.linspace(0.0, stop, points)
    return time, final + step * numpy.exp(-numpy.clip(time - start, 0.0, None) / tau)


class SettlingTime(unittest.TestCase):
    def test_exponential(self):
        time, signal = settling_signal(0.6, 1e-3, 10e-6)
        answer = 10e-6 * math.log(1e-3 / 60e-6)
        self.assertAlmostEqual(benches.settling_time(time, signal, 60e-6, 1e-6), answer, delta=10e-9)
        self.assertAlmostEqual(benches.settling_time(time, signal, 120e-6, 1e-6), answer - 10e-6 * math.log(2),
                               delta=10e-9)

    def test_either_direction(self):
        time, signal = settling_signal(0.6, -1e-3, 10e-6)
        self.assertAlmostEqual(benches.settling_time(time, signal, 60e-6, 1e-6), 10e-6 * math.log(1e-3 / 60e-6),
                               delta=10e-9)

    def test_counted_from_start(self):
        time, signal = settling_signal(0.6, 1e-3, 10e-6)
        self.assertAlmostEqual(benches.settling_time(time, signal, 60e-6, 0.5e-6),
                               10e-6 * math.log(1e-3 / 60e-6) + 0.5e-6, delta=10e-9)

    def test_last_entry_into_the_band(self):
        # enters the band at 30 us, overshoots out of it at 40 us and is back at 50 us
        time = numpy.linspace(0.0, 200e-6, 20001)
        signal = numpy.interp(time, [0, 1e-6, 30e-6, 40e-6, 45e-6, 50e-6, 60e-6],
                              [0, 1e-3, 0, 0, -100e-6, -50e-6, 0])
        self.assertAlmostEqual(benches.settling_time(time, signal, 60e-6, 1e-6), 48e-6, delta=10e-9)
        self.assertAlmostEqual(benches.settling_time(time[::3], signal[::3], 60e-6, 1e-6), 48e-6, delta=10e-9)

    def test_not_settled_by_the_end(self):
        time, signal = settling_signal(0.6, 1e-3, 30e-6, stop=200e-6)
        with self.assertRaisesRegex(ValueError, "not settled|had not settled"):
            benches.settling_time(time, signal, 12e-6, 1e-6)

    def test_never_left_the_band(self):
        time = numpy.linspace(0.0, 200e-6, 2001)
        with self.assertRaises(ValueError):
            benches.settling_time(time, numpy.full_like(time, 0.6), 60e-6, 1e-6)
        with self.assertRaises(ValueError):
            benches.settling_time(time, numpy.where(time < 0.5e-6, 0.0, 0.6), 60e-6, 1e-6)

    def test_garbled(self):
        time, signal = settling_signal(0.6, 1e-3, 10e-6)
        broken = signal.copy()
        broken[100] = math.nan
        for args in ((time, broken, 60e-6, 1e-6), (time[:-1], signal, 60e-6, 1e-6), (time[::-1], signal, 60e-6, 1e-6),
                     (time, signal, 0.0, 1e-6), (time, signal, math.nan, 1e-6), (time, signal, 60e-6, 290e-6),
                     (time[:1], signal[:1], 60e-6, 0.0)):
            with self.assertRaises(ValueError):
                benches.settling_time(*args)


def block_vectors(taus, temp=27.0, irefo_step=1e-9):
    """Block run vectors whose nodes each settle with their own time constant
    from 1000 times their band."""
    bands = benches.settling_bands(temp)
    time, current = settling_signal(125e-9, irefo_step, taus.get("irefo", 5e-6))
    vectors = {"time": time, "i(vhold)": current, "vcp": settling_signal(0.7, 1e-3, 5e-6)[1]}
    for node, band in bands.items():
        vectors[node] = settling_signal(0.5, 1000 * band, taus.get(node, 5e-6))[1]
    return vectors


class PowerupSettling(unittest.TestCase):
    def test_bands(self):
        bands = benches.settling_bands(27.0)
        self.assertAlmostEqual(bands["vcg"], 60e-6, delta=1e-12)
        for node in ("vbp", "vbn", "vbw"):
            self.assertAlmostEqual(bands[node], 0.5 / 1024 * 0.025865, delta=2e-9)
        self.assertAlmostEqual(benches.settling_bands(0.0)["vbp"], 0.5 / 1024 * 0.023539, delta=2e-9)
        self.assertAlmostEqual(benches.settling_bands(70.0)["vbw"], 0.5 / 1024 * 0.029574, delta=2e-9)
        self.assertNotIn("vcp", bands)

    def test_irefo_to_half_an_lsb(self):
        # 1 nA off at the ramp's end, 0.5 LSB of 125 nA is 61 pA
        found = benches.powerup_settling(block_vectors({"irefo": 10e-6}), 27.0)
        self.assertAlmostEqual(found["irefo"], 10e-6 * math.log(1e-9 / (125e-9 * 0.5 / 1024)), delta=10e-9)

    def test_each_node_against_its_own_band(self):
        found = benches.powerup_settling(block_vectors({"vbp": 6e-6, "vcg": 7e-6}), 27.0)
        self.assertAlmostEqual(found["vbp"], 6e-6 * math.log(1000), delta=10e-9)
        self.assertAlmostEqual(found["vcg"], 7e-6 * math.log(1000), delta=10e-9)
        self.assertAlmostEqual(found["vbn"], 5e-6 * math.log(1000), delta=10e-9)
        self.assertEqual(sorted(found), ["irefo", "vbn", "vbp", "vbw", "vcg"])

    def test_band_follows_the_temperature(self):
        vectors = block_vectors({"vbw": 8e-6})
        cold = benches.powerup_settling(vectors, 0.0)["vbw"]
        self.assertAlmostEqual(cold - 8e-6 * math.log(1000), 8e-6 * math.log(300.15 / 273.15), delta=10e-9)

    def test_latest_in_either_place(self):
        for slow, tau in (("irefo", 20e-6), ("vbw", 12e-6), ("vcg", 12e-6)):
            found = benches.powerup_settling(block_vectors({slow: tau}), 27.0)
            self.assertEqual(max(found, key=found.get), slow)

    def test_missing_or_garbled(self):
        for node in ("i(vhold)", "vbp", "vcg", "time"):
            vectors = block_vectors({})
            del vectors[node]
            with self.assertRaises(ValueError):
                benches.powerup_settling(vectors, 27.0)
        vectors = block_vectors({})
        vectors["vbn"] = vectors["vbn"][:-1]
        with self.assertRaises(ValueError):
            benches.powerup_settling(vectors, 27.0)
        vectors = block_vectors({}, irefo_step=0.0)
        with self.assertRaises(ValueError):
            benches.powerup_settling(vectors, 27.0)


class FirstGoodCode(unittest.TestCase):
    def valid(self, moment):
        time = numpy.linspace(0.0, 140e-6, 140001)
        return time, SUPPLY * numpy.clip((time - moment) / 1e-9, 0.0, 1.0)

    def test_crossing(self):
        time, valid = self.valid(127.2e-6)
        self.assertAlmostEqual(benches.first_good_code(982, 982, time, valid, SUPPLY, 101.5e-6), 127.2005e-6,
                               delta=1e-12)
        self.assertAlmostEqual(benches.first_good_code(982, 982, time, valid, 1.6 * SUPPLY, 101.5e-6), 127.2008e-6,
                               delta=1e-12)

    def test_code_change(self):
        time, valid = self.valid(127.2e-6)
        for first in (976, 988):
            benches.first_good_code(first, 982, time, valid, SUPPLY, 101.5e-6)
        for first in (975, 989):
            with self.assertRaises(spice_run.SimulationError):
                benches.first_good_code(first, 982, time, valid, SUPPLY, 101.5e-6)

    def test_valid_missing_or_early(self):
        time, valid = self.valid(150e-6)
        with self.assertRaises(ValueError):
            benches.first_good_code(982, 982, time, valid, SUPPLY, 101.5e-6)
        time, valid = self.valid(50e-6)
        with self.assertRaises(ValueError):
            benches.first_good_code(982, 982, time, valid, SUPPLY, 101.5e-6)
        time, valid = self.valid(127.2e-6)
        valid[5] = math.nan
        with self.assertRaises(ValueError):
            benches.first_good_code(982, 982, time, valid, SUPPLY, 101.5e-6)


class BlockDifference(unittest.TestCase):
    def runs(self):
        time = numpy.linspace(0.0, 150e-6, 1501)
        ramped = {"time": time, **{f"xdut.{node}": numpy.full_like(time, 0.5) for node in benches.BIAS_NODES}}
        block_time = numpy.linspace(0.0, 301e-6, 602)
        block = {"time": block_time, **{node: numpy.full_like(block_time, 0.5) for node in benches.BIAS_NODES}}
        return ramped, block

    def test_largest_node_in_the_window(self):
        ramped, block = self.runs()
        ramped["xdut.vbw"] = ramped["xdut.vbw"] + 3e-6
        block["vcg"] = block["vcg"] - 5e-6
        self.assertAlmostEqual(benches.block_difference(ramped, block, 101e-6), 5e-6, delta=1e-12)
        block["vcg"] = block["vcg"] + 4e-6
        self.assertAlmostEqual(benches.block_difference(ramped, block, 101e-6), 3e-6, delta=1e-12)

    def test_outside_the_window_not_counted(self):
        ramped, block = self.runs()
        ramped["xdut.vbp"] = numpy.where(ramped["time"] < 90e-6, 0.6, 0.5)
        self.assertAlmostEqual(benches.block_difference(ramped, block, 101e-6), 0.0, delta=1e-12)
        self.assertAlmostEqual(benches.block_difference(ramped, block, 95e-6), 0.1, delta=1e-12)

    def test_missing_or_garbled(self):
        ramped, block = self.runs()
        del ramped["xdut.vcp"]
        with self.assertRaises(ValueError):
            benches.block_difference(ramped, block, 101e-6)
        ramped, block = self.runs()
        ramped["xdut.vbn"][1000] = math.nan
        with self.assertRaises(ValueError):
            benches.block_difference(ramped, block, 101e-6)
        ramped, block = self.runs()
        with self.assertRaises(ValueError):
            benches.block_difference(ramped, block, 400e-6)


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
