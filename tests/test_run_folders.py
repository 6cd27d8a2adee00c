# ------------------------------------------------------------------------------
# test_run_folders.py  no run reads the waveforms of the run before it
# ------------------------------------------------------------------------------
import io
import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import converter
import interface_bench
import spice_run

NAMES = ["time", "v(a)"]
STALE = "0 0.5\n1e-9 0.5\n"
FRESH = "0 0.1\n1e-9 0.9\n"


class Ngspice:
    """Stands in for spice_run.batch: records whether the output was there when
    the run started, then writes its log, and the output unless told not to."""

    def __init__(self, output, text=FRESH, log="Transient iterations = 10\n"):
        self.output, self.text, self.log = output, text, log
        self.found_at_start = []

    def __call__(self, folder, deck, minutes=30):
        folder = pathlib.Path(folder)
        self.found_at_start.append((folder / self.output).exists())
        (folder / "ngspice.log").write_text(self.log)
        if self.text is not None:
            (folder / self.output).write_text(self.text)
        return 0, 1.5


class Folder(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = pathlib.Path(scratch.name) / "run01"
        self.folder.mkdir()
        for target in (mock.patch.object(spice_run, "start_up"),):
            target.start()
            self.addCleanup(target.stop)

    def run_once(self, ngspice):
        with mock.patch.object(spice_run, "batch", ngspice):
            return spice_run.run(self.folder, "run.sp", "run.txt", NAMES, io.StringIO())


class SpiceRun(Folder):
    def test_stale_file_gone_before_the_run(self):
        (self.folder / "run.txt").write_text(STALE)
        ngspice = Ngspice("run.txt")
        vectors, cpu = self.run_once(ngspice)
        self.assertEqual(ngspice.found_at_start, [False])
        self.assertEqual(list(vectors["v(a)"]), [0.1, 0.9])
        self.assertEqual(cpu, 1.5)

    def test_run_that_writes_nothing_fails(self):
        (self.folder / "run.txt").write_text(STALE)
        with self.assertRaises(spice_run.SimulationError) as caught:
            self.run_once(Ngspice("run.txt", text=None))
        self.assertIn("run.txt", str(caught.exception))
        self.assertEqual(caught.exception.cpu, 1.5)
        self.assertFalse((self.folder / "run.txt").exists())

    def test_first_run(self):
        vectors, _ = self.run_once(Ngspice("run.txt"))
        self.assertEqual(list(vectors["time"]), [0.0, 1e-9])


class Conversion(unittest.TestCase):
    """A conversion run again under its own name, as a bench rerun in the same
    build folder does."""

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        root = pathlib.Path(scratch.name)
        (root / "build" / "logic").mkdir(parents=True)
        (root / "build" / "logic" / "imtick_control_cosim.so").write_text("")
        for name in ("header.spice", "cells.spice"):
            (root / name).write_text("* empty\n")
        for target in (mock.patch.object(spice_run, "start_up"), mock.patch.dict(os.environ, {"PDK_ROOT": str(root)})):
            target.start()
            self.addCleanup(target.stop)
        self.bench = converter.Converter(root / "work", root / "header.spice", root / "cells.spice",
                                         log=io.StringIO(), root=root)
        self.bench.conditions(1.2, 27)
        self.bench.instances = 0
        self.plan = self.bench.plan(250e-9, 16)
        self.folder = self.bench.folder / self.plan.name
        self.folder.mkdir()
        columns = " ".join(["0 0"] * len(self.bench.SAVED))
        (self.folder / "run.txt").write_text(f"{columns}\n{columns}\n")

    def test_finished_run_without_waveforms(self):
        ngspice = Ngspice("run.txt", text=None)
        with mock.patch.object(spice_run, "batch", ngspice), self.assertRaises(spice_run.SimulationError) as caught:
            self.bench.run_planned(self.plan)
        self.assertEqual(ngspice.found_at_start, [False])
        self.assertIn("run.txt", str(caught.exception))

    def test_stalled_run_without_waveforms(self):
        # the stalled run's own points are checked for events, and there are none
        ngspice = Ngspice("run.txt", text=None, log="Error: Timestep too small; time = 1.2e-05\n")
        with mock.patch.object(spice_run, "batch", ngspice), self.assertRaises(spice_run.SimulationError) as caught:
            self.bench.run_planned(self.plan)
        self.assertIn("left no waveforms for the event check", str(caught.exception))


class InterfaceBench(Folder):
    def simulate(self, ngspice):
        cases = [interface_bench.Case("SREF", "rise", "falling", 0.0)]
        with mock.patch.object(spice_run, "batch", ngspice):
            return interface_bench.simulate(self.folder, cases, interface_bench.CELL, ".model imtick_logic d_cosim",
                                            io.StringIO())

    def test_run_that_writes_no_rawfile_fails(self):
        (self.folder / "run.raw").write_bytes(b"Title: an earlier run\n")
        ngspice = Ngspice("run.raw", text=None, log="Accepted timepoints = 100\n")
        with self.assertRaisesRegex(interface_bench.BenchError, "wrote no run.raw"):
            self.simulate(ngspice)
        self.assertEqual(ngspice.found_at_start, [False])
        self.assertFalse((self.folder / "run.raw").exists())


if __name__ == "__main__":
    unittest.main()
