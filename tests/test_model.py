# ------------------------------------------------------------------------------
# test_model.py  real-number model, its runner and the linearity code
# ------------------------------------------------------------------------------
import io
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import converter
import model_run
import trim

TYPICAL = ROOT / "tests" / "cases" / "model_typical.params"
HOOKS = ROOT / "tests" / "cases" / "model_hooks_tb.sv"

# Icarus builds in under a second, which suits a few dozen frames
ICARUS = model_run.Model("icarus")


def slow_timing(values):
    values = dict(values)
    values.update(comp_delay_0=60e-9, comp_delay_1=60e-9, oneshot_width=100e-9, pedestal_width=100e-9)
    return values


# ------------------------------------------------------------- conversions
class IdealCodes(unittest.TestCase):
    def test_spread_of_inputs(self):
        currents = [*numpy.linspace(0.0, 499e-9, 24), 0.5e-9, 77.7e-9, 333.3e-9, 437.5e-9, 490e-9]
        for parameters in (model_run.ideal_parameters(), slow_timing(model_run.ideal_parameters())):
            for done in ICARUS.run(parameters, [(current, 16) for current in currents]):
                with self.subTest(current=done.current, delay=parameters["comp_delay_0"]):
                    self.assertGreaterEqual(done.error, -0.8)
                    self.assertLessEqual(done.error, 0.3)

    def test_error_follows_iref(self):
        # 250 nA against 131 nA at trim code 24 reads 488.5, not 512
        values = model_run.ideal_parameters()
        values["iref_24"] = 131e-9
        done = ICARUS.convert(values, 250e-9, 24)
        self.assertAlmostEqual(done.code, 256 * 250 / 131, delta=0.8)

    def test_overrange(self):
        for done in ICARUS.run(model_run.ideal_parameters(), [(600e-9, 16), (2e-6, 16)]):
            self.assertEqual(done.code, converter.FULL_CODE)


class Bow(unittest.TestCase):
    def test_step_above_the_iterations(self):
        # A 3 mV held step at 0.25 V and above reaches the SREF crossing at
        # 450 nA (C1 at 0.3075 V) and no crossing at 200 nA or in VT and X2,
        # which stay below 0.2 V. 3 mV at 83.3 mV/us is 36 ns, or 9.22 LSB.
        values = model_run.ideal_parameters()
        levels = (0.005, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.395)
        values.update({f"bow_level_{point}": level for point, level in enumerate(levels)})
        values.update({f"bow_step_{point}": 3e-3 if level >= 0.25 else 0.0 for point, level in enumerate(levels)})
        requests = [(450e-9, 16), (200e-9, 16)]
        plain = ICARUS.run(model_run.ideal_parameters(), requests)
        bowed = ICARUS.run(values, requests)
        self.assertAlmostEqual(bowed[0].code - plain[0].code, 9.22, delta=1.0)
        self.assertEqual(bowed[1].code, plain[1].code)


class Latency(unittest.TestCase):
    def test_slow_comparator_and_pulses(self):
        currents = [step * 12.5e-9 for step in range(41)] + [375e-9, 499.9e-9]
        done = ICARUS.run(slow_timing(model_run.ideal_parameters()), [(current, 16) for current in currents])
        self.assertLessEqual(max(result.exit_edge for result in done), 31)
        self.assertGreater(min(result.exit_edge for result in done), 8)


class Hooks(unittest.TestCase):
    def test_stuck_comparator_and_shifted_event(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            parameters = model_run.write_parameters(model_run.ideal_parameters(), folder / "ideal.txt")
            image = folder / "hooks.vvp"
            sources = [str(path) for path in model_run.SOURCES[:2]] + [str(HOOKS)]
            subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True)
            run = subprocess.run(["vvp", "-n", str(image), f"+params={parameters}"], capture_output=True,
                                 text=True, check=True)
        lines = dict(line.split(" ", 1) for line in run.stdout.splitlines() if " code " in line)
        self.assertEqual(set(lines), {"plain", "stuck", "shifted"})
        codes = {label: int(text.split()[1]) for label, text in lines.items()}
        self.assertEqual(codes["plain"], 384)
        self.assertEqual(codes["stuck"], converter.FULL_CODE)
        # 100 ns on the SREF event alone is 25.6 LSB
        self.assertIn(codes["shifted"] - codes["plain"], (25, 26))


class Simulators(unittest.TestCase):
    def test_verilator_matches_icarus(self):
        requests = [(current, trim) for current in (3e-9, 125e-9, 250.2e-9, 480e-9) for trim in (8, 24)]
        icarus = [done.code for done in ICARUS.run(TYPICAL, requests)]
        verilator = [done.code for done in model_run.Model("verilator").run(TYPICAL, requests)]
        self.assertEqual(icarus, verilator)

    def test_logic_delay_near_an_edge(self):
        # These inputs put the SREF event about 2 ns before frame edge 3, so
        # the clock edge follows the event within the logic delay; code 196
        # begins at 195.81 LSB with the delay as without it
        values = model_run.ideal_parameters()
        values["logic_delay"] = 2e-9
        requests = [(level * model_run.LSB_CURRENT, 16) for level in (195.5625, 195.6875, 195.875)]
        for model in (ICARUS, model_run.Model("verilator")):
            with self.subTest(simulator=model.simulator):
                self.assertEqual([done.code for done in model.run(values, requests)], [195, 195, 196])


class ProductionTrim(unittest.TestCase):
    def test_reference_five_percent_low(self):
        # 0.75 nA a step from 118.75 nA at code 16 puts 125 nA at code 24.33
        values = model_run.read_parameters(TYPICAL)
        values.update({f"iref_{code}": 118.75e-9 + 0.75e-9 * (code - 16) for code in range(32)})
        found = model_run.production_trim(ICARUS, values)
        self.assertIn(found.code, (24, 25))
        self.assertFalse(found.clamped)
        self.assertLessEqual(abs(found.codes[found.code] - converter.ideal_code(trim.TRIM_CURRENT)), 3.5)


# --------------------------------------------------------------- parameters
class ParameterFiles(unittest.TestCase):
    def garbled(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "parameters.txt"
            path.write_text(text)
            with self.assertRaises(model_run.ModelError) as caught:
                ICARUS.run(path, [(100e-9, 16)])
            return str(caught.exception)

    def lines(self):
        return model_run.write_parameters(model_run.ideal_parameters(),
                                          pathlib.Path(tempfile.mkdtemp()) / "p.txt").read_text()

    def test_missing_file(self):
        with self.assertRaises(model_run.ModelError):
            ICARUS.run(ROOT / "tests" / "cases" / "no_such.params", [(100e-9, 16)])

    def test_unit_after_number(self):
        self.assertIn("not a name and a number", self.garbled(self.lines().replace("c1 1.5e-12", "c1 1.5pF")))

    def test_missing_key(self):
        text = "".join(line + "\n" for line in self.lines().splitlines() if not line.startswith("leak "))
        self.assertIn("no key leak", self.garbled(text))

    def test_unknown_and_repeated_keys(self):
        self.assertIn("unknown key", self.garbled(self.lines() + "c3 1e-12\n"))
        self.assertIn("repeats key", self.garbled(self.lines() + "c1 1e-12\n"))

    def test_empty_file(self):
        self.assertIn("no key", self.garbled(""))

    def test_python_side(self):
        values = model_run.ideal_parameters()
        del values["leak"]
        with self.assertRaises(ValueError):
            model_run.write_parameters(values, "/dev/null")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "p.txt"
            path.write_text(self.lines().replace("c2 1.5e-12", "c2 abc"))
            with self.assertRaises(ValueError):
                model_run.read_parameters(path)
        self.assertEqual(model_run.read_parameters(TYPICAL)["iref_16"], 125e-9)


# ---------------------------------------------------------------- linearity
STEP = 1 / 16


def sweep(transitions):
    """Codes of a sweep at STEP LSB from -2 to 1030 LSB for transitions T(1..1023) in LSB."""
    inputs = -2.0 + STEP * numpy.arange(int(1032 / STEP) + 1)
    codes = numpy.searchsorted(numpy.asarray(transitions), inputs, side="right")
    return inputs * model_run.LSB_CURRENT, codes


IDEAL_TRANSITIONS = numpy.arange(1, 1024) - 0.5


class Linearity(unittest.TestCase):
    def test_ideal(self):
        result = model_run.linearity(*sweep(IDEAL_TRANSITIONS))
        self.assertLess(numpy.max(numpy.abs(result.inl)), STEP)
        self.assertLess(numpy.max(numpy.abs(result.dnl)), STEP)
        self.assertAlmostEqual(result.transitions[0] / model_run.LSB_CURRENT, 0.5, delta=STEP / 2)

    def test_missing_code(self):
        transitions = IDEAL_TRANSITIONS.copy()
        transitions[499] = transitions[500]        # T(500) = T(501): code 500 is missing
        result = model_run.linearity(*sweep(transitions))
        self.assertAlmostEqual(result.dnl[499], -1.0, delta=STEP)
        self.assertAlmostEqual(result.dnl[498], +1.0, delta=STEP)
        self.assertAlmostEqual(result.inl[499], +1.0, delta=STEP)
        self.assertAlmostEqual(float(numpy.min(result.dnl)), -1.0, delta=STEP)
        out = io.StringIO()
        model_run.report(result, "synthetic", out)
        self.assertIn("missing_codes = 1", out.getvalue())

    def test_known_bow(self):
        # A late bow of 1.5 LSB in mid-range: end-point INL +1.5 at code 512;
        # the best-fit line takes 2/pi of it off, leaving -0.955 at the ends
        number = numpy.arange(1, 1024)
        transitions = IDEAL_TRANSITIONS + 1.5 * numpy.sin(numpy.pi * (number - 1) / 1022)
        result = model_run.linearity(*sweep(transitions))
        self.assertAlmostEqual(result.inl[511], +1.5, delta=STEP)
        self.assertAlmostEqual(float(numpy.max(numpy.abs(result.inl))), 1.5, delta=STEP)
        self.assertAlmostEqual(float(numpy.min(result.inl_best_fit)), -3.0 / numpy.pi, delta=0.04)
        out = io.StringIO()
        worst = model_run.report(result, "synthetic", out)
        self.assertAlmostEqual(worst, 1.5, delta=STEP)
        self.assertIn("inl_lsb = 1.5", out.getvalue())

    def test_gain_is_not_inl(self):
        result = model_run.linearity(*sweep(IDEAL_TRANSITIONS * 0.98))
        self.assertLess(numpy.max(numpy.abs(result.inl)), STEP)
        self.assertAlmostEqual(result.width / model_run.LSB_CURRENT, 0.98, delta=1e-3)

    def test_garbled_sweeps(self):
        currents, codes = sweep(IDEAL_TRANSITIONS)
        with self.assertRaises(ValueError):
            model_run.linearity(currents[40:], codes[40:])          # starts above T(1)
        with self.assertRaises(ValueError):
            model_run.linearity(currents[:-200], codes[:-200])      # ends below T(1023)
        uneven = currents.copy()
        uneven[100] += 0.3 * STEP * model_run.LSB_CURRENT
        with self.assertRaises(ValueError):
            model_run.linearity(uneven, codes)
        with self.assertRaises(ValueError):
            model_run.linearity(currents, codes[:-1])


if __name__ == "__main__":
    unittest.main()
