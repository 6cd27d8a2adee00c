# ------------------------------------------------------------------------------
# test_logic_bench.py  known answers for the logic testbench
# ------------------------------------------------------------------------------
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
RUNNER = ROOT / "rtl/tests/run_logic_bench.py"
RTL    = ROOT / "rtl/imtick_control.sv"
COARSE = 25e-9

sys.path.insert(0, str(RUNNER.parent))

import run_logic_bench

LOG = "\n".join(["sweep: 21 frames from 0 to 500 nA in steps of 25.0000 nA"]
                + [f"coverage {place:<6} 1 0 2 3" for place in run_logic_bench.PLACES]
                + ["failures = 3", ""])


def run(rtl=None, params=None):
    """The testbench on a coarse sweep, with the control logic's text if given."""
    with tempfile.TemporaryDirectory() as folder:
        command = [sys.executable, str(RUNNER), "--build", folder, "--sweep-step", str(COARSE)]
        if rtl:
            path = pathlib.Path(folder) / "imtick_control.sv"
            path.write_text(rtl)
            command += ["--rtl", str(path)]
        if params:
            command += ["--params", params]
        return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def mutant(old, new):
    """The control logic with one slip."""
    text = RTL.read_text()
    if text.count(old) != 1:
        raise AssertionError(f"{old!r} is not in the control logic exactly once")
    return text.replace(old, new)


class Log(unittest.TestCase):
    def test_count(self):
        self.assertEqual(run_logic_bench.read_failures(LOG), 3)

    def test_garbled(self):
        for text in ["", LOG.replace("failures = 3", "failures = x"), LOG + "timeout\n",
                     LOG.replace("coverage X2(5)", "coverage X2(9)"),
                     LOG.replace("sweep: 21", "sweep:")]:
            with self.subTest(text=text[-30:]), self.assertRaises(ValueError):
                run_logic_bench.read_failures(text)


class Testbench(unittest.TestCase):
    def test_control_logic_passes(self):
        result = run()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(run_logic_bench.read_failures(result.stdout), 0)

    def test_even_digit_not_inverted(self):
        result = run(mutant("digit_even ^ (digit_value != 2'd0)", "(digit_value != 2'd0)"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater(run_logic_bench.read_failures(result.stdout), 0)

    def test_two_edge_correction_of_wrong_sign(self):
        result = run(mutant("+ $signed({4'd0, aligned_twos & 8'h55})", "+ $signed({4'd0, aligned_twos & 8'hAA})"))
        self.assertGreater(run_logic_bench.read_failures(result.stdout), 0)

    def test_missing_parameter_file_fails(self):
        result = run(params="tests/cases/no_such.params")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)


if __name__ == "__main__":
    unittest.main()
