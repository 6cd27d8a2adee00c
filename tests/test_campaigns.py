# ------------------------------------------------------------------------------
# test_campaigns.py  known answers for the recorded runs' measurements
# ------------------------------------------------------------------------------
import math
import os
import pathlib
import sys
import tempfile
import threading
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import campaign
import converter
import corner_mismatch
import deck_tolerance
import speed
import spice_run
import sweep
import tolerance


def conversion(current, code):
    return converter.Conversion(current, 16, code, 25, 1.2, 27.0, 60.0, "run")


class Settings(unittest.TestCase):
    def test_reltol_replaced(self):
        self.assertEqual(campaign.with_reltol("reltol=1e-4 method=gear", "1e-6"), "reltol=1e-6 method=gear")
        self.assertEqual(campaign.with_reltol("method=gear reltol = 1e-4", "1e-6"), "method=gear reltol=1e-6")
        self.assertEqual(campaign.with_reltol("method=gear", "1e-6"), "method=gear reltol=1e-6")

    def test_tight(self):
        self.assertEqual(campaign.tight_options("reltol=1e-4 chgtol=1e-15 method=gear"), "reltol=1e-6 method=gear")
        self.assertEqual(campaign.tight_options("reltol=1e-4 method=gear"), "reltol=1e-6 method=gear")

    def test_garbled(self):
        with self.assertRaises(ValueError):
            campaign.with_reltol("reltol=1e-4", "tight")
        with self.assertRaises(ValueError):
            campaign.jobs_argument("0")


class CodeComparison(unittest.TestCase):
    def test_known_differences(self):
        reference = {10e-9: 21, 250e-9: 514, 480e-9: 982}
        other = {10e-9: 21, 250e-9: 516, 480e-9: 981}
        differences, worst = tolerance.compare(reference, other)
        self.assertEqual(differences, {10e-9: 0, 250e-9: 2, 480e-9: -1})
        self.assertEqual(worst, 250e-9)
        self.assertEqual(tolerance.verdict(differences), "missed")

    def test_worst_in_both_orders(self):
        first = {1e-9: 100, 2e-9: 200}
        second = {1e-9: 103, 2e-9: 199}
        self.assertEqual(tolerance.compare(first, second), ({1e-9: 3, 2e-9: -1}, 1e-9))
        self.assertEqual(tolerance.compare(second, first), ({1e-9: -3, 2e-9: 1}, 1e-9))
        first, second = {1e-9: 100, 2e-9: 200}, {1e-9: 101, 2e-9: 204}
        self.assertEqual(tolerance.compare(first, second)[1], 2e-9)

    def test_within_target(self):
        differences, _ = tolerance.compare({1e-9: 5, 2e-9: 9}, {1e-9: 6, 2e-9: 8})
        self.assertEqual(tolerance.verdict(differences), "met")

    def test_failed_conversion_is_incomplete(self):
        differences, worst = tolerance.compare({1e-9: 5, 2e-9: 9}, {1e-9: None, 2e-9: 12})
        self.assertIsNone(differences[1e-9])
        self.assertEqual(worst, 2e-9)
        self.assertEqual(tolerance.verdict(differences), "incomplete")

    def test_garbled(self):
        with self.assertRaises(ValueError):
            tolerance.compare({1e-9: 5}, {2e-9: 5})
        with self.assertRaises(ValueError):
            tolerance.compare({1e-9: 5}, {1e-9: 5.5})
        with self.assertRaises(ValueError):
            tolerance.compare({1e-9: 5}, {1e-9: 1024})
        with self.assertRaises(ValueError):
            tolerance.compare({}, {})


class SweepSummary(unittest.TestCase):
    def test_known_errors(self):
        done = [conversion(125e-9, 259), conversion(250e-9, 508), conversion(375e-9, 770)]
        (low, low_at), (high, high_at), failed = sweep.summarise(done)
        self.assertAlmostEqual(low, -4.0)
        self.assertEqual(low_at, 250e-9)
        self.assertAlmostEqual(high, 3.0)
        self.assertEqual(high_at, 125e-9)
        self.assertEqual(failed, 0)

    def test_both_orders(self):
        done = [conversion(125e-9, 250), conversion(250e-9, 520)]
        for order in (done, done[::-1]):
            (low, low_at), (high, high_at), _ = sweep.summarise(order)
            self.assertEqual((low_at, high_at), (125e-9, 250e-9))
            self.assertAlmostEqual(low, -6.0)
            self.assertAlmostEqual(high, 8.0)

    def test_failures_counted(self):
        self.assertEqual(sweep.summarise([conversion(125e-9, 256), None, None])[2], 2)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            sweep.summarise([None])
        with self.assertRaises(ValueError):
            sweep.summarise([conversion(125e-9, 1500)])

    def test_inputs(self):
        self.assertGreaterEqual(len(sweep.CURRENTS), 16)
        self.assertAlmostEqual(min(sweep.CURRENTS), 2e-9)
        self.assertAlmostEqual(max(sweep.CURRENTS), 499e-9)
        self.assertEqual(len(set(sweep.CURRENTS)), len(sweep.CURRENTS))


class CornerSamples(unittest.TestCase):
    def test_worst_in_both_orders(self):
        low, high = conversion(10e-9, 18), conversion(480e-9, 986)
        first = {("ss_1v08_0c", 1): [low], ("ff_1v32_70c", 2): [high]}
        second = {("ff_1v32_70c", 2): [high], ("ss_1v08_0c", 1): [low]}
        for samples in (first, second):
            error, corner, seed, current = corner_mismatch.worst_sample(samples)
            self.assertAlmostEqual(error, 986 - 983.04)
            self.assertEqual((corner, seed, current), ("ff_1v32_70c", 2, 480e-9))

    def test_negative_error_counts(self):
        samples = {("ss_1v08_0c", 3): [conversion(250e-9, 508), conversion(125e-9, 257), None]}
        self.assertEqual(corner_mismatch.worst_sample(samples)[0], -4.0)

    def test_nothing_converted(self):
        with self.assertRaises(ValueError):
            corner_mismatch.worst_sample({("ss_1v08_0c", 1): [None]})
        with self.assertRaises(ValueError):
            corner_mismatch.worst_sample({})


class Slowest(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(speed.slowest({"tt": 50.0, "ss": 75.0}), (75.0, "ss"))
        self.assertEqual(speed.slowest({"ss": 75.0, "tt": 50.0}), (75.0, "ss"))
        self.assertEqual(speed.slowest({"ss": 75.0, "tt": None, "ff": 80.0}), (80.0, "ff"))

    def test_garbled(self):
        with self.assertRaises(ValueError):
            speed.slowest({"tt": None})
        with self.assertRaises(ValueError):
            speed.slowest({"tt": math.nan})
        with self.assertRaises(ValueError):
            speed.slowest({"tt": -1.0})


class DeckFigures(unittest.TestCase):
    LOG = "setup 0: width 77.2 ns\nwidth_ns = 7.7282e+01\nmissing = 0.0000e+00\nsupply_ua = 1.15e-01\n"

    def test_known_answer(self):
        found = deck_tolerance.figures(self.LOG, ("width_ns", "missing", "supply_ua"))
        self.assertEqual(found, {"width_ns": 77.282, "missing": 0.0, "supply_ua": 0.115})

    def test_last_line_counts(self):
        self.assertEqual(deck_tolerance.figures("width_ns = 1\nwidth_ns = 2\n", ("width_ns",)), {"width_ns": 2.0})

    def test_missing_or_garbled(self):
        with self.assertRaises(ValueError):
            deck_tolerance.figures(self.LOG, ("width_ns", "held_pulses"))
        with self.assertRaises(ValueError):
            deck_tolerance.figures("width_ns = nan\n", ("width_ns",))

    def test_largest_change_both_orders(self):
        reference = {"width_ns": 80.0, "missing": 0.0}
        other = {"width_ns": 80.4, "missing": 0.0}
        self.assertEqual(deck_tolerance.largest_change(reference, other)[0], "width_ns")
        self.assertAlmostEqual(deck_tolerance.largest_change(other, reference)[1], -0.4)
        other = {"width_ns": 80.4, "missing": 2.0}
        self.assertEqual(deck_tolerance.largest_change(reference, other), ("missing", 2.0))

    def test_different_figures(self):
        with self.assertRaises(ValueError):
            deck_tolerance.largest_change({"a": 1.0}, {"b": 1.0})


class StartUp(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)
        self.saved = os.environ.pop("SPICE_USERINIT_DIR", None)

    def tearDown(self):
        if self.saved is not None:
            os.environ["SPICE_USERINIT_DIR"] = self.saved
        self.folder.cleanup()

    def test_first_build_is_used(self):
        kit = pathlib.Path(os.environ["PDK_ROOT"]) / spice_run.KIT_OSDI / "psp103.osdi"
        (self.path / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.parent}/mosvar.osdi\nosdi '{kit}'\n"
                                              "osdi '/project/build/osdi/psp103.osdi'\n")
        self.assertEqual(spice_run.psp_build(self.path), kit)
        self.assertTrue(spice_run.kit_psp(spice_run.psp_build(self.path)))
        (self.path / ".spiceinit").write_text(f"osdi /project/build/osdi/psp103.osdi\nosdi {kit}\n")
        self.assertFalse(spice_run.kit_psp(spice_run.psp_build(self.path)))

    def test_sign_off_start_up_is_read(self):
        given = self.path / "signoff"
        given.mkdir()
        (given / ".spiceinit").write_text("osdi /somewhere/psp103.osdi\n")
        (self.path / ".spiceinit").write_text("osdi /elsewhere/psp103.osdi\n")
        os.environ["SPICE_USERINIT_DIR"] = str(given)
        self.assertEqual(spice_run.psp_build(self.path), pathlib.Path("/somewhere/psp103.osdi"))

    def test_no_build(self):
        (self.path / ".spiceinit").write_text("set num_threads=1\nosdi /x/psp103_nqs.osdi\n")
        with self.assertRaises(spice_run.SimulationError):
            spice_run.psp_build(self.path)

    def test_own_start_up_loads_the_limited_build_first(self):
        build = self.path / "psp103.osdi"
        build.write_text("")
        spice_run.start_up(self.path, build)
        self.assertEqual(spice_run.psp_build(self.path), build)
        lines = (self.path / ".spiceinit").read_text().splitlines()
        self.assertEqual(sum(line.endswith("/psp103.osdi") for line in lines), 1)
        with self.assertRaises(spice_run.SimulationError):
            spice_run.start_up(self.path, self.path / "missing.osdi")


class FakeBench:
    """Stands in for a converter: each planned run answers with a code after a
    delay that puts the ends out of order."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = 0
        self.most = 0

    def plan(self, current, trim, whole_frame=False):
        return current

    def run_planned(self, current):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
        threading.Event().wait(0.05 if current < 2e-9 else 0.01)
        with self.lock:
            self.running -= 1
        if current > 4e-9:
            raise spice_run.SimulationError("Timestep too small")
        return conversion(current, round(converter.ideal_code(current)))


class Together(unittest.TestCase):
    def test_order_and_jobs(self):
        bench = FakeBench()
        done = converter.convert_together([(bench, current, 16) for current in (1e-9, 2e-9, 3e-9)], 2)
        self.assertEqual([one.current for one in done], [1e-9, 2e-9, 3e-9])
        self.assertEqual(bench.most, 2)

    def test_failures(self):
        bench = FakeBench()
        with self.assertRaises(spice_run.SimulationError):
            converter.convert_together([(bench, 1e-9, 16), (bench, 5e-9, 16)], 2)
        done = converter.convert_together([(bench, 1e-9, 16), (bench, 5e-9, 16)], 2, keep_failures=True)
        self.assertIsInstance(done[0], converter.Conversion)
        self.assertIsInstance(done[1], spice_run.SimulationError)
        with self.assertRaises(ValueError):
            converter.convert_together([(bench, 1e-9, 16)], 0)


if __name__ == "__main__":
    unittest.main()
