# ------------------------------------------------------------------------------
# test_model_fit.py  measurements of the model fit on known signals
# ------------------------------------------------------------------------------
import pathlib
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import model_fit
from model_fit import FitError


def grid(stop=1e-6, count=2001):
    return numpy.linspace(0.0, stop, count)


class LineAndWindow(unittest.TestCase):

    def test_line_fit_recovers_slope_and_intercept(self):
        time = grid()
        slope, intercept = model_fit.line_fit(time, 0.1 + 2e5 * time, 0.2e-6, 0.6e-6)
        self.assertAlmostEqual(slope, 2e5, delta=1e-6)
        self.assertAlmostEqual(intercept, 0.1, delta=1e-12)

    def test_line_fit_needs_three_points(self):
        with self.assertRaises(FitError):
            model_fit.line_fit(grid(), grid(), 0.1e-6, 0.1e-6 + 1e-10)

    def test_window_mean_of_a_ramp(self):
        time = grid()
        self.assertAlmostEqual(model_fit.window_mean(time, 3e6 * time, 0.2e-6, 0.4e-6), 0.9, delta=1e-9)

    def test_window_outside_the_run_fails(self):
        with self.assertRaises(FitError):
            model_fit.window_mean(grid(), grid(), -1e-9, 0.2e-6)

    def test_garbled_waveform_fails(self):
        signal = numpy.zeros(2001)
        signal[5] = numpy.nan
        with self.assertRaises(FitError):
            model_fit.window_mean(grid(), signal, 0.1e-6, 0.2e-6)
        with self.assertRaises(FitError):
            model_fit.line_fit(grid()[::-1], numpy.zeros(2001), 0.1e-6, 0.2e-6)
        with self.assertRaises(FitError):
            model_fit.crossings(grid(), numpy.zeros(5), 0.5)


class Edges(unittest.TestCase):

    def setUp(self):
        self.time = grid()
        self.pulse = numpy.where((self.time > 0.2e-6) & (self.time < 0.35e-6), 1.2, 0.0)

    def test_rising_and_falling_are_not_swapped(self):
        rising, falling = model_fit.crossings(self.time, self.pulse, 0.6)
        self.assertEqual(len(rising), 1)
        self.assertAlmostEqual(rising[0], 0.2e-6, delta=1e-9)
        self.assertAlmostEqual(falling[0], 0.35e-6, delta=1e-9)

    def test_pulse_width(self):
        (rise, fall), = model_fit.pulses(self.time, self.pulse, 0.6)
        self.assertAlmostEqual(fall - rise, 0.15e-6, delta=1e-9)

    def test_pulse_after_a_time(self):
        self.assertEqual(model_fit.pulses(self.time, self.pulse, 0.6, after=0.3e-6), [])

    def test_pulse_that_never_ends_fails(self):
        with self.assertRaises(FitError):
            model_fit.pulses(self.time, numpy.where(self.time > 0.5e-6, 1.2, 0.0), 0.6)


class Charges(unittest.TestCase):
    """A capacitor that steps by `arrived` when its branch comes on at 0.3 us,
    ramps at 0.1 V/us, and steps by `left` when it goes off at 0.8 us."""

    capacitance = 1.5e-12

    def signal(self, arrived, left):
        time = grid(1.2e-6, 24001)
        ramp = numpy.clip(time - 0.3e-6, 0, 0.5e-6) * 1e5
        value = 0.02 + ramp + arrived * (time >= 0.3e-6) + left * (time >= 0.8e-6)
        return time, value

    def test_arrival_step(self):
        time, value = self.signal(1e-3, 0.0)
        charge = model_fit.cycle_charge(time, value, 0.3e-6, 0.8e-6, self.capacitance)
        self.assertAlmostEqual(charge, 1.5e-15, delta=1e-18)

    def test_departure_step_keeps_its_sign(self):
        time, value = self.signal(0.0, -2e-3)
        charge = model_fit.cycle_charge(time, value, 0.3e-6, 0.8e-6, self.capacitance)
        self.assertAlmostEqual(charge, -3e-15, delta=1e-18)

    def test_short_branch_fails(self):
        time, value = self.signal(0.0, 0.0)
        with self.assertRaises(FitError):
            model_fit.cycle_charge(time, value, 0.3e-6, 0.35e-6, self.capacitance)

    def test_pwl_charge_of_a_trapezoid(self):
        points = [(10e-9, 0.0), (15e-9, 2e-6), (115e-9, 2e-6), (120e-9, 0.0)]
        self.assertAlmostEqual(model_fit.pwl_charge(points, 200e-9), 2e-6 * 105e-9, delta=1e-20)
        self.assertAlmostEqual(model_fit.pwl_charge(points, 65e-9), 2e-6 * 52.5e-9, delta=1e-20)
        self.assertEqual(model_fit.pwl_charge(points, 5e-9), 0.0)

    def test_pwl_charge_holds_the_last_value(self):
        points = [(0.0, 0.0), (1e-9, 1e-6)]
        self.assertAlmostEqual(model_fit.pwl_charge(points, 101e-9), 1e-6 * 100.5e-9, delta=1e-20)

    def test_pwl_out_of_order_fails(self):
        with self.assertRaises(FitError):
            model_fit.pwl_charge([(2e-9, 0.0), (1e-9, 1e-6)], 5e-9)

    def test_leakage_drift(self):
        time = numpy.linspace(0.0, 4e-6, 401)
        volts = 0.1 * time / 4e-6
        leakage = {"leak": 1e-11, "leak_slope": 1e-10, "held_leak": 0.0, "ramp_leak": -5e-11}
        # 10 pA plus 5 pA on average lost over 4 us, 50 pA gained over the last 3 us
        charge = model_fit.leakage_drift(time, volts, 0.0, 4e-6, leakage, ((1e-6, 4e-6, "ramp_leak"),))
        self.assertAlmostEqual(charge, -15e-12 * 4e-6 + 50e-12 * 3e-6, delta=1e-22)
        self.assertAlmostEqual(model_fit.leakage_drift(time, volts, 0.0, 4e-6, leakage), -15e-12 * 4e-6, delta=1e-22)

    def test_leakage_window_outside_the_run_fails(self):
        time = numpy.linspace(0.0, 1e-6, 11)
        leakage = {"leak": 0.0, "leak_slope": 0.0, "held_leak": 0.0, "ramp_leak": 0.0}
        with self.assertRaises(FitError):
            model_fit.leakage_drift(time, time, 0.5e-6, 2e-6, leakage)

    def test_held_change(self):
        time = grid()
        value = numpy.where(time > 0.5e-6, 0.35, 0.05)
        self.assertAlmostEqual(model_fit.held_change(time, value, 0.3e-6, 0.8e-6), 0.3, delta=1e-9)


class Currents(unittest.TestCase):

    def test_relative_slope(self):
        volts = numpy.linspace(0, 0.4, 9)
        start, slope = model_fit.relative_slope(volts, 125e-9 * (1 - 0.02 * volts))
        self.assertAlmostEqual(start, 125e-9, delta=1e-15)
        self.assertAlmostEqual(slope, -0.02, delta=1e-9)

    def test_relative_slope_of_a_branch_that_is_off(self):
        with self.assertRaises(FitError):
            model_fit.relative_slope(numpy.linspace(0, 0.4, 9), numpy.full(9, -1e-12))

    def test_superposed_table(self):
        units = [0.69e-9 * 2 ** bit for bit in range(5)]
        exact = {code: 113.8e-9 + sum(units[bit] for bit in range(5) if code >> bit & 1) for code in range(32)}
        table = model_fit.superposed_table({code: exact[code] for code in model_fit.TABLE_CODES})
        self.assertEqual(len(table), 32)
        for code in range(32):
            self.assertAlmostEqual(table[code], exact[code], delta=1e-18)
        self.assertGreater(table[17], table[16])

    def test_superposed_table_that_does_not_add_up_fails(self):
        measured = {code: 125e-9 + code * 0.69e-9 for code in model_fit.TABLE_CODES}
        measured[31] += 1e-11
        with self.assertRaises(FitError):
            model_fit.superposed_table(measured)
        del measured[4]
        with self.assertRaises(FitError):
            model_fit.superposed_table(measured)


class Delays(unittest.TestCase):

    def test_delay_fit_recovers_both_directions(self):
        levels = numpy.array([0.02, 0.2, 0.395])
        delay_0, delay_1, slope = model_fit.delay_fit(levels, 50e-9 - 4e-9 * levels, [0.2], [52e-9 - 4e-9 * 0.2])
        self.assertAlmostEqual(delay_0, 50e-9, delta=1e-15)
        self.assertAlmostEqual(delay_1, 52e-9, delta=1e-15)
        self.assertAlmostEqual(slope, -4e-9, delta=1e-15)

    def test_delay_fit_needs_points(self):
        with self.assertRaises(FitError):
            model_fit.delay_fit([0.2], [50e-9], [0.2], [50e-9])
        with self.assertRaises(FitError):
            model_fit.delay_fit([0.02, 0.2], [50e-9, 50e-9], [], [])


class Printed(unittest.TestCase):

    def test_values_are_read(self):
        text = "Circuit: x\nfit_iref_0 = 1.137618e-07\n  fit_leak_1 = -1.5e-11\nother = 3\n"
        self.assertEqual(model_fit.parse_printed(text), {"fit_iref_0": 1.137618e-07, "fit_leak_1": -1.5e-11})

    def test_garbled_line_fails(self):
        for text in ("fit_iref_0 = abc\n", "fit_iref_0 1.2e-7\n", "fit_iref_0 = 1.2e-7 A\n", "fit_iref_0 = nan\n"):
            with self.assertRaises(FitError, msg=text):
                model_fit.parse_printed(text)

    def test_repeated_name_fails(self):
        with self.assertRaises(FitError):
            model_fit.parse_printed("fit_a = 1\nfit_a = 2\n")

    def test_missing_value_fails(self):
        with self.assertRaises(FitError):
            model_fit.need({"fit_a": 1.0}, ["fit_a", "fit_b"])


class Plan(unittest.TestCase):

    def test_segments_follow_each_other_and_cross_at_their_level(self):
        segments = model_fit.plan_segments(1.77e-12, 1.77e-12, 125e-9)
        self.assertEqual(len(segments), len(model_fit.BOW_LEVELS) + len(model_fit.DIR_HIGH_LEVELS)
                         + len(model_fit.REARM_LEVELS))
        for earlier, later in zip(segments, segments[1:]):
            self.assertLess(earlier.end, later.start)
        for segment in segments:
            self.assertAlmostEqual(segment.held_charge, 1.77e-12 * segment.level, delta=1e-18)
            self.assertLess(segment.start + model_fit.RESET_TIME, segment.sample[0])
            self.assertLess(segment.sample[1], segment.held_points[0][0])
            self.assertLessEqual(segment.held_points[-1 if not segment.rearm else 3][0], segment.arm + model_fit.EDGE)
            crossing = segment.rearm[0] - model_fit.REARM_DELAY if segment.rearm else segment.end - model_fit.RAMP_TAIL
            self.assertGreater(crossing, segment.wake)
            charge = model_fit.pwl_charge(segment.ramp_points, crossing)
            # the plan leaves out half an edge of each current change
            self.assertAlmostEqual(charge / 1.77e-12, segment.level, delta=1e-3)
        paced = [(segment.direction, segment.level) for segment in segments if segment.pace]
        self.assertEqual(sorted(paced), sorted(model_fit.PACED))
        for segment in segments:
            crossing = segment.arm + 1.77e-12 * segment.level / 125e-9
            if segment.pace or segment.rearm:
                self.assertEqual(segment.watch, ())
            else:
                self.assertLess(segment.watch[0], crossing - 0.2e-6)
                self.assertGreater(segment.watch[1], crossing + 50e-9)

    def test_vt_cases_wake_a_pedestal_before_the_arm(self):
        for pedestal in (79e-9, 100e-9):
            for segment in model_fit.plan_segments(1.77e-12, 1.77e-12, 125e-9, pedestal=pedestal):
                self.assertEqual(segment.ramp_points[0][0], segment.arm)
                if segment.direction == 0 and not segment.rearm:
                    continue
                self.assertAlmostEqual(segment.arm - segment.wake, pedestal, delta=1e-15)
                self.assertLess(segment.held_points[3][0], segment.wake)

    def test_sref_cases_charge_across_the_wake(self):
        capacitance, iref, pedestal = 1.77e-12, 125e-9, 79e-9
        bows = [segment for segment in model_fit.plan_segments(capacitance, capacitance, iref, pedestal)
                if segment.direction == 0 and not segment.rearm]
        self.assertEqual(len(bows), len(model_fit.BOW_LEVELS))
        for segment in bows:
            start = segment.held_points[0][0]
            self.assertAlmostEqual(segment.wake - start, pedestal + model_fit.EDGE, delta=1e-15)
            self.assertAlmostEqual(segment.arm - start, 1e-6, delta=1e-15)
            self.assertAlmostEqual(segment.held_charge, capacitance * segment.level, delta=1e-19)
            asleep = model_fit.pwl_charge(segment.held_points, segment.wake - model_fit.EDGE)
            self.assertGreater(asleep, 0.0)
            self.assertLessEqual(asleep, capacitance * segment.level + 1e-19)
        # 250 mV on 1.77 pF is 125 nA over the pedestal and 435 nA over the period
        asleep, awake = model_fit.sin_charge(0.25, capacitance, iref, pedestal)
        self.assertAlmostEqual(awake, (0.25 * capacitance - iref * pedestal) / 1e-6, delta=1e-15)
        self.assertAlmostEqual(asleep, awake + iref, delta=1e-15)
        # below the pedestal's own charge the whole charge is taken asleep
        asleep, awake = model_fit.sin_charge(0.004, capacitance, iref, pedestal)
        self.assertEqual(awake, 0.0)
        self.assertAlmostEqual(asleep * pedestal, 0.004 * capacitance, delta=1e-20)

    def test_gates_of_the_ramp_run(self):
        segments = model_fit.plan_segments(1.77e-12, 1.77e-12, 125e-9)
        deck = model_fit.ramp_deck("header.spice", "cells.spice", segments)
        sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith(("VEN ", "VARM "))}

        def rises(name):
            values = sources[name].split("(", 1)[1].rstrip(")").split()
            points = [(float(moment), value.startswith("{1")) for moment, value in zip(values[::2], values[1::2])]
            return [later[0] - 0.5e-9 for earlier, later in zip(points, points[1:]) if later[1] and not earlier[1]]

        wakes, arms = rises("VEN"), rises("VARM")
        planned_wakes = sorted([segment.wake for segment in segments]
                               + [segment.rearm[1] for segment in segments if segment.rearm])
        planned_arms = sorted([segment.arm for segment in segments]
                              + [segment.rearm[1] for segment in segments if segment.rearm])
        for found, planned in ((wakes, planned_wakes), (arms, planned_arms)):
            self.assertEqual(len(found), len(planned))
            for seen, plan in zip(found, planned):
                self.assertAlmostEqual(seen, plan, delta=0.1e-9)

    def test_rearm_crosses_the_ramp_it_follows(self):
        for segment in model_fit.plan_segments(1.77e-12, 1.77e-12, 125e-9):
            if not segment.rearm:
                continue
            sleep, woken, second = segment.rearm
            self.assertLess(segment.wake, sleep)
            self.assertLess(sleep, woken)
            held = model_fit.pwl_charge(segment.ramp_points, second)
            ramp = model_fit.pwl_charge(segment.held_points, second) - model_fit.pwl_charge(segment.held_points, woken)
            self.assertAlmostEqual(ramp, held, delta=2e-3 * 1.77e-12)
            self.assertAlmostEqual(segment.end - second, model_fit.RAMP_TAIL, delta=1e-15)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = pathlib.Path(folder) / "header.spice"
            header.write_text("* header\n")
            with self.assertRaises(FitError):
                model_fit.Bench(folder, header, pathlib.Path(folder) / "cells.spice", 1.2, 27)


class Assembly(unittest.TestCase):

    def results(self):
        statics = {"c1": 1.7e-12, "c2": 1.8e-12, "iin_gain": 0.999, "iin_slope": -1e-3, "iref_slope": -2e-3,
                   "leak": 1e-11, "leak_slope": 2e-10, "held_leak": -5e-11, "ramp_leak": -8e-11,
                   "iref": [125e-9] * 32}
        ramps = [{"direction": 0, "level": level, "width": 78e-9, "step": -1e-4 * index}
                 for index, level in enumerate(model_fit.BOW_LEVELS)]
        # DIR low decides 50 ns after the crossing at every level, and fires 10 ns/V later
        for result in (ramps[1], ramps[5], ramps[7]):
            result.update(out=50e-9, total=50e-9 + 10e-9 * result["level"])
        ramps.append({"direction": 1, "level": 0.2, "width": 80e-9, "step": 0.0, "out": 40e-9, "total": 45e-9})
        ramps += [{"direction": "rearm", "level": level + 0.01, "step": -2e-4 * index}
                  for index, level in enumerate(model_fit.REARM_LEVELS)]
        steps = {"inj_iin": 1e-16, "inj_iref": -1e-16, "reset_level": -2e-4}
        frame = {"logic_delay": 2e-9, "pedestal_width": 79e-9}
        return statics, ramps, steps, frame

    def test_parameters(self):
        statics, ramps, steps, frame = self.results()
        values = model_fit.assemble(statics, ramps, steps, frame, [100e-9 + 1e-9 * code for code in range(32)],
                                    125e-9)
        self.assertEqual(sorted(values), sorted(model_fit.KEYS))
        # DIR low ramps C2 over C1: its lag of 50 ns at 125 nA on 1.8 pF
        self.assertAlmostEqual(values["comp_offset_0"], 50e-9 * 125e-9 / 1.8e-12, delta=1e-12)
        self.assertAlmostEqual(values["comp_offset_1"], 40e-9 * 125e-9 / 1.7e-12, delta=1e-12)
        self.assertAlmostEqual(values["comp_delay_0"], 0.0, delta=1e-15)
        self.assertAlmostEqual(values["comp_delay_slope"], 10e-9, delta=1e-15)
        self.assertAlmostEqual(values["comp_delay_1"], 3e-9, delta=1e-15)
        self.assertAlmostEqual(values["iref_31"], 131e-9, delta=1e-18)
        self.assertAlmostEqual(values["bow_step_7"], -7e-4, delta=1e-12)
        self.assertEqual(values["bow_level_0"], model_fit.BOW_LEVELS[0])
        self.assertAlmostEqual(values["oneshot_width"], (8 * 78e-9 + 80e-9) / 9, delta=1e-15)
        self.assertAlmostEqual(values["rearm_step_3"], -6e-4, delta=1e-12)
        self.assertAlmostEqual(values["rearm_level_0"], model_fit.REARM_LEVELS[0] + 0.01, delta=1e-12)

    def test_incomplete_runs_fail(self):
        statics, ramps, steps, frame = self.results()
        with self.assertRaises(FitError):
            model_fit.assemble(statics, ramps[1:], steps, frame, statics["iref"], 125e-9)

    def test_check_rejects_missing_and_non_finite(self):
        statics, ramps, steps, frame = self.results()
        values = model_fit.assemble(statics, ramps, steps, frame, statics["iref"], 125e-9)
        with self.assertRaises(FitError):
            model_fit.check({key: value for key, value in values.items() if key != "leak"})
        with self.assertRaises(FitError):
            model_fit.check(dict(values, leak=float("nan")))
        with self.assertRaises(FitError):
            model_fit.check(dict(values, spare=1.0))


class StaleWaveforms(unittest.TestCase):
    def test_an_earlier_runs_output_is_gone_before_the_run(self):
        from unittest import mock
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            for name in ("header.spice", "netlist.spice"):
                (folder / name).write_text("* empty\n")
            bench = model_fit.Bench(folder / "fit", folder / "header.spice", folder / "netlist.spice", 1.2, 27)
            run = bench.folder / "slopes"
            run.mkdir()
            (run / "slopes.txt").write_text("1 2\n")
            (run / "other.txt").write_text("3 4\n")

            def batch(where, deck, minutes):
                (pathlib.Path(where) / "ngspice.log").write_text("done\n")
                return 0, 0.1

            deck = "* deck\n.control\nwrdata slopes.txt v(a)\n.endc\n.end\n"
            with mock.patch.object(model_fit.spice_run, "batch", batch), \
                 mock.patch.object(model_fit.spice_run, "start_up", lambda where: None):
                bench.simulate("slopes", deck)
            self.assertFalse((run / "slopes.txt").exists())
            self.assertTrue((run / "other.txt").exists())


if __name__ == "__main__":
    unittest.main()
