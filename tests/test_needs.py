# ------------------------------------------------------------------------------
# test_needs.py  the package check in front of make targets
# ------------------------------------------------------------------------------
import pathlib
import subprocess
import sys
import unittest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "needs.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


class Needs(unittest.TestCase):
    def test_installed(self):
        self.assertEqual(run("ramp", "json", "math").returncode, 0)

    def test_missing_named(self):
        done = run("ramp", "json", "nopackage_imtick")
        self.assertEqual(done.returncode, 1)
        self.assertIn("make ramp needs the Python package nopackage_imtick", done.stderr)
        self.assertNotIn("json", done.stderr)

    def test_no_package_given(self):
        self.assertNotEqual(run("ramp").returncode, 0)


if __name__ == "__main__":
    unittest.main()
