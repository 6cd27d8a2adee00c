# ------------------------------------------------------------------------------
# test_top_level.py  crossings from the logic to the analog gates
# ------------------------------------------------------------------------------
import pathlib
import re
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import spice_run

TOP = ROOT / "cells" / "imtick.spice"
LOGIC_MODEL = "imtick_logic"
BRIDGES = {"adc_bridge", "dac_bridge"}
GATE_DRIVER = "sg13g2_inv_1"
ANALOG_BLOCKS = {"imtick_core", "imtick_oneshot"}
GATES = {"GIN1", "GING", "GRF1", "GRF2", "GRFG", "RST1", "RST2", "DIR", "EN", "ARM", "FIRE"}


class Crossing(ValueError):
    pass


def devices(text):
    """(XSPICE instances as (name, inputs, outputs, model), X instances as
    (name, nodes, subcircuit), {model: type}) of the subcircuit imtick."""
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "top.spice"
        path.write_text(text)
        lines = spice_run.spice_lines(path)
    models, body, inside = {}, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".model":
            models[words[1].lower()] = re.split(r"[\s(]", words[2], maxsplit=1)[0].lower()
        elif words[0].lower() == ".subckt":
            inside = words[1].lower() == "imtick"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    xspice, instances = [], []
    for line in body:
        if line[0] in "aA":
            groups = [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]
            words = line.split()
            if not groups and len(words) == 4:
                groups = [[words[1]], [words[2]]]
            if len(groups) != 2:
                raise Crossing(f"cannot read the XSPICE instance '{line[:60]}'")
            xspice.append((words[0], *groups, words[-1].lower()))
        elif line[0] in "xX":
            words = [word for word in line.split() if "=" not in word]
            instances.append((words[0], words[1:-1], words[-1].lower()))
    return xspice, instances, models


def check_crossings(text):
    """Raises Crossing unless each gate output of the cosimulated logic goes
    through one bridge, and nothing else of XSPICE, to one kit inverter whose
    output is an analog gate. Returns {gate: the logic's output node}."""
    xspice, instances, models = devices(text)
    logic = [one for one in xspice if one[3] == LOGIC_MODEL]
    if len(logic) != 1:
        raise Crossing(f"{len(logic)} instances of the {LOGIC_MODEL} model, against one")
    for name, _, _, model in xspice:
        kind = models.get(model, "d_cosim" if model == LOGIC_MODEL else None)
        if kind not in BRIDGES | {"d_cosim"}:
            raise Crossing(f"{name} is a {kind or 'undefined model ' + model}, which is neither the logic nor a bridge")
    readers = {}
    for name, inputs, outputs, model in xspice:
        for position, node in enumerate(inputs):
            readers.setdefault(node.lower(), []).append((name, model, outputs[position] if position < len(outputs) else None))
    found = {}
    for node in logic[0][2]:
        taken = readers.get(node.lower(), [])
        if len(taken) != 1 or models.get(taken[0][1]) != "dac_bridge" or taken[0][2] is None:
            raise Crossing(f"the logic's output {node} reaches {taken}, not one dac_bridge")
        pin = taken[0][2]
        drivers = [one for one in instances if pin in one[1]]
        gates = [one for one in drivers if one[2] == GATE_DRIVER and one[1][1] == pin]
        if not gates:
            continue
        if len(drivers) != 1 or len(gates) != 1:
            raise Crossing(f"{pin} drives {[one[0] for one in drivers]}, not one kit inverter alone")
        gate = gates[0][1][0]
        into = [one for one in instances if gate in one[1] and one[2] in ANALOG_BLOCKS]
        if not into:
            raise Crossing(f"the inverter {gates[0][0]} drives {gate}, which no analog block takes")
        found[gate] = node
    if set(found) != GATES:
        raise Crossing(f"the gates driven from the logic are {sorted(found)}, against {sorted(GATES)}")
    return found


class TopLevel(unittest.TestCase):
    def setUp(self):
        self.text = TOP.read_text()

    def test_every_gate_through_one_bridge_and_one_inverter(self):
        found = check_crossings(self.text)
        self.assertEqual(found["EN"], "en_n_d")
        self.assertEqual(found["GIN1"], "gin1_n_d")
        self.assertEqual(len(found), 11)

    def test_gin2_is_tied(self):
        core = next(line for line in spice_run_lines(self.text) if line.startswith("XCORE "))
        self.assertEqual(core.split()[6], "VDDA")

    def planted(self, device, card):
        """The top level with an XSPICE device between the logic's GIN1_N and its bridge."""
        return self.text.replace("AGATE [gin1_n_d ", f"{device}\nAGATE [gin1_late ").replace(
            ".model imtick_gate_drive", f"{card}\n.model imtick_gate_drive")

    def test_xspice_inverter_fails(self):
        planted = self.planted("AN gin1_n_d gin1_late imtick_complement",
                               ".model imtick_complement d_inverter rise_delay=0.5n fall_delay=0.5n")
        with self.assertRaisesRegex(Crossing, "d_inverter"):
            check_crossings(planted)

    def test_xspice_buffer_fails(self):
        planted = self.planted("AD gin1_n_d gin1_late imtick_hold",
                               ".model imtick_hold d_buffer rise_delay=1n fall_delay=1n")
        with self.assertRaisesRegex(Crossing, "d_buffer"):
            check_crossings(planted)

    def test_second_reader_fails(self):
        planted = self.text.replace("AOUT [", "ASPY [en_n_d] [spy] imtick_out_of_logic\nAOUT [")
        with self.assertRaisesRegex(Crossing, "en_n_d"):
            check_crossings(planted)

    def test_gate_without_inverter_fails(self):
        planted = re.sub(r"^XIEN .*$", "REN EN EN_N 1", self.text, flags=re.M)
        with self.assertRaisesRegex(Crossing, "EN"):
            check_crossings(planted)

    def test_no_logic_fails(self):
        with self.assertRaises(Crossing):
            check_crossings(self.text.replace("imtick_logic\n", "imtick_other\n"))


def spice_run_lines(text):
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "top.spice"
        path.write_text(text)
        return spice_run.spice_lines(path)


if __name__ == "__main__":
    unittest.main()
