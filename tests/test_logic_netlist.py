# ------------------------------------------------------------------------------
# test_logic_netlist.py  known answers for the gate netlist writer
# ------------------------------------------------------------------------------
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import logic_netlist

LIBRARY = """
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B
+ VDD VSS
.ends
"""

DESIGN = {"modules": {"top": {
    "ports": {"CLK": {"direction": "input", "bits": [2]}, "D": {"direction": "input", "bits": [3]},
              "Q": {"direction": "output", "bits": [4, 5]}},
    "netnames": {"CLK": {"bits": [2]}, "D": {"bits": [3]}, "Q": {"bits": [4, 5]}, "$abc$12": {"bits": [6], "hide_name": 1}},
    "cells": {"u1": {"type": "sg13g2_buf_1", "connections": {"A": [3], "X": [6]}},
              "u2": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [6], "RESET_B": ["1"], "Q": [4]}},
              "u3": {"type": "sg13g2_buf_1", "connections": {"A": [4], "X": [5]}}},
}}}


class Writer(unittest.TestCase):
    def test_port_order_follows_the_kit(self):
        text = logic_netlist.netlist(DESIGN, "top", logic_netlist.kit_ports(LIBRARY))
        lines = text.split("\n")
        self.assertEqual(lines[0], ".subckt top CLK D Q_0 Q_1 VDDD VSS")
        self.assertIn("Xu1 n_abc_12 D VDDD VSS sg13g2_buf_1", lines)
        self.assertIn("Xu2 Q_0 CLK n_abc_12 VDDD VDDD VSS sg13g2_dfrbpq_1", lines)
        self.assertIn("Xu3 Q_1 Q_0 VDDD VSS sg13g2_buf_1", lines)
        self.assertEqual(lines[-2], ".ends top")

    def test_loads(self):
        text = logic_netlist.netlist(DESIGN, "top", logic_netlist.kit_ports(LIBRARY))
        self.assertIn("CQ_0 Q_0 VSS 2f", text)
        self.assertIn("CD D VSS 1.5f", text)

    def test_missing_cell(self):
        library = logic_netlist.kit_ports(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
        with self.assertRaises(ValueError):
            logic_netlist.netlist(DESIGN, "top", library)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            logic_netlist.kit_ports("no subcircuits here")
        with self.assertRaises(ValueError):
            logic_netlist.netlist(DESIGN, "other", logic_netlist.kit_ports(LIBRARY))
        broken = {"modules": {"top": dict(DESIGN["modules"]["top"], cells={
            "u1": {"type": "sg13g2_buf_1", "connections": {"A": [3]}}})}}
        with self.assertRaises(ValueError):
            logic_netlist.netlist(broken, "top", logic_netlist.kit_ports(LIBRARY))


if __name__ == "__main__":
    unittest.main()
