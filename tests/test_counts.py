# ------------------------------------------------------------------------------
# test_counts.py  PSP instance and Newton iteration counts of a run
# ------------------------------------------------------------------------------
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import converter
import spice_run

CELLS = """* two-level cells
.subckt pair a b vdd vss
XN1 a b vss vss sg13_lv_nmos w=1u l=1u
+ ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 a b vdd vdd sg13_lv_pmos w=1u l=1u ng=1
* XN9 a b vss vss sg13_lv_nmos
XC1 a vss cap_cmim w=5u l=5u
.ends pair
.subckt quad a b c vdd vss
Xleft a b vdd vss pair
Xright b c vdd vss pair
XH1 a c vss vss sg13_hv_nmos w=1u l=1u ; a thick-oxide device
.ends quad
"""

DECK = """* top
.lib models.lib mos_tt
.include cells/cells.spice
Xone a b c vdd 0 quad
Xtwo a b vdd 0 pair
R1 a 0 1k
.end
"""


class Instances(unittest.TestCase):
    def write(self, folder, deck=DECK, cells=CELLS):
        (folder / "cells").mkdir()
        (folder / "cells" / "cells.spice").write_text(cells)
        (folder / "run.sp").write_text(deck)
        return folder / "run.sp"

    def test_known_count(self):
        with tempfile.TemporaryDirectory() as name:
            # quad holds two pairs of two and one thick-oxide device, pair two
            self.assertEqual(spice_run.psp_instances(self.write(pathlib.Path(name))), 7)

    def test_one_more_instance_counts(self):
        with tempfile.TemporaryDirectory() as name:
            deck = DECK.replace("R1 a 0 1k", "Xthree a b vdd 0 pair")
            self.assertEqual(spice_run.psp_instances(self.write(pathlib.Path(name), deck)), 9)

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as name:
            deck = DECK.replace("cells/cells.spice", "cells/missing.spice")
            with self.assertRaises(FileNotFoundError):
                spice_run.psp_instances(self.write(pathlib.Path(name), deck))

    def test_unreadable_instance_fails(self):
        with tempfile.TemporaryDirectory() as name:
            deck = DECK.replace("Xtwo a b vdd 0 pair", "Xtwo w=1u")
            with self.assertRaises(ValueError):
                spice_run.psp_instances(self.write(pathlib.Path(name), deck))

    def test_converter_netlist(self):
        """A whole-converter deck reaches the cells through its include files:
        the schematic converter holds more than its 22 VDDA inverter devices."""
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            corner = converter.corners()["tt_1v20_27c"]
            (folder / "header.spice").write_text(converter.own_header(corner))
            stdcells = pathlib.Path(converter.os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
            includes = [folder / "header.spice", converter.own_netlist(folder), stdcells,
                        converter.ROOT / "cells/imtick.spice", converter.ROOT / "benches/frame.spice"]
            (folder / "run.sp").write_text("* count\n" + "".join(f".include {path}\n" for path in includes) + ".end\n")
            self.assertGreater(spice_run.psp_instances(folder / "run.sp"), 100)


class Iterations(unittest.TestCase):
    LOG = "\n".join(["Transient iterations = 1128", "Accepted timepoints = 565", "Rejected timepoints = 12",
                     "Transient iterations = 72", "Accepted timepoints = 5", "Rejected timepoints = 0", ""])

    def test_summed(self):
        self.assertEqual(spice_run.run_counts(self.LOG), {"iterations": 1200, "accepted": 570, "rejected": 12})

    def test_none_printed(self):
        self.assertEqual(spice_run.run_counts("Timestep too small\n"), {"iterations": 0, "accepted": 0, "rejected": 0})

    def test_finished_run_without_count_fails(self):
        with tempfile.TemporaryDirectory() as name:
            (pathlib.Path(name) / "ngspice.log").write_text("Accepted timepoints = 5\n")
            with self.assertRaises(spice_run.SimulationError):
                converter.Converter.counted(name)
            self.assertEqual(converter.Converter.counted(name, stalled=True), 0)
            (pathlib.Path(name) / "ngspice.log").write_text(self.LOG)
            self.assertEqual(converter.Converter.counted(name), 1200)


class CoreKind(unittest.TestCase):
    def test_schematic_and_extracted(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.assertFalse(converter.extracted_core(converter.own_netlist(folder)))
            flat = folder / "core.spice"
            flat.write_text(".subckt imtick_core a b\nX0 a b b b sg13_lv_nmos w=1u l=1u\n.ends\n")
            self.assertTrue(converter.extracted_core(converter.own_netlist(folder, flat)))

    def test_no_core(self):
        with tempfile.TemporaryDirectory() as name:
            netlist = pathlib.Path(name) / "cells.spice"
            netlist.write_text(".subckt other a\n.ends\n")
            with self.assertRaises(ValueError):
                converter.extracted_core(netlist)


if __name__ == "__main__":
    unittest.main()
