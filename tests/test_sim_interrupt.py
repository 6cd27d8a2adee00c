# ------------------------------------------------------------------------------
# test_sim_interrupt.py  Ctrl-C in make sim stops every ngspice run
# ------------------------------------------------------------------------------
import os
import pathlib
import signal
import subprocess
import sys
import tempfile
import textwrap
import time
import unittest

SCRIPTS = pathlib.Path(__file__).resolve().parent.parent / "scripts"
RUNS = 5
JOBS = 2

# Stands in for make sim: conversions two at a time from a queue of five, each
# a batch run whose ngspice is a Python process that notes its number and
# sleeps for at most a minute.
CHILD = textwrap.dedent("""
    import concurrent.futures, pathlib, subprocess, sys
    sys.path.insert(0, sys.argv[1])
    import sim, spice_run

    folder, runs, jobs = pathlib.Path(sys.argv[2]), int(sys.argv[3]), int(sys.argv[4])
    fake = ("import os, pathlib, sys, time; "
            "pathlib.Path(sys.argv[1]).open('a').write(str(os.getpid()) + chr(10)); time.sleep(60)")
    popen = subprocess.Popen
    spice_run.subprocess.Popen = lambda command, **options: popen([sys.executable, "-c", fake,
                                                                   str(folder / "started")], **options)

    def conversions():
        folders = [folder / f"run{number}" for number in range(runs)]
        for run in folders:
            run.mkdir()
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            futures = [pool.submit(spice_run.batch, run, "run.sp") for run in folders]
            [future.result() for future in futures]
        print("make sim: all runs ended")

    sim.guarded(conversions)
""")


def running(pid):
    try:
        state = pathlib.Path(f"/proc/{pid}/status").read_text()
    except FileNotFoundError:
        return False
    return "\nState:\tZ" not in state


class Interrupt(unittest.TestCase):
    def interrupt(self, whole_group):
        with tempfile.TemporaryDirectory() as folder:
            started = pathlib.Path(folder) / "started"
            child = subprocess.Popen([sys.executable, "-c", CHILD, str(SCRIPTS), folder, str(RUNS), str(JOBS)],
                                     stdout=subprocess.PIPE,
                                     stderr=subprocess.PIPE, text=True, start_new_session=True)
            try:
                for _ in range(200):
                    if started.is_file() and len(started.read_text().split()) == JOBS:
                        break
                    time.sleep(0.05)
                else:
                    self.fail("the two runs never started")
                pids = [int(pid) for pid in started.read_text().split()]
                if whole_group:
                    os.killpg(child.pid, signal.SIGINT)
                else:
                    os.kill(child.pid, signal.SIGINT)
                out, err = child.communicate(timeout=20)
            finally:
                if child.poll() is None:
                    os.killpg(child.pid, signal.SIGKILL)
                    child.wait()
            self.assertEqual(err, "make sim: interrupted\n")
            self.assertEqual(out, "")
            self.assertEqual(child.returncode, -signal.SIGINT)
            self.assertEqual([int(pid) for pid in started.read_text().split()], pids)
            self.assertEqual([pid for pid in pids if running(pid)], [])

    def test_ctrl_c(self):
        # the terminal's SIGINT reaches the whole process group
        self.interrupt(whole_group=True)

    def test_sigint_to_make_sim_alone(self):
        # the runs get no signal of their own and must be killed
        self.interrupt(whole_group=False)


if __name__ == "__main__":
    unittest.main()
