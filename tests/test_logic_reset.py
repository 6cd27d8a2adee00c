# ------------------------------------------------------------------------------
# test_logic_reset.py  known answers for the reset test
# ------------------------------------------------------------------------------
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
RUNNER = ROOT / "rtl/tests/run_reset_test.py"

sys.path.insert(0, str(RUNNER.parent))

import run_reset_test


def run(*sources):
    with tempfile.TemporaryDirectory() as folder:
        command = [sys.executable, str(RUNNER), "--build", folder]
        if sources:
            command += ["--rtl", *sources]
        return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


class Log(unittest.TestCase):
    def test_count(self):
        text = "unknown_before_reset = 21\nvalid_pulses = 3\nunknown_outputs = 4\n"
        self.assertEqual(run_reset_test.read_count(text), 4)

    def test_garbled(self):
        for text in ["", "unknown_before_reset = 21\n",
                     "unknown_before_reset = 21\nunknown_outputs = x\n",
                     "unknown_before_reset = 21\nunknown_outputs = 0\ntimeout\n",
                     "unknown_outputs = 0\n",
                     "unknown_before_reset = 0\nunknown_outputs = 0\n"]:
            with self.subTest(text=text), self.assertRaises(ValueError):
                run_reset_test.read_count(text)


class Testbench(unittest.TestCase):
    def test_stand_in_with_eleven_unknown_outputs(self):
        result = run("tests/cases/reset_stand_in.sv")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(run_reset_test.read_count(result.stdout), 11)
        self.assertIn("unknown after reset: DIR_N", result.stdout)
        self.assertIn("unknown after reset: DOUT0", result.stdout)

    def test_control_logic(self):
        result = run()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(run_reset_test.read_count(result.stdout), 0)

    def test_missing_source_fails(self):
        result = run("tests/cases/no_such_file.sv")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("unknown_outputs =", result.stdout)


if __name__ == "__main__":
    unittest.main()
