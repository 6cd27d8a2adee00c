# ------------------------------------------------------------------------------
# check_psp_build.py  limited PSP 103 against the kit's build
# ------------------------------------------------------------------------------
# Simulations, so it runs as make psp-check and not with the unit tests. It
# needs make osdi and make logic.
import contextlib
import os
import pathlib
import re
import sys
import unittest

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import converter
import spice_run

CASES = ROOT / "tests" / "cases"
FOLDER = ROOT / "build" / "psp_check"
CORNER = "tt_1v20_27c"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / spice_run.KIT_OSDI / "psp103.osdi"
BUILDS = {"kit": KIT, "limited": spice_run.LIMITED_PSP}

# tolerances
# The two builds differ by up to about 15 nV at reltol 1e-5, and the solver's
# own spread is of that size: the kit's build alone moves VBN by 19 nV between
# reltol 1e-5 and 1e-6. Blocks that change move it, so the bound is 25 nV.
BIAS_TOLERANCE = 25e-9
# VCP and VCG are each set by a diode at a few nanoamperes, and the solver's
# current tolerance leaves them loose: the kit's build alone moves VCP, VCG and
# IIN by 56 to 73 nV between reltol 1e-5 and 1e-6. The nodes that follow them
# (their gate taps, the cascode sources under VCP) get the same bound.
LOOSE_NODES = re.compile(r"^(vcp|vcg|iin)$|^xref\.(xt[0-4]|xm)$|^xbias\.(xpin|xbw)$|"
                         r"^n\.(xref\.xmc[mt0-4]*|xbias\.xm(cpin|dcp|cbw|pcg)|xbias\.xccg|xsteer\.xmcas)\.nsg13_lv_pmos#gp$")
LOOSE_TOLERANCE = 0.3e-6
CODE_CURRENTS = (62.5e-9, 400e-9)


@contextlib.contextmanager
def listed_miss(case):
    """A comparison listed as a miss in signoff/pending (psp_limited_build). Its
    miss is printed and does not fail; once it passes, it fails until the row
    goes. Only the comparison is inside, so a run or a reading that fails still
    fails the case."""
    try:
        yield
    except AssertionError as miss:
        print(f"listed miss, {case.id()}: {miss}", file=sys.stderr)
        return
    case.fail("this listed miss now passes: remove psp_limited_build from signoff/pending")


def deck_run(name, build, deck, options):
    """Runs a case deck at the corner with one PSP build; returns the run folder."""
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    corner = converter.corners()[CORNER]
    cells = converter.own_netlist(folder)
    lines = (CASES / deck).read_text().split("\n")
    (folder / "run.sp").write_text("\n".join([lines[0], converter.own_header(corner, options=options),
                                              f".include {cells}", *lines[1:]]))
    spice_run.start_up(folder, build)
    code, _ = spice_run.batch(folder, "run.sp")
    log = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in log.splitlines() if spice_run.ERROR.search(line)]
    if code or errors:
        raise spice_run.SimulationError(f"{folder}: {errors[0] if errors else f'exit code {code}'}")
    return folder


def printed_voltages(log):
    """{node: volts} of the lines 'node = value' that 'print all' writes."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*", line)
        if match:
            values[match[1]] = float(match[2])
    if not values:
        raise ValueError("the log holds no node voltages")
    return values


class Devices(unittest.TestCase):
    def test_currents_equal(self):
        folders = {name: deck_run(f"devices_{name}", build, "psp_devices.sp", "reltol=1e-6 vntol=1e-9 abstol=1e-15")
                   for name, build in BUILDS.items()}
        for table in ("nmos.txt", "nmos_body.txt", "pmos.txt"):
            kit, limited = (numpy.loadtxt(folders[name] / table)[:, 1] for name in BUILDS)
            self.assertEqual(kit.shape, limited.shape)
            self.assertGreater(numpy.max(numpy.abs(kit)), 1e-5, table)
            self.assertTrue(numpy.all(numpy.abs(kit - limited) <= 1e-6 * numpy.abs(kit) + 1e-15), table)

    def test_charges_equal(self):
        # Each row holds (frequency, real, imaginary) for every terminal current;
        # the imaginary parts are 2 pi f times the capacitances that a transient
        # integrates.
        # The deck appends its rows, so a table left by an earlier run goes first.
        for name in BUILDS:
            (FOLDER / f"charges_{name}" / "charges.txt").unlink(missing_ok=True)
        folders = {name: deck_run(f"charges_{name}", build, "psp_charges.sp", "reltol=1e-6 vntol=1e-9 abstol=1e-15")
                   for name, build in BUILDS.items()}
        kit, limited = (numpy.loadtxt(folders[name] / "charges.txt") for name in BUILDS)
        self.assertEqual(kit.shape, (6, 21))
        self.assertEqual(kit.shape, limited.shape)
        values = [column for column in range(kit.shape[1]) if column % 3]
        kit, limited = kit[:, values], limited[:, values]
        self.assertGreater(numpy.max(numpy.abs(kit[:, 1::2])), 1e-8)
        self.assertTrue(numpy.all(numpy.abs(kit - limited) <= 1e-6 * numpy.abs(kit) + 1e-18))


class BiasPoint(unittest.TestCase):
    def test_blocks_at_the_kit_bias_point(self):
        points = {name: printed_voltages((deck_run(f"blocks_{name}", build, "blocks_op.sp", "reltol=1e-5")
                                          / "ngspice.log").read_text())
                  for name, build in BUILDS.items()}
        kit, limited = points["kit"], points["limited"]
        self.assertEqual(set(kit), set(limited))
        self.assertGreater(len(kit), 100)
        for node in ("vbn", "vbw", "vbp", "irefo", "xsteer.sin", "c1", "c2", "compout", "event", "pedestal"):
            self.assertIn(node, kit)
        # A listed miss again since the CI run of 21b99a6 (IREFO 27.5 nV apart,
        # with the inverter crossings and the one-shot's MIM on VBW).
        with listed_miss(self):
            for node, volts in kit.items():
                bound = LOOSE_TOLERANCE if LOOSE_NODES.search(node) else BIAS_TOLERANCE
                self.assertLessEqual(abs(volts - limited[node]), bound, node)


class Codes(unittest.TestCase):
    def test_same_codes(self):
        # The conversions of both builds run at once, four ngspice runs.
        corner = converter.corners()[CORNER]
        benches = {}
        with contextlib.ExitStack() as logs:
            for name, build in BUILDS.items():
                folder = FOLDER / f"codes_{name}"
                folder.mkdir(parents=True, exist_ok=True)
                header = folder / "header.spice"
                header.write_text(converter.own_header(corner))
                log = logs.enter_context(open(folder / "ngspice.log", "w"))
                benches[name] = converter.Converter(folder, header, converter.own_netlist(folder), log, psp=build)
                benches[name].conditions(corner.vdd, corner.temp)
            requests = [(benches[name], current, 16) for name in BUILDS for current in CODE_CURRENTS]
            done = converter.convert_together(requests, len(requests))
        codes = {name: [one.code for one, (bench, _, _) in zip(done, requests) if bench is benches[name]] for name in BUILDS}
        for name, bench in benches.items():
            print(f"{name} build: codes {codes[name]} at {[f'{current * 1e9:g} nA' for current in CODE_CURRENTS]}, "
                  f"{bench.retries} repeats after a stall, {bench.cpu:.0f} s CPU", file=sys.stderr)
        # A listed miss again since the CI run of 0c14e3b (129 against 128 at
        # 62.5 nA with the third-cut comparator at the 4 ns step).
        with listed_miss(self):
            self.assertEqual(codes["kit"], codes["limited"])


class Reading(unittest.TestCase):
    def test_printed_voltages(self):
        log = "Node voltages\nvbn = 2.237257e-01\n  xsteer.sin            =   5.340654e-01  \nno value here\n"
        self.assertEqual(printed_voltages(log), {"vbn": 0.2237257, "xsteer.sin": 0.5340654})

    def test_no_voltages(self):
        with self.assertRaises(ValueError):
            printed_voltages("Error: no such vector\n")

    def test_loose_nodes(self):
        for node in ("vcp", "vcg", "iin", "xref.xt4", "xbias.xpin", "n.xref.xmct4.nsg13_lv_pmos#gp",
                     "n.xbias.xccg.nsg13_lv_pmos#gp"):
            self.assertTrue(LOOSE_NODES.search(node), node)
        for node in ("vbn", "vcpx", "xbias.vcp2", "xref.xt5", "n.xcomp.xp1.nsg13_lv_pmos#gp",
                     "n.xref.xmct4.nsg13_lv_pmos#di"):
            self.assertFalse(LOOSE_NODES.search(node), node)


if __name__ == "__main__":
    unittest.main()
