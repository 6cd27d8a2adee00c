# ------------------------------------------------------------------------------
# test_interface_bench.py  the interface bench's plan, reader and judgement
# ------------------------------------------------------------------------------
import math
import pathlib
import random
import sys
import tempfile
import unittest
from unittest import mock

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import interface_bench as bench

VDD      = bench.VDD
PERIOD   = bench.PERIOD
RISING   = bench.RISING
EDGE     = 10e-12           # every synthetic edge, centred on its moment
EN_LAG   = 2e-9             # EVENT rise to EN low
RST_LAG  = 2e-9             # EVENT fall to RST1 high
WAKE     = 50e-9            # EVENT fall to EN high again

CASES = [bench.Case("SREF", "rise", "falling", 0.0), bench.Case("VT(0)", "fall", "rising", -3e-12),
         bench.Case("X2(7)", "rise", "quiet", 40e-12), bench.Case("VT(3)", "fall", "falling", 7e-12)]


def edges_of(steps, start, stop):
    """Levels on a time grid from (moment, level) steps, each edge crossing
    half the supply at its moment."""
    corners, level = [(0.0, start)], start
    for moment, target in sorted(steps):
        corners += [(moment - EDGE / 2, level), (moment + EDGE / 2, target)]
        level = target
    return corners + [(stop, level)]


class Logic:
    """The bench's nets as a logic that answers every edge: EN falls EN_LAG
    after each EVENT rise and wakes WAKE after its fall, RST1 pulses RST_LAG
    after each fall, and FIRE rises after each frame's first rising CLK edge
    and falls at the falling edge that follows."""

    def __init__(self, frames):
        self.frames = frames
        self.stop = frames[-1].reset
        self.nets = {name: [] for name in (*bench.MOVING, "en", "fire", "eventpulse", "rst_n")}
        self.start = dict.fromkeys(self.nets, 0.0)
        self.start.update(en=VDD, rst_n=VDD)
        for frame in frames:
            self.nets["fire"] += [(frame.clear + PERIOD + bench.FIRE_LAG, VDD),
                                  (frame.clear + 1.5 * PERIOD + bench.FIRE_LAG, 0.0)]
            for pulse in frame.pulses:
                self.nets["eventpulse"] += [(pulse.rise, VDD), (pulse.fall, 0.0)]
                self.nets["en"] += [(pulse.rise + EN_LAG, 0.0), (pulse.fall + WAKE, VDD)]
                self.nets["rst1"] += [(pulse.fall + RST_LAG, VDD), (pulse.fall + 20e-9, 0.0)]
            if frame is not frames[-1]:
                self.nets["rst_n"] += [(frame.reset, 0.0), (frame.reset + bench.RESET, VDD)]

    def clock(self):
        rises = RISING + PERIOD * numpy.arange(int((self.stop - RISING) / PERIOD) + 1)
        return [step for rise in rises for step in ((rise, VDD), (rise + PERIOD / 2, 0.0))]

    def drop(self, net, moment):
        steps = self.nets[net]
        steps.remove(min(steps, key=lambda step: abs(step[0] - moment)))

    def move(self, net, moment, to):
        steps = self.nets[net]
        found = min(steps, key=lambda step: abs(step[0] - moment))
        steps[steps.index(found)] = (to, found[1])

    def vectors(self):
        nets = dict(self.nets, clk=self.clock())
        starts = dict(self.start, clk=0.0)
        tables = {name: edges_of(steps, starts[name], self.stop) for name, steps in nets.items()}
        time = numpy.unique([moment for corners in tables.values() for moment, _ in corners])
        time = time[(time >= 0) & (time <= self.stop)]
        found = {name: numpy.interp(time, *zip(*corners)) for name, corners in tables.items()}
        return dict(found, time=time)

    def judge(self):
        return bench.judge(self.frames, self.vectors())


def case_edge(frame):
    pulse = frame.pulses[-1]
    return pulse.rise if frame.case.edge == "rise" else pulse.fall


# ------------------------------------------------------------------- plan
class Plan(unittest.TestCase):
    def test_sweep(self):
        cases = bench.sweep()
        self.assertEqual(len(cases), 2142)
        self.assertEqual(len({case.label() for case in cases}), 2142)
        self.assertEqual(len(bench.PHASES), 17)
        self.assertEqual(len(bench.sweep(["SREF", "X2(7)"], [-1, 1])), 24)
        self.assertEqual(cases[0].label(), "SREF rise at falling -40 ps")
        self.assertEqual(cases[-1].label(), "X2(7) fall at quiet +40 ps")

    def test_edges(self):
        self.assertAlmostEqual(bench.rising_edge(0), 0.5005e-6, delta=1e-15)
        self.assertAlmostEqual(bench.rising_edge(3), 3.5005e-6, delta=1e-15)
        for moment, rising, falling in ((0.6e-6, 1.5005e-6, 1.0005e-6),
                                        (2.4e-6, 2.5005e-6, 3.0005e-6),
                                        (2.6e-6, 3.5005e-6, 3.0005e-6),
                                        (3.1e-6, 3.5005e-6, 4.0005e-6)):
            self.assertAlmostEqual(bench.next_rising(moment), rising, delta=1e-15)
            self.assertAlmostEqual(bench.next_falling(moment), falling, delta=1e-15)

    def test_edge_itself_is_not_later(self):
        self.assertAlmostEqual(bench.next_rising(2.5005e-6), 3.5005e-6, delta=1e-15)
        self.assertAlmostEqual(bench.next_rising(2.5005e-6 - 1e-12), 2.5005e-6, delta=1e-15)
        self.assertAlmostEqual(bench.next_falling(3.0005e-6), 4.0005e-6, delta=1e-15)
        self.assertAlmostEqual(bench.next_falling(3.0005e-6 - 1e-12), 3.0005e-6, delta=1e-15)

    def test_quarter_after(self):
        # quarter points at 0.7505 and 1.2505 us, 100 ns or more after moment
        for moment, point in ((0.60e-6, 0.7505e-6), (0.6505e-6, 0.7505e-6), (0.6506e-6, 1.2505e-6),
                              (1.10e-6, 1.2505e-6), (1.16e-6, 1.7505e-6), (3.2e-6, 3.7505e-6)):
            self.assertAlmostEqual(bench.quarter_after(moment), point, delta=1e-15, msg=f"{moment}")

    def test_case_pulse(self):
        armed = 3.8285e-6
        targets = {"falling": 4.0005e-6, "rising": 4.5005e-6, "quiet": 5.0005e-6}
        for clock, target in targets.items():
            for offset in (-7e-12, 20e-12):
                rise = bench.case_pulse(bench.Case("X2(0)", "rise", clock, offset), armed)
                self.assertAlmostEqual(rise.rise, target + offset, delta=1e-16)
                self.assertAlmostEqual(rise.fall, target + offset + bench.WIDTH, delta=1e-16)
                fall = bench.case_pulse(bench.Case("X2(0)", "fall", clock, offset), armed)
                self.assertAlmostEqual(fall.fall, target + offset, delta=1e-16)
                self.assertAlmostEqual(fall.rise, target + offset - bench.WIDTH, delta=1e-16)
                self.assertTrue(rise.case and fall.case)
                self.assertEqual(rise.phase, "X2(0)")

    def test_prefix_of_a_frame(self):
        # SREF a quarter after the arming edge, VT(0) armed at the rising edge
        # after the SREF fall, X2(0) armed at the VT(0) fall
        frame = bench.plan_frame(bench.Case("X2(0)", "rise", "rising", 0.0), RISING)
        self.assertEqual([pulse.phase for pulse in frame.pulses], ["SREF", "VT(0)", "X2(0)"])
        self.assertEqual([pulse.case for pulse in frame.pulses], [False, False, True])
        expected = [(2.7505e-6, 2.8285e-6), (3.7505e-6, 3.8285e-6), (4.5005e-6, 4.5785e-6)]
        for pulse, (rise, fall) in zip(frame.pulses, expected):
            self.assertAlmostEqual(pulse.rise, rise, delta=1e-15)
            self.assertAlmostEqual(pulse.fall, fall, delta=1e-15)
        self.assertAlmostEqual(frame.reset, 4.7505e-6, delta=1e-15)

    def test_case_in_sref_and_the_last_phase(self):
        first = bench.plan_frame(bench.Case("SREF", "fall", "falling", 0.0), RISING)
        self.assertEqual(len(first.pulses), 1)
        self.assertAlmostEqual(first.pulses[0].fall, 3.0005e-6, delta=1e-15)
        last = bench.plan_frame(bench.Case("X2(7)", "rise", "falling", 0.0), RISING)
        self.assertEqual([pulse.phase for pulse in last.pulses], list(bench.PHASES))
        for before, after in zip(last.pulses, last.pulses[1:]):
            self.assertGreater(after.rise - before.fall, 90e-9)

    def test_reset_a_quarter_after_a_rising_edge(self):
        for case in CASES:
            frame = bench.plan_frame(case, RISING)
            phase = (frame.reset - RISING) / PERIOD % 1
            self.assertAlmostEqual(phase, 0.25, delta=1e-6)
            self.assertGreaterEqual(frame.reset - frame.pulses[-1].fall, 100e-9)

    def test_frames_follow_each_other(self):
        frames = bench.plan(CASES)
        self.assertAlmostEqual(frames[0].clear, RISING, delta=1e-15)
        for before, after in zip(frames, frames[1:]):
            self.assertAlmostEqual(after.clear, bench.next_rising(before.reset + bench.RESET), delta=1e-15)
            self.assertGreater(after.clear, before.reset + bench.RESET)
        draw = random.Random(bench.SEED)
        for frame in frames:
            spare = draw.uniform(*bench.SHAPE_WINDOW)
            self.assertEqual(frame.corner, case_edge(frame) - frame.case.offset + spare)
        again = bench.plan(CASES)
        self.assertEqual([frame.corner for frame in frames], [frame.corner for frame in again])
        self.assertEqual(len({frame.corner - case_edge(frame) for frame in frames}), len(frames))

    def test_reset_ends_before_the_next_clear(self):
        # a reset longer than the rest of its cycle moves the next CLEAR edge on
        with mock.patch.object(bench, "RESET", 0.9e-6):
            frames = bench.plan(CASES[:2])
        self.assertAlmostEqual(frames[1].clear - frames[0].reset, 1.75e-6, delta=1e-15)
        frames = bench.plan(CASES[:2])
        self.assertAlmostEqual(frames[1].clear - frames[0].reset, 0.75e-6, delta=1e-15)

    def test_event_lag(self):
        # 10 kOhm into 5.7 fF and the 2.3 fF pin, to half the supply
        self.assertAlmostEqual(bench.EVENT_LAG, 55.45e-12, delta=0.01e-12)

    def test_ramp_gates(self):
        gates = {"SREF": "grf2", "VT(0)": "grf2", "X2(0)": "grf1", "VT(1)": "grf1", "X2(1)": "grf2",
                 "VT(6)": "grf2", "X2(7)": "grf2"}
        for phase, gate in gates.items():
            self.assertEqual(bench.ramp_gate(phase), gate, phase)


# ----------------------------------------------------------------- reader
def rawfile(path, names, table, flags="real", points=None, extra=b""):
    table = numpy.asarray(table, "<f8")
    lines = ["Title: * probe", "Date: Tue Dec 22 11:03:49  2026", "Plotname: Transient Analysis",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    pathlib.Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes() + extra)


class Reader(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = pathlib.Path(folder.name) / "run.raw"
        self.table = [[0.0, 0.1, 1.1], [1e-9, 0.2, 1.0], [2e-9, 0.3, 0.4]]

    def test_values_by_name(self):
        rawfile(self.path, ["time", "v(clk)", "V(EN_N)"], self.table)
        vectors = bench.read_raw(self.path)
        self.assertEqual(sorted(vectors), ["clk", "en_n", "time"])
        numpy.testing.assert_array_equal(vectors["time"], [0.0, 1e-9, 2e-9])
        numpy.testing.assert_array_equal(vectors["clk"], [0.1, 0.2, 0.3])
        numpy.testing.assert_array_equal(vectors["en_n"], [1.1, 1.0, 0.4])

    def test_missing(self):
        with self.assertRaises(FileNotFoundError):
            bench.read_raw(self.path)

    def test_garbled(self):
        cases = {"complex": dict(flags="complex"), "short": dict(points=4), "long": dict(extra=b"\0" * 8),
                 "one point": dict(points=1)}
        for name, garbling in cases.items():
            rawfile(self.path, ["time", "v(clk)", "v(en_n)"], self.table, **garbling)
            with self.assertRaises(bench.BenchError, msg=name):
                bench.read_raw(self.path)
        for table in ([[0.0, 0.1, 1.1], [1e-9, math.nan, 1.0], [2e-9, 0.3, 0.4]],
                      [[0.0, 0.1, 1.1], [2e-9, 0.2, 1.0], [1e-9, 0.3, 0.4]]):
            rawfile(self.path, ["time", "v(clk)", "v(en_n)"], table)
            with self.assertRaises(bench.BenchError):
                bench.read_raw(self.path)
        rawfile(self.path, ["v(clk)", "time", "v(en_n)"], self.table)
        with self.assertRaises(bench.BenchError):
            bench.read_raw(self.path)
        self.path.write_text("Title: * probe\nNo. Variables: 3\nVariables:\n\t0\ttime\ttime\nBinary:\n")
        with self.assertRaises(bench.BenchError):
            bench.read_raw(self.path)
        self.path.write_bytes(b"")
        with self.assertRaises(bench.BenchError):
            bench.read_raw(self.path)

    def test_bridge_delay(self):
        self.path.write_text("* top\n.model imtick_into_logic adc_bridge in_low=0.6 fall_delay=30p "
                             "rise_delay=0.01n\n.model other adc_bridge rise_delay=1n fall_delay=1n\n")
        rise, fall = bench.bridge_delay(self.path)
        self.assertAlmostEqual(rise, 10e-12, delta=1e-18)
        self.assertAlmostEqual(fall, 30e-12, delta=1e-18)
        self.path.write_text(".model imtick_into_logic adc_bridge rise_delay=10p\n")
        with self.assertRaises(bench.BenchError):
            bench.bridge_delay(self.path)


# ------------------------------------------------------------------ judge
class Judge(unittest.TestCase):
    def setUp(self):
        self.frames = bench.plan(CASES)
        self.rise_case, self.fall_case = self.frames[2], self.frames[3]

    def test_all_answered(self):
        self.assertEqual(Logic(self.frames).judge(), ([], [], []))

    def test_lost_rise(self):
        logic = Logic(self.frames)
        logic.drop("en", case_edge(self.rise_case) + EN_LAG)
        self.assertEqual(logic.judge(), (["X2(7) rise at quiet +40 ps"], [], []))

    def test_lost_fall(self):
        logic = Logic(self.frames)
        logic.drop("rst1", case_edge(self.fall_case) + RST_LAG)
        self.assertEqual(logic.judge(), (["VT(3) fall at falling +7 ps"], [], []))

    def test_each_moving_net_answers_a_fall(self):
        for name in bench.MOVING:
            logic = Logic(self.frames)
            fall = case_edge(self.fall_case)
            logic.drop("rst1", fall + RST_LAG)
            logic.drop("rst1", fall + 20e-9)
            logic.nets[name] += [(fall + 3e-9, VDD - logic.start[name])]
            self.assertEqual(logic.judge()[0], [], name)

    def test_answer_window(self):
        # 4 ns in and 6 ns out of the 5 ns window, after either edge
        for delay, unanswered in ((4e-9, []), (6e-9, ["X2(7) rise at quiet +40 ps"])):
            logic = Logic(self.frames)
            rise = case_edge(self.rise_case)
            logic.move("en", rise + EN_LAG, rise + delay)
            self.assertEqual(logic.judge()[0], unanswered)
        for delay, unanswered in ((4e-9, []), (6e-9, ["VT(3) fall at falling +7 ps"])):
            logic = Logic(self.frames)
            fall = case_edge(self.fall_case)
            logic.move("rst1", fall + RST_LAG, fall + delay)
            self.assertEqual(logic.judge()[0], unanswered)

    def test_move_before_the_edge_is_no_answer(self):
        logic = Logic(self.frames)
        fall = case_edge(self.fall_case)
        logic.move("rst1", fall + RST_LAG, fall - 1e-9)
        self.assertEqual(logic.judge()[0], ["VT(3) fall at falling +7 ps"])
        logic = Logic(self.frames)
        rise = case_edge(self.rise_case)
        logic.move("en", rise + EN_LAG, rise - 0.5e-9)
        self.assertEqual(logic.judge()[2], ["X2(7) rise at quiet +40 ps: the logic was not waiting in X2(7) "
                                            "(EN low or its ramp off)"])

    def test_edges_not_swapped(self):
        # a fall case answered at its rise alone, a rise case answered at its fall alone
        logic = Logic(self.frames)
        fall = case_edge(self.fall_case)
        logic.drop("rst1", fall + RST_LAG)
        logic.nets["rst2"] += [(fall - bench.WIDTH + 1e-9, VDD), (fall - bench.WIDTH + 20e-9, 0.0)]
        self.assertEqual(logic.judge()[0], ["VT(3) fall at falling +7 ps"])
        logic = Logic(self.frames)
        rise = case_edge(self.rise_case)
        logic.drop("en", rise + EN_LAG)
        logic.move("en", rise + bench.WIDTH + WAKE, rise + bench.WIDTH + 1e-9)
        logic.nets["en"] += [(rise + bench.WIDTH + 2e-9, 0.0), (rise + bench.WIDTH + 3e-9, VDD)]
        self.assertEqual(logic.judge()[0], ["X2(7) rise at quiet +40 ps"])

    def test_two_lost(self):
        logic = Logic(self.frames)
        logic.drop("en", case_edge(self.frames[0]) + EN_LAG)
        logic.drop("rst1", case_edge(self.fall_case) + RST_LAG)
        self.assertEqual(logic.judge()[0], ["SREF rise at falling +0 ps", "VT(3) fall at falling +7 ps"])

    def test_fall_case_whose_rise_was_lost(self):
        logic = Logic(self.frames)
        logic.drop("en", case_edge(self.fall_case) - bench.WIDTH + EN_LAG)
        self.assertEqual(logic.judge(), ([], [], ["VT(3) fall at falling +7 ps: the rise ahead of the case edge "
                                                  "was not answered"]))

    def test_prefix_not_answered(self):
        logic = Logic(self.frames)
        logic.drop("rst1", self.rise_case.pulses[4].fall + RST_LAG)
        self.assertEqual(logic.judge()[2], ["X2(7) rise at quiet +40 ps: the X2(1) pulse ahead of the case was "
                                            "not answered"])

    def test_not_waiting(self):
        logic = Logic(self.frames)
        pulse = self.rise_case.pulses[6]
        gate = bench.ramp_gate(pulse.phase)
        logic.nets[gate] += [(pulse.rise - 10e-9, VDD), (pulse.rise + 10e-9, 0.0)]
        self.assertEqual(logic.judge()[2], ["X2(7) rise at quiet +40 ps: the logic was not waiting in X2(2) "
                                            "(EN low or its ramp off)"])
        other = "grf1" if gate == "grf2" else "grf2"
        logic = Logic(self.frames)
        logic.nets[other] += [(pulse.rise - 10e-9, VDD), (pulse.rise + 10e-9, 0.0)]
        self.assertEqual(logic.judge(), ([], [], []))

    def test_pulse_not_seen(self):
        logic = Logic(self.frames)
        pulse = self.frames[1].pulses[0]
        logic.move("eventpulse", pulse.rise, pulse.rise + 1.5e-9)
        self.assertEqual(logic.judge()[2], ["VT(0) fall at rising -3 ps: the SREF pulse did not cross half the "
                                            "supply once each way"])
        logic = Logic(self.frames)
        logic.move("eventpulse", pulse.rise, pulse.rise + 0.5e-9)
        self.assertEqual(logic.judge()[2], [])

    def test_missing_net(self):
        vectors = Logic(self.frames).vectors()
        for name in ("en", "fire", "rst_n", "clk", "eventpulse", *bench.MOVING):
            with self.assertRaises(KeyError, msg=name):
                bench.judge(self.frames, {key: value for key, value in vectors.items() if key != name})


class Fire(unittest.TestCase):
    """FIRE alone, with every other output still."""

    def vectors(self, fire, resets=(), stop=5.2e-6):
        rises = RISING + PERIOD * numpy.arange(5)
        clock = [step for rise in rises for step in ((rise, VDD), (rise + PERIOD / 2, 0.0)) if step[0] < stop - EDGE]
        reset = [step for moment in resets for step in ((moment, 0.0), (moment + 100e-9, VDD))]
        tables = {"clk": edges_of(clock, 0.0, stop), "fire": edges_of(fire, 0.0, stop),
                  "rst_n": edges_of(reset, VDD, stop)}
        time = numpy.unique([moment for corners in tables.values() for moment, _ in corners])
        found = {name: numpy.interp(time, *zip(*corners)) for name, corners in tables.items()}
        still = {name: numpy.zeros_like(time) for name in (*bench.MOVING, "en", "eventpulse")}
        return dict(found, **still, time=time)

    def test_ended_at_the_falling_edge(self):
        fire = [(1.5020e-6, VDD), (2.0022e-6, 0.0), (3.5020e-6, VDD), (4.0022e-6, 0.0)]
        self.assertEqual(bench.judge([], self.vectors(fire)), ([], [], []))

    def test_not_ended(self):
        fire = [(1.5020e-6, VDD), (2.0022e-6, 0.0), (3.5020e-6, VDD)]
        self.assertEqual(bench.judge([], self.vectors(fire))[1],
                         ["FIRE risen at 3.5020 us did not fall at 4.0005 us"])
        fire = [(1.5020e-6, VDD), (3.5020e-6, VDD - 0.1)]
        self.assertEqual(len(bench.judge([], self.vectors(fire))[1]), 1)

    def test_two_not_ended(self):
        fire = [(1.5020e-6, VDD), (2.0105e-6, 0.0), (3.5020e-6, VDD), (4.0060e-6, 0.0)]
        self.assertEqual(len(bench.judge([], self.vectors(fire))[1]), 2)
        fire = [(1.5020e-6, VDD), (2.0045e-6, 0.0), (3.5020e-6, VDD), (4.0060e-6, 0.0)]
        self.assertEqual(len(bench.judge([], self.vectors(fire))[1]), 1)

    def test_nearer_of_clock_and_reset(self):
        # FIRE must fall by the earlier of the falling edge and a reset
        fire = [(1.5020e-6, VDD), (1.8020e-6, 0.0)]
        self.assertEqual(bench.judge([], self.vectors(fire, resets=[1.8e-6]))[1], [])
        fire = [(1.5020e-6, VDD), (2.0022e-6, 0.0)]
        self.assertEqual(bench.judge([], self.vectors(fire, resets=[1.8e-6]))[1],
                         ["FIRE risen at 1.5020 us did not fall at 1.8000 us"])
        self.assertEqual(bench.judge([], self.vectors(fire, resets=[2.1e-6]))[1], [])
        fire = [(1.5020e-6, VDD), (2.0500e-6, 0.0)]
        self.assertEqual(bench.judge([], self.vectors(fire, resets=[2.1e-6]))[1],
                         ["FIRE risen at 1.5020 us did not fall at 2.0005 us"])

    def test_fire_at_the_end_of_the_run(self):
        # the falling edge after it is past the run, so it is not judged
        fire = [(4.5020e-6, VDD)]
        self.assertEqual(bench.judge([], self.vectors(fire, stop=4.9e-6))[1], [])
        self.assertEqual(bench.judge([], self.vectors(fire, stop=5.003e-6))[1], [])
        self.assertEqual(len(bench.judge([], self.vectors(fire, stop=5.2e-6))[1]), 1)


class SharedSteps(unittest.TestCase):
    """Inputs that cross between time points are seen at the next point and
    reach the logic a bridge delay later."""

    def vectors(self, time, crossings):
        vectors = {"time": numpy.asarray(time)}
        for name in bench.INPUTS:
            moment, rising = crossings.get(name, (None, True))
            if moment is None:
                vectors[name] = numpy.zeros(len(time))
            else:
                vectors[name] = numpy.where(vectors["time"] > moment, VDD if rising else 0.0,
                                            0.0 if rising else VDD)
        return vectors

    def test_none_shared(self):
        time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
        vectors = self.vectors(time, {"clk": (0.5e-9, True), "eventpulse": (2.5e-9, False)})
        self.assertEqual(bench.shared_steps(vectors, (10e-12, 10e-12)), 0)

    def test_shared_step(self):
        # seen at 1.000 and 1.004 ns, both past the point at 1.004 ns with 10 ps
        # delays, and not with 3 ps
        time = [0.0, 1e-9, 1.004e-9, 1.05e-9, 2e-9]
        vectors = self.vectors(time, {"clk": (0.5e-9, True), "eventpulse": (1.002e-9, True)})
        self.assertEqual(bench.shared_steps(vectors, (10e-12, 10e-12)), 1)
        self.assertEqual(bench.shared_steps(vectors, (3e-12, 3e-12)), 0)

    def test_three_in_one_step(self):
        time = [0.0, 1e-9, 1.002e-9, 1.004e-9, 1.05e-9, 2e-9]
        crossings = {"clk": (0.9e-9, True), "eventpulse": (1.001e-9, True), "rst_n": (1.003e-9, False)}
        self.assertEqual(bench.shared_steps(self.vectors(time, crossings), (40e-12, 40e-12)), 2)

    def test_one_time_is_not_shared(self):
        time = [0.0, 1e-9, 1.05e-9, 2e-9]
        vectors = self.vectors(time, {"clk": (0.5e-9, True), "pedestalpulse": (0.7e-9, True)})
        self.assertEqual(bench.shared_steps(vectors, (10e-12, 10e-12)), 0)

    def test_rise_and_fall_delays_apart(self):
        # a rising input seen at 1.000 ns and a falling one seen at 1.004 ns
        # share the step to 1.012 ns with a 10 ps rise and a 2 ps fall delay,
        # and not with the delays swapped
        time = [0.0, 0.9e-9, 1.0e-9, 1.004e-9, 1.012e-9, 1.05e-9]
        vectors = self.vectors(time, {"clk": (0.95e-9, True), "eventpulse": (1.002e-9, False)})
        self.assertEqual(bench.shared_steps(vectors, (10e-12, 2e-12)), 1)
        self.assertEqual(bench.shared_steps(vectors, (2e-12, 10e-12)), 0)

    def test_missing_input(self):
        vectors = self.vectors([0.0, 1e-9, 2e-9], {})
        del vectors["pedestalpulse"]
        with self.assertRaises(KeyError):
            bench.shared_steps(vectors, (10e-12, 10e-12))


class Figures(unittest.TestCase):
    def verdict(self, unanswered=(), fire=(), shared=0, points=100, cpu=1.0):
        return bench.Verdict(list(unanswered), list(fire), [], shared, points, cpu)

    def test_counts(self):
        verdicts = [self.verdict(["SREF rise at falling +0 ps", "VT(2) fall at rising -3 ps"], shared=2),
                    self.verdict(["X2(0) rise at falling +1 ps"], ["FIRE risen at 1 us did not fall"], shared=1,
                                 points=40)]
        found = bench.figures(verdicts, bench.sweep(), 12.5)
        self.assertEqual(found["unanswered_edges"], 3)
        self.assertEqual(found["unanswered_fire_edges"], 1)
        self.assertEqual(found["cases"], 2142)
        self.assertEqual(found["shared_input_steps"], 3)
        self.assertEqual(found["unanswered_rise_falling"], 2)
        self.assertEqual(found["unanswered_fall_rising"], 1)
        self.assertEqual(found["unanswered_rise_rising"], 0)
        self.assertEqual(found["accepted_points"], 140)
        self.assertEqual(found["spice_runs"], 2)

    def test_lines(self):
        found = bench.figures([self.verdict()], bench.sweep(["SREF"], [0, 1]), 310.25)
        lines = bench.figure_lines(found)
        self.assertIn("cases = 12", lines)
        self.assertIn("shared_input_steps = 0", lines)
        self.assertIn("unanswered_edges = 0", lines)
        self.assertIn("cpu_s = 310.25", lines)
        self.assertEqual(len(lines), len(found))


if __name__ == "__main__":
    unittest.main()
