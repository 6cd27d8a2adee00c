# ------------------------------------------------------------------------------
# test_event_check.py  the comparator decision check on synthetic frames
# ------------------------------------------------------------------------------
import math
import pathlib
import sys
import tempfile
import threading
import types
import unittest
from unittest import mock

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import event_check

SUPPLY         = 1.2
CLEAR          = 0.5e-6
PERIOD         = 1e-6
EDGE           = 0.2e-9
ONE_SHOT       = 0.6e-9         # COMPOUT rise to EVENT rise
ANSWER         = 1.8e-9         # logic answer to either EVENT edge
WIDTH          = 79e-9
FIRST_DECISION = 4.62e-6
SPACING        = 1.3e-6
HELD           = 0.08           # held capacitor in every phase
SLOPE          = 83e3           # Iref over C, V/s
DELAY          = 48.8e-9        # crossing to COMPOUT rise
BENCH          = 49.0e-9        # comparator bench's shortest delay


def first_fall_after(moment):
    """The falling clock edge after the first rising edge after moment."""
    edge = CLEAR + math.ceil((moment - CLEAR) / PERIOD) * PERIOD
    return edge + PERIOD / 2


class Frame:
    """Nets of one frame as the logic and the one-shot drive them, each a list of
    (moment, level) steps with 0.2 ns edges. Each decision gives a pulse, EN
    falls at its rise, a reset rises with it and falls after it, and the last
    fall turns the reference steering off. In each phase the held capacitor
    is charged after the last reset, and the other ramps from zero to cross it
    delays[number] before the decision at levels[number]; both are reset in
    the pulse."""

    def __init__(self, decisions, valid_at=None, stop=40e-6, delays=None, levels=None):
        self.stop = stop
        self.nets = {name: [] for name in ("compout", "event", "en", "rst1", "grf1", "valid")}
        self.nets["en"].append((0.0, SUPPLY))
        self.capacitors = {"c1": [(0.0, 0.0)], "c2": [(0.0, 0.0)]}
        delays = [DELAY] * len(decisions) if delays is None else delays
        levels = [HELD] * len(decisions) if levels is None else levels
        reset = CLEAR
        for number, decision in enumerate(decisions):
            rise = decision + ONE_SHOT
            fall = rise + WIDTH
            ramp, held = ("c1", "c2") if event_check.direction(number) else ("c2", "c1")
            # events closer than a ramp get a steeper one
            crossing = decision - delays[number]
            start = max(crossing - HELD / SLOPE, reset + 12e-9)
            slope = levels[number] / (crossing - start)
            self.capacitors[held] += [(reset + 10e-9, 0.0), (reset + 11e-9, levels[number]),
                                      (rise + ANSWER, levels[number]), (rise + ANSWER + 1e-9, 0.0)]
            self.capacitors[ramp] += [(start, 0.0), (rise + ANSWER, slope * (rise + ANSWER - start)),
                                      (rise + ANSWER + 1e-9, 0.0)]
            reset = rise + ANSWER
            self.nets["compout"] += [(decision, SUPPLY), (rise + ANSWER + 0.5e-9, 0.0)]
            self.nets["event"] += [(rise, SUPPLY), (fall, 0.0)]
            self.nets["en"] += [(rise + ANSWER, 0.0), (fall + 300e-9, SUPPLY)]
            self.nets["rst1"] += [(rise + ANSWER, SUPPLY)]
            if number < event_check.FRAME_EVENTS - 1:
                self.nets["rst1"] += [(fall + ANSWER, 0.0)]
            else:
                self.nets["grf1"] += [(fall + ANSWER, SUPPLY)]
                self.nets["en"].pop()
        if valid_at is None:
            valid_at = first_fall_after(decisions[-1] + ONE_SHOT + WIDTH) + ANSWER
        self.nets["valid"].append((valid_at, SUPPLY))

    def drop(self, net, moment):
        """Removes the step of net nearest to moment, as a logic that missed it."""
        steps = self.nets[net]
        steps.remove(min(steps, key=lambda step: abs(step[0] - moment)))

    def waveforms(self):
        clock = []
        for edge in range(int((self.stop - CLEAR) / PERIOD) + 1):
            clock += [(CLEAR + edge * PERIOD + 0.5e-9, SUPPLY), (CLEAR + (edge + 0.5) * PERIOD + 0.5e-9, 0.0)]
        nets = dict(self.nets, clock=clock)
        points = {0.0, self.stop}
        for steps in nets.values():
            for moment, _ in steps:
                points.update((moment - EDGE / 2, moment + EDGE / 2))
        for corners in self.capacitors.values():
            points.update(moment for moment, _ in corners)
        time = numpy.array(sorted(point for point in points if 0.0 <= point <= self.stop))
        levels = {}
        for name, steps in nets.items():
            start = steps[0][1] if name == "en" else 0.0
            corners, level = [(0.0, start)], start
            for moment, target in sorted(steps):
                corners += [(moment - EDGE / 2, level), (moment + EDGE / 2, target)]
                level = target
            corners.append((self.stop, level))
            levels[name] = numpy.interp(time, *zip(*corners))
        for name, corners in self.capacitors.items():
            levels[name] = numpy.interp(time, *zip(*(corners + [(self.stop, corners[-1][1])])))
        return time, levels

    def check(self, bench=BENCH):
        time, levels = self.waveforms()
        return event_check.check(time, SUPPLY, CLEAR, decision=levels["compout"], event=levels["event"],
                                 enable=levels["en"], clock=levels["clock"], valid=levels["valid"],
                                 steering={"rst1": levels["rst1"], "grf1": levels["grf1"]},
                                 c1=levels["c1"], c2=levels["c2"], comparator_delay=bench)


def in_range():
    return [FIRST_DECISION + number * SPACING for number in range(event_check.FRAME_EVENTS)]


class Answered(unittest.TestCase):
    def test_in_range_frame_passes(self):
        frame = Frame(in_range()).check()
        self.assertEqual(len(frame.events), event_check.FRAME_EVENTS)
        self.assertFalse(frame.overflow)
        pulse, rise, fall = frame.worst()
        self.assertAlmostEqual(pulse, ONE_SHOT, delta=0.05e-9)
        self.assertAlmostEqual(rise, ANSWER, delta=0.05e-9)
        self.assertAlmostEqual(fall, ANSWER, delta=0.05e-9)

    def test_overflow_frame_passes(self):
        # the stop on the falling edge after the fifth counted edge, VALID after the next
        exit_fall = CLEAR + (event_check.EXIT_AFTER + 0.5) * PERIOD + 0.5e-9
        frame = Frame([], valid_at=exit_fall + ANSWER).check()
        self.assertTrue(frame.overflow)
        self.assertEqual(frame.events, ())

    def test_overflow_frame_with_its_late_decision_passes(self):
        # decided after the fifth counted edge, the pulse ending after the stop,
        # which holds the resets, so its fall moves nothing
        exit_fall = CLEAR + (event_check.EXIT_AFTER + 0.5) * PERIOD + 0.5e-9
        late = CLEAR + (event_check.OVERFLOW_EDGE + 0.45) * PERIOD
        case = Frame([late], valid_at=exit_fall + ANSWER)
        case.drop("rst1", late + ONE_SHOT + WIDTH + ANSWER)
        frame = case.check()
        self.assertTrue(frame.overflow)
        self.assertEqual(len(frame.events), 1)

    def test_overflow_frame_with_its_event_after_the_stop_passes(self):
        # the stop takes EN low and holds the resets, and a decision that was
        # under way still gives its pulse
        stop = CLEAR + (event_check.OVERFLOW_EDGE + 0.5) * PERIOD + 0.5e-9
        exit_fall = CLEAR + (event_check.EXIT_AFTER + 0.5) * PERIOD + 0.5e-9
        late = stop + 3e-9
        case = Frame([late], valid_at=exit_fall + ANSWER)
        case.drop("rst1", late + ONE_SHOT + WIDTH + ANSWER)
        case.nets["en"] = [(0.0, SUPPLY), (stop + ANSWER, 0.0)]
        frame = case.check()
        self.assertTrue(frame.overflow)
        self.assertFalse(frame.events[0].enabled)
        self.assertTrue(math.isnan(frame.events[0].rise_answer))


class Missed(unittest.TestCase):
    def assertMiss(self, case, kind, moment):
        with self.assertRaises(event_check.EventMissed) as caught:
            case.check()
        self.assertEqual(caught.exception.kind, kind)
        self.assertAlmostEqual(caught.exception.moment, moment, delta=0.2e-9)
        self.assertIn(kind, str(caught.exception))
        self.assertIn(f"{moment * 1e6:.4f} us", str(caught.exception))
        self.assertIsInstance(caught.exception, ValueError)

    def test_lost_rise(self):
        case = Frame(in_range())
        rise = in_range()[1] + ONE_SHOT
        case.drop("en", rise + ANSWER)
        self.assertMiss(case, "unanswered rise", rise)

    def test_lost_fall(self):
        case = Frame(in_range())
        fall = in_range()[1] + ONE_SHOT + WIDTH
        case.drop("rst1", fall + ANSWER)
        self.assertMiss(case, "unanswered fall", fall)

    def test_last_fall_lost(self):
        case = Frame(in_range())
        fall = in_range()[-1] + ONE_SHOT + WIDTH
        case.drop("grf1", fall + ANSWER)
        self.assertMiss(case, "unanswered fall", fall)

    def test_decision_without_a_pulse(self):
        case = Frame(in_range())
        rise = in_range()[1] + ONE_SHOT
        case.drop("event", rise)
        case.drop("event", rise + WIDTH)
        self.assertMiss(case, "decision without a pulse", in_range()[1])

    def test_pulse_without_a_decision(self):
        case = Frame(in_range())
        case.drop("compout", in_range()[3])
        self.assertMiss(case, "pulse without a decision", in_range()[3] + ONE_SHOT)

    def test_late_answer(self):
        case = Frame(in_range())
        rise = in_range()[2] + ONE_SHOT
        case.drop("en", rise + ANSWER)
        case.nets["en"].append((rise + event_check.RISE_ANSWER + 1e-9, 0.0))
        self.assertMiss(case, "unanswered rise", rise)

    def test_short_frame(self):
        # an event lost by the logic ends the frame at the third counted edge
        decisions = in_range()[:10]
        valid_at = first_fall_after(decisions[-1]) + 2 * PERIOD + ANSWER
        self.assertMiss(Frame(decisions, valid_at=valid_at), "short frame", valid_at)

    def test_exit_by_edge_36(self):
        valid_at = CLEAR + 36.5 * PERIOD + 0.5e-9 + ANSWER
        self.assertMiss(Frame(in_range(), valid_at=valid_at), "exit not by the last digit", valid_at)

    def test_no_valid(self):
        case = Frame(in_range(), valid_at=45e-6)
        self.assertMiss(case, "no exit", case.stop)

    def test_lost_sref_fall_reads_as_overflow(self):
        # The logic holds EVENT high, so the SREF counts run to the overflow
        # stop: VALID and the code are those of an overflow frame.
        exit_fall = CLEAR + (event_check.EXIT_AFTER + 0.5) * PERIOD + 0.5e-9
        case = Frame(in_range()[:1], valid_at=exit_fall + ANSWER)
        fall = in_range()[0] + ONE_SHOT + WIDTH
        case.drop("rst1", fall + ANSWER)
        self.assertMiss(case, "unanswered fall", fall)

    def test_enable_stuck_low(self):
        case = Frame(in_range())
        case.nets["en"] = [(0.0, 0.0)]
        self.assertMiss(case, "rise with EN low", in_range()[0] + ONE_SHOT)
        with self.assertRaisesRegex(event_check.EventMissed, r"\(16 more\)") as caught:
            case.check()
        self.assertEqual([one.enabled for one in caught.exception.frame.events], [False] * event_check.FRAME_EVENTS)

    def test_enable_dropped_before_the_event(self):
        case = Frame(in_range())
        rise = in_range()[5] + ONE_SHOT
        case.drop("en", rise + ANSWER)
        case.nets["en"].append((rise - 20e-9, 0.0))
        self.assertMiss(case, "rise with EN low", rise)

    def test_enable_never_woken_after_the_third_event(self):
        case = Frame(in_range())
        woken = in_range()[2] + ONE_SHOT + WIDTH + 300e-9
        case.nets["en"] = [step for step in case.nets["en"] if step[0] < woken - 1e-9]
        self.assertMiss(case, "rise with EN low", in_range()[3] + ONE_SHOT)
        with self.assertRaisesRegex(event_check.EventMissed, r"\(13 more\)") as caught:
            case.check()
        self.assertEqual([one.enabled for one in caught.exception.frame.events], [True] * 3 + [False] * 14)

    def test_enable_falling_around_the_rise(self):
        # EN crossing just before the EVENT rise is a miss, just after it an answer
        for lead, kind in ((0.3e-9, "rise with EN low"), (-0.3e-9, None)):
            case = Frame(in_range())
            rise = in_range()[7] + ONE_SHOT
            case.drop("en", rise + ANSWER)
            case.nets["en"].append((rise - lead, 0.0))
            if kind:
                self.assertMiss(case, kind, rise)
            else:
                answer = next(one for one in case.check().events if abs(one.rise - rise) < 1e-9).rise_answer
                self.assertAlmostEqual(answer, 0.3e-9, delta=0.01e-9)

    def test_enable_low_before_the_overflow_stop(self):
        exit_fall = CLEAR + (event_check.EXIT_AFTER + 0.5) * PERIOD + 0.5e-9
        late = CLEAR + (event_check.OVERFLOW_EDGE + 0.45) * PERIOD
        case = Frame([late], valid_at=exit_fall + ANSWER)
        case.drop("rst1", late + ONE_SHOT + WIDTH + ANSWER)
        case.nets["en"] = [(0.0, 0.0)]
        self.assertMiss(case, "rise with EN low", late + ONE_SHOT)

    def test_extra_decision_in_an_overflow_frame(self):
        exit_fall = CLEAR + (event_check.EXIT_AFTER + 0.5) * PERIOD + 0.5e-9
        decisions = [CLEAR + 7.2 * PERIOD, CLEAR + 7.4 * PERIOD]
        self.assertMiss(Frame(decisions, valid_at=exit_fall + ANSWER), "extra decision", decisions[1])

    def test_earliest_miss_named(self):
        case = Frame(in_range())
        late, early = in_range()[5] + ONE_SHOT, in_range()[2] + ONE_SHOT
        case.drop("en", late + ANSWER)
        case.drop("en", early + ANSWER)
        with self.assertRaises(event_check.EventMissed) as caught:
            case.check()
        self.assertAlmostEqual(caught.exception.moment, early, delta=0.2e-9)
        self.assertEqual(len(caught.exception.frame.events), event_check.FRAME_EVENTS)


class DecisionDelay(unittest.TestCase):
    def assertEarly(self, case, moment, seen):
        with self.assertRaises(event_check.EventMissed) as caught:
            case.check()
        self.assertEqual(caught.exception.kind, "early decision")
        self.assertAlmostEqual(caught.exception.moment, moment, delta=0.01e-9)
        self.assertIn(seen, str(caught.exception))

    def test_delays_and_directions(self):
        frame = Frame(in_range()).check()
        self.assertEqual([one.direction for one in frame.events], [0, 0, 1, 1] * 4 + [0])
        for one in frame.events:
            self.assertAlmostEqual(one.delay, DELAY, delta=0.01e-9)
        numpy.testing.assert_allclose(frame.shortest_delays(), (DELAY, DELAY), atol=0.01e-9)

    def test_shortest_of_each_direction(self):
        # unequal delays in both orders, one phase of each direction shorter
        for low, high in ((46e-9, 47e-9), (47e-9, 46e-9)):
            delays = [high if event_check.direction(number) else low for number in range(event_check.FRAME_EVENTS)]
            delays[8] -= 1e-9
            delays[10] -= 2e-9
            frame = Frame(in_range(), delays=delays).check()
            numpy.testing.assert_allclose(frame.shortest_delays(), (low - 1e-9, high - 2e-9), atol=0.01e-9)

    def test_early_phase(self):
        delays = [DELAY] * event_check.FRAME_EVENTS
        delays[6] = 25e-9
        self.assertEarly(Frame(in_range(), delays=delays), in_range()[6], "25.00 ns after C1 crossed C2")

    def test_at_the_bound(self):
        delays = [DELAY] * event_check.FRAME_EVENTS
        delays[3] = BENCH - event_check.EARLY_DECISION + 0.05e-9
        Frame(in_range(), delays=delays).check()
        delays[3] = BENCH - event_check.EARLY_DECISION - 0.05e-9
        self.assertEarly(Frame(in_range(), delays=delays), in_range()[3], "43.95 ns after C1 crossed C2")

    def test_bench_delay_sets_the_bound(self):
        frame = Frame(in_range())
        frame.check(bench=DELAY + 4.9e-9)
        with self.assertRaises(event_check.EventMissed) as caught:
            frame.check(bench=DELAY + 5.1e-9)
        self.assertEqual(caught.exception.kind, "early decision")
        self.assertAlmostEqual(caught.exception.moment, in_range()[0], delta=0.01e-9)
        self.assertIn("bench's 53.90 ns less 5 ns (16 more)", str(caught.exception))

    def test_early_against_its_direction(self):
        # within the bench's bound, but 6 ns before the other decisions of DIR high
        delays = [DELAY] * event_check.FRAME_EVENTS
        delays[10] = DELAY - 6e-9
        with self.assertRaises(event_check.EventMissed) as caught:
            Frame(in_range(), delays=delays).check(bench=40e-9)
        self.assertEqual(caught.exception.kind, "early decision")
        self.assertAlmostEqual(caught.exception.moment, in_range()[10], delta=0.01e-9)
        self.assertIn("42.80 ns after C1 crossed C2, against the longest of its direction, 48.80 ns less 5 ns",
                      str(caught.exception))
        delays[10] = DELAY - 4.9e-9
        Frame(in_range(), delays=delays).check(bench=40e-9)

    def test_mismatch_sample_offset(self):
        # a sample's offset shortens one direction and lengthens the other, as
        # mismatch sample 5 did at tt_1v20_27c (50.3 and 40.7 ns)
        delays = [40.7e-9 if event_check.direction(number) else 50.3e-9 for number in range(event_check.FRAME_EVENTS)]
        frame = Frame(in_range(), delays=delays)
        numpy.testing.assert_allclose(frame.check(bench=None).longest_delays(), (50.3e-9, 40.7e-9), atol=0.01e-9)
        self.assertEarly(frame, in_range()[2], "40.70 ns after C1 crossed C2, against the comparator bench's 49.00 ns")
        delays[7] = 34e-9
        with self.assertRaisesRegex(event_check.EventMissed, "34.00 ns after C1 crossed C2, against the longest"):
            Frame(in_range(), delays=delays).check(bench=None)

    def test_most_of_a_direction_early(self):
        # DIR high took five of its eight decisions 24 ns early, as mismatch
        # sample 4 did at ff_1v32_70c at a 20 ns step; the long ones first or last
        high = [number for number in range(event_check.FRAME_EVENTS) if event_check.direction(number)]
        for late in (high[:3], high[-3:]):
            delays = [67.2e-9] * event_check.FRAME_EVENTS
            for number in high:
                delays[number] = 59.0e-9 if number in late else 35.0e-9
            first = min(number for number in high if number not in late)
            with self.assertRaises(event_check.EventMissed) as caught:
                Frame(in_range(), delays=delays).check(bench=None)
            self.assertAlmostEqual(caught.exception.moment, in_range()[first], delta=0.01e-9)
            self.assertIn("against the longest of its direction, 59.00 ns less 5 ns (4 more)", str(caught.exception))

    def test_decision_before_its_crossing(self):
        delays = [DELAY] * event_check.FRAME_EVENTS
        delays[4] = -10e-9
        self.assertEarly(Frame(in_range(), delays=delays), in_range()[4], "COMPOUT rose before C2 crossed C1")

    def test_no_crossing(self):
        # both capacitors left at zero through VT(1)
        levels = [HELD] * event_check.FRAME_EVENTS
        levels[3] = 0.0
        self.assertEarly(Frame(in_range(), levels=levels), in_range()[3], "with C1 above C2 since the phase began")

    def test_swapped_inputs(self):
        case = Frame(in_range())
        case.capacitors["c1"], case.capacitors["c2"] = case.capacitors["c2"], case.capacitors["c1"]
        with self.assertRaisesRegex(event_check.EventMissed, "early decision") as caught:
            case.check()
        self.assertAlmostEqual(caught.exception.moment, in_range()[0], delta=0.01e-9)

    def test_no_bound(self):
        for bench in (0.0, event_check.EARLY_DECISION, math.nan):
            with self.assertRaises(ValueError):
                Frame(in_range()).check(bench=bench)

    def test_decision_before_its_crossing_on_a_sample(self):
        delays = [DELAY] * event_check.FRAME_EVENTS
        delays[0] = -10e-9
        with self.assertRaisesRegex(event_check.EventMissed, "early decision at 4.6200 us: COMPOUT rose before"):
            Frame(in_range(), delays=delays).check(bench=None)

    def test_garbled_capacitors(self):
        time, levels = Frame(in_range()).waveforms()
        nets = dict(decision=levels["compout"], event=levels["event"], enable=levels["en"], clock=levels["clock"],
                    valid=levels["valid"], steering={"rst1": levels["rst1"]}, comparator_delay=BENCH)
        broken = levels["c1"].copy()
        broken[len(broken) // 2] = math.nan
        for c1 in (broken, levels["c1"][:-1]):
            with self.assertRaises(ValueError):
                event_check.check(time, SUPPLY, CLEAR, c1=c1, c2=levels["c2"], **nets)


class BenchDelay(unittest.TestCase):
    def test_corner(self):
        for (process, vdd, temp), delay in event_check.BENCH_DELAYS.items():
            self.assertEqual(event_check.bench_delay(process, vdd, temp), delay)
            self.assertTrue(40e-9 < delay < 60e-9)

    def test_other_conditions_take_the_shortest(self):
        # the trim converts at 1.2 V and 27 C at every process corner
        for table in ({("tt", 1.2, 27): 49e-9, ("ff", 1.32, 70): 47e-9},
                      {("tt", 1.2, 27): 47e-9, ("ff", 1.32, 70): 49e-9}):
            with mock.patch.dict(event_check.BENCH_DELAYS, table, clear=True):
                self.assertEqual(event_check.bench_delay("ff", 1.2, 27), 47e-9)
                self.assertEqual(event_check.bench_delay("ss", 1.32, 70), 47e-9)
                self.assertEqual(event_check.bench_delay("ff", 1.32, 70), table[("ff", 1.32, 70)])

    def test_header_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            header = pathlib.Path(folder) / "header.spice"
            header.write_text("* ss_1v08_0c\n.lib /kit/cornerMOSlv.lib mos_ss_mismatch\n"
                              ".lib /kit/cornerMOShv.lib mos_ss_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n")
            self.assertEqual(event_check.header_corner(header), ("ss", True))
            header.write_text(".lib /kit/cornerMOSlv.lib mos_ff\n.lib /kit/cornerMOShv.lib mos_ff\n")
            self.assertEqual(event_check.header_corner(header), ("ff", False))
            for garbled in (".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOSlv.lib mos_ff\n",
                            ".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n",
                            ".lib /kit/cornerMOShv.lib mos_tt\n", ".lib /kit/cornerMOSlv.lib mos_fs\n"):
                header.write_text(garbled)
                with self.assertRaises(ValueError):
                    event_check.header_corner(header)
            with self.assertRaises(FileNotFoundError):
                event_check.header_corner(pathlib.Path(folder) / "missing.spice")


class Stalled(unittest.TestCase):
    """Waveforms of a run that stalled, cut after the third decision."""

    def cut(self, case, stop):
        time, levels = case.waveforms()
        kept = time <= stop
        return event_check.check(time[kept], SUPPLY, CLEAR, decision=levels["compout"][kept],
                                 event=levels["event"][kept], enable=levels["en"][kept],
                                 clock=levels["clock"][kept], valid=levels["valid"][kept],
                                 steering={"rst1": levels["rst1"][kept]}, c1=levels["c1"][kept],
                                 c2=levels["c2"][kept], comparator_delay=BENCH, partial=True)

    def test_answered_up_to_the_stall(self):
        frame = self.cut(Frame(in_range()), in_range()[2] + ONE_SHOT + 1e-9)
        self.assertEqual(len(frame.events), 3)

    def test_lost_before_the_stall(self):
        case = Frame(in_range())
        case.drop("rst1", in_range()[1] + ONE_SHOT + WIDTH + ANSWER)
        with self.assertRaisesRegex(event_check.EventMissed, "unanswered fall"):
            self.cut(case, in_range()[2] + 10e-9)

    def test_early_before_the_stall(self):
        delays = [DELAY] * event_check.FRAME_EVENTS
        delays[2] = 25e-9
        with self.assertRaisesRegex(event_check.EventMissed, "early decision"):
            self.cut(Frame(in_range(), delays=delays), in_range()[2] + 1e-9)


class ConverterHook(unittest.TestCase):
    def setUp(self):
        import converter
        self.converter = converter
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.stub = types.SimpleNamespace(clear_edge=CLEAR, ANSWERING=converter.Converter.ANSWERING,
                                          CHECKED=converter.Converter.CHECKED, progress=None, label="",
                                          lock=threading.Lock(), header=self.header("tt"), temp=27,
                                          extracted=True)

    def header(self, process, sample=False):
        path = pathlib.Path(self.folder.name) / f"{process}{'_sample' if sample else ''}.spice"
        end = "_mismatch" if sample else ""
        path.write_text(f".lib /kit/models/cornerMOSlv.lib mos_{process}{end}\n"
                        f".lib /kit/models/cornerMOShv.lib mos_{process}{end}\n")
        return path

    def vectors(self, case):
        time, levels = case.waveforms()
        roles = {"decision": "compout", "enable": "en", "clock": "clock"}
        named = {"time": time, "xdut.eventpulse": levels["event"], "valid": levels["valid"],
                 "xdut.c1": levels["c1"], "xdut.c2": levels["c2"]}
        named.update({net: levels[roles[role]] for role, net in self.converter.Converter.CHECKED.items()})
        named.update({net: levels.get(net.split(".")[-1], numpy.zeros_like(time))
                      for net in self.converter.Converter.ANSWERING})
        return named

    def test_saved(self):
        saved = self.converter.Converter.SAVED
        for net in [*self.converter.Converter.CHECKED.values(), *self.converter.Converter.ANSWERING,
                    "xdut.eventpulse", "valid", "xdut.c1", "xdut.c2"]:
            self.assertIn(net, saved)

    def test_answered(self):
        events = self.converter.Converter.checked(self.stub, self.vectors(Frame(in_range())), "run07", SUPPLY)
        self.assertEqual(len(events.events), event_check.FRAME_EVENTS)

    def test_miss_names_the_run(self):
        case = Frame(in_range())
        case.drop("en", in_range()[4] + ONE_SHOT + ANSWER)
        with self.assertRaisesRegex(event_check.EventMissed, "unanswered rise at .* in run07"):
            self.converter.Converter.checked(self.stub, self.vectors(case), "run07", SUPPLY)

    def test_bound_of_the_run_corner(self):
        # 4 ns short of the typical delay passes there, and fails at the slow corner
        typical = event_check.BENCH_DELAYS[("tt", 1.2, 27)]
        slow = event_check.BENCH_DELAYS[("ss", 1.08, 0)]
        self.assertGreater(slow - typical, 1.5e-9)
        delays = [DELAY] * event_check.FRAME_EVENTS
        delays[5] = typical - 4e-9
        vectors = self.vectors(Frame(in_range(), delays=delays))
        self.converter.Converter.checked(self.stub, vectors, "run07", SUPPLY)
        self.stub.header, self.stub.temp = self.header("ss"), 0
        with self.assertRaisesRegex(event_check.EventMissed, "early decision at .* in run07"):
            self.converter.Converter.checked(self.stub, vectors, "run07", 1.08)

    def test_sample_judged_by_its_own_delays(self):
        delays = [40.7e-9 if event_check.direction(number) else 50.3e-9 for number in range(event_check.FRAME_EVENTS)]
        vectors = self.vectors(Frame(in_range(), delays=delays))
        with self.assertRaisesRegex(event_check.EventMissed, "early decision .* bench's"):
            self.converter.Converter.checked(self.stub, vectors, "run07", SUPPLY)
        self.stub.header = self.header("tt", sample=True)
        self.converter.Converter.checked(self.stub, vectors, "run07", SUPPLY)

    def test_schematic_core_judged_by_its_own_delays(self):
        delays = [36.5e-9] * event_check.FRAME_EVENTS
        vectors = self.vectors(Frame(in_range(), delays=delays))
        with self.assertRaisesRegex(event_check.EventMissed, "early decision .* bench's"):
            self.converter.Converter.checked(self.stub, vectors, "run07", SUPPLY)
        self.stub.extracted = False
        self.converter.Converter.checked(self.stub, vectors, "run07", SUPPLY)

    def test_header_without_a_corner(self):
        self.stub.header = pathlib.Path(self.folder.name) / "bare.spice"
        self.stub.header.write_text(".option seed=1\n")
        with self.assertRaises(ValueError):
            self.converter.Converter.checked(self.stub, self.vectors(Frame(in_range())), "run07", SUPPLY)


class Edges(unittest.TestCase):
    def test_crossings(self):
        time = numpy.linspace(0.0, 4.0, 401)
        square = (numpy.floor(time) % 2 == 1).astype(float)
        rising, falling = event_check.crossings(time, square, 0.5)
        numpy.testing.assert_allclose(rising, [0.995, 2.995])
        numpy.testing.assert_allclose(falling, [1.995, 3.995])

    def test_garbled(self):
        with self.assertRaises(ValueError):
            event_check.crossings([0, 1, 2], [0, math.nan, 1], 0.5)
        with self.assertRaises(ValueError):
            event_check.check([0.0, 1.0], SUPPLY, CLEAR, [0, 0], [0, 0], [0, 0], [0, 0], [0, 0], {}, [0, 0], [0, 0],
                              BENCH)


if __name__ == "__main__":
    unittest.main()
