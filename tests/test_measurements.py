# ------------------------------------------------------------------------------
# test_measurements.py  known answers for the bench measurements
# ------------------------------------------------------------------------------
import math
import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import converter
import sim
import trim


def waveforms(code, valid_at, supply=1.2, stop=40e-6, step=1e-9):
    """VALID and DOUT as dac bridges would drive them: DOUT settles with VALID."""
    time = numpy.arange(0.0, stop, step)
    rise = numpy.clip((time - valid_at) / 0.2e-9, 0.0, 1.0)
    valid = supply * rise
    bits = [supply * rise * ((code >> weight) & 1) for weight in range(converter.BITS)]
    return time, valid, bits


class Crossing(unittest.TestCase):
    def test_ramp(self):
        time = numpy.linspace(0.0, 1.0, 11)
        self.assertAlmostEqual(converter.crossing(time, time, 0.25), 0.25, places=12)
        self.assertAlmostEqual(converter.crossing(time, 2 * time, 0.25), 0.125, places=12)

    def test_falling_edge_is_not_a_rise(self):
        time = numpy.linspace(0.0, 1.0, 11)
        self.assertIsNone(converter.crossing(time, 1 - time, 0.5))

    def test_after(self):
        time = numpy.linspace(0.0, 4.0, 401)
        square = (numpy.floor(time) % 2 == 1).astype(float)
        self.assertAlmostEqual(converter.crossing(time, square, 0.5), 0.995, places=9)
        self.assertAlmostEqual(converter.crossing(time, square, 0.5, after=1.5), 2.995, places=9)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            converter.crossing([0, 1, 2], [0, 1], 0.5)
        with self.assertRaises(ValueError):
            converter.crossing([0, 1, 2], [0, math.nan, 1], 0.5)
        with self.assertRaises(ValueError):
            converter.crossing([0, 2, 1], [0, 1, 2], 0.5)


class Code(unittest.TestCase):
    def test_known_code(self):
        time, valid, bits = waveforms(0b1010011001, 23.503e-6)
        code, moment = converter.read_code(time, valid, bits, 1.2)
        self.assertEqual(code, 665)
        # sampled each 1 ns, so the 0.2 ns edge is seen as a 1 ns ramp
        self.assertAlmostEqual(moment, 23.5035e-6, delta=1e-12)

    def test_bit_order(self):
        time, valid, bits = waveforms(1, 10.5e-6)
        self.assertEqual(converter.read_code(time, valid, bits, 1.2)[0], 1)
        self.assertEqual(converter.read_code(time, valid, bits[::-1], 1.2)[0], 512)

    def test_no_valid(self):
        time, valid, bits = waveforms(5, 50e-6)
        with self.assertRaises(ValueError):
            converter.read_code(time, valid, bits, 1.2)

    def test_bit_between_levels(self):
        time, valid, bits = waveforms(5, 10.5e-6)
        bits[3] = 0.5 * valid
        with self.assertRaises(ValueError):
            converter.read_code(time, valid, bits, 1.2)

    def test_missing_bit(self):
        time, valid, bits = waveforms(5, 10.5e-6)
        with self.assertRaises(ValueError):
            converter.read_code(time, valid, bits[:9], 1.2)

    def test_cycles(self):
        self.assertEqual(converter.cycles_to_valid(0.5e-6 + 23.5e-6 + 3e-9), 24)
        self.assertEqual(converter.cycles_to_valid(0.5e-6 + 31.5e-6 + 40e-9), 32)
        self.assertEqual(converter.cycles_to_valid(0.5e-6 + 2 * 31.5e-6 + 40e-9, period=2e-6), 32)
        with self.assertRaises(ValueError):
            converter.cycles_to_valid(0.4e-6)
        with self.assertRaises(ValueError):
            converter.cycles_to_valid(None)

    def test_ideal(self):
        self.assertAlmostEqual(converter.ideal_code(250e-9), 512.0)
        self.assertAlmostEqual(converter.ideal_code(480e-9), 983.04)
        with self.assertRaises(ValueError):
            converter.ideal_code(250e-9, 0.0)


class Edges(unittest.TestCase):
    def test_square(self):
        time = numpy.linspace(0.0, 4.0, 4001)
        square = (numpy.floor(time) % 2 == 1).astype(float)
        rising, falling = converter.edges(time, square, 0.5)
        self.assertEqual(len(rising), 2)
        self.assertEqual(len(falling), 2)
        self.assertAlmostEqual(rising[0], 0.9995, places=9)
        self.assertAlmostEqual(falling[0], 1.9995, places=9)
        rising, falling = converter.edges(time, 1 - square, 0.5)
        self.assertAlmostEqual(falling[0], 0.9995, places=9)

    def test_average(self):
        time = numpy.linspace(0.0, 2.0, 201)
        self.assertAlmostEqual(converter.average(time, numpy.full_like(time, 3.0), 0.5, 1.5), 3.0)
        self.assertAlmostEqual(converter.average(time, time, 0.0, 2.0), 1.0)
        self.assertAlmostEqual(converter.average(time, 2 * time, 1.0, 2.0), 3.0)
        with self.assertRaises(ValueError):
            converter.average(time, time, 1.0, 3.0)
        with self.assertRaises(ValueError):
            converter.edges(time, time[:-1], 0.5)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(converter.worst([1.0, -3.0, 2.0]), (-3.0, 1))
        self.assertEqual(converter.worst([2.0, 1.0, -3.0]), (-3.0, 2))
        self.assertEqual(converter.worst([-3.0, 2.5]), (-3.0, 0))
        self.assertEqual(converter.worst([2.5, -3.0]), (-3.0, 1))

    def test_garbled(self):
        with self.assertRaises(ValueError):
            converter.worst([])
        with self.assertRaises(ValueError):
            converter.worst([1.0, math.nan])


class Interpolation(unittest.TestCase):
    @staticmethod
    def code(trim_code, gain, step=1 / 180):
        # the reference is linear in the trim code and the code goes as 1/Iref
        return 768 * gain / (1 + (trim_code - 16) * step)

    def test_known_answer(self):
        for gain, expected in ((1.0, 16.0), (1.03, 16 + 0.03 * 180), (0.97, 16 - 0.03 * 180)):
            found = trim.interpolate(self.code(8, gain), self.code(24, gain), 768)
            self.assertAlmostEqual(found, expected, places=9)

    def test_measured_slope(self):
        # a mirror whose step is 1.5 times the design step trims from its own slope
        low, high = self.code(8, 1.03, 1.5 / 180), self.code(24, 1.03, 1.5 / 180)
        self.assertAlmostEqual(trim.interpolate(low, high, 768), 16 + 0.03 * 120, places=9)
        # at the target, d(code)/d(trim) = target * step / gain
        self.assertAlmostEqual(trim.code_step(low, high, 768), 768 * 1.5 / 180 / 1.03, places=9)

    def test_swapped_codes(self):
        with self.assertRaises(ValueError):
            trim.interpolate(self.code(24, 1.0), self.code(8, 1.0), 768)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            trim.interpolate(0, 700, 768)
        with self.assertRaises(ValueError):
            trim.interpolate(math.nan, 700, 768)
        with self.assertRaises(ValueError):
            trim.interpolate(800, 700, -1)

    def test_quarter_step(self):
        step = 768 / 180
        self.assertTrue(trim.within_quarter(769, 768, step))
        self.assertTrue(trim.within_quarter(767, 768, -step))
        self.assertFalse(trim.within_quarter(766.9, 768, step))
        self.assertFalse(trim.within_quarter(769.1, 768, step))


class FakeConverter:
    """Codes of a converter whose gain is off by a known factor, with the trim acting
    as 1/180 a step on the reference."""

    def __init__(self, gain):
        self.gain = gain
        self.asked = []

    def conditions(self, vdd, temp):
        self.state = (vdd, temp)

    def convert(self, current, trim_code):
        self.asked.append(trim_code)
        code = round(converter.ideal_code(current) * self.gain / (1 + (trim_code - 16) / 180))
        return converter.Conversion(current, trim_code, min(code, 1023), 20, *self.state)

    jobs = 2

    def convert_all(self, requests):
        return [self.convert(current, trim_code) for current, trim_code in requests]

    def plan(self, current, trim_code, whole_frame=False):
        return current, trim_code

    def run_planned(self, plan):
        return self.convert(*plan)


class SegmentedConverter(FakeConverter):
    """A trim mirror whose 16 unit bit is 1.6 % of Iref too large, so that codes
    from 16 up read low and the interpolation lands one side of the target."""

    def convert(self, current, trim_code):
        self.asked.append(trim_code)
        step = 1 + (trim_code - 16) / 180 + (0.016 if trim_code >= 16 else 0)
        code = round(converter.ideal_code(current) * self.gain / step)
        return converter.Conversion(current, trim_code, min(code, 1023), 20, *self.state)


class ProductionTrim(unittest.TestCase):
    def test_walks_until_bracketed(self):
        target = converter.ideal_code(trim.TRIM_CURRENT)
        walked = 0
        for step in range(-40, 41):
            fake = SegmentedConverter(1 + step / 1000)
            result = trim.production_trim(fake)
            codes = result.codes
            nearest = min(max(round(result.estimate), 0), 31)
            tried = [code for code in codes if abs(code - nearest) <= 1 + trim.WALK]
            self.assertEqual(fake.asked[:2], [trim.LOW, trim.HIGH])
            self.assertEqual(len(fake.asked), len(set(fake.asked)))
            self.assertEqual(result.code, min(tried, key=lambda code: (abs(codes[code] - target), code != nearest)))
            values = [codes[code] for code in tried]
            step_codes = trim.code_step(codes[trim.LOW], codes[trim.HIGH], target)
            near = result.code == nearest and trim.within_quarter(codes[nearest], target, step_codes)
            self.assertTrue(near or min(values) <= target <= max(values), (step, codes))
            walked += len(fake.asked) > 3
        self.assertGreater(walked, 0)

    def test_known_gains(self):
        for gain, expected in ((1.0, 16), (1.05, 25), (0.95, 7), (1.2, 31), (0.8, 0)):
            fake = FakeConverter(gain)
            result = trim.production_trim(fake)
            self.assertLessEqual(abs(result.code - expected), 1, (gain, result))
            self.assertEqual(fake.asked[:2], [trim.LOW, trim.HIGH])
            self.assertLessEqual(len(fake.asked), 4)
            self.assertEqual(result.clamped, gain in (1.2, 0.8))
            self.assertEqual(fake.state, (1.2, 27.0))
            self.assertEqual(result.conversion.code, result.codes[result.code])
            self.assertEqual(result.conversion.current, trim.TRIM_CURRENT)

    def test_two_codes_and_the_check_when_near(self):
        fake = FakeConverter(1.0)
        result = trim.production_trim(fake)
        self.assertEqual((result.code, fake.asked), (16, [8, 24, 16]))

    def test_check_round_converts_ahead(self):
        fake, beside = FakeConverter(1.0), FakeConverter(1.0)
        beside.conditions(1.08, 0.0)
        extra = trim.ahead(lambda code: [(beside, 250e-9, code), (beside, 10e-9, code)], 2)
        result, early = trim.production_trim(fake, extra)
        self.assertEqual([(one.current, one.trim, one.vdd) for one in early], [(250e-9, 16, 1.08)])
        self.assertEqual(fake.asked, [8, 24, 16])

    def test_guess_joins_the_first_round(self):
        fake, beside = FakeConverter(1.0), FakeConverter(1.0)
        beside.conditions(1.08, 0.0)
        extra = trim.ahead(lambda code: [(beside, 250e-9, code)], 4)
        result, early = trim.production_trim(fake, extra, guess=16)
        self.assertEqual((result.code, fake.asked), (16, [8, 24, 16]))
        self.assertEqual([(one.current, one.trim) for one in early], [(250e-9, 16)])

    def test_wrong_guess_costs_one_round(self):
        fake = FakeConverter(1.05)
        result = trim.production_trim(fake, guess=16)
        self.assertEqual(fake.asked[:3], [8, 24, 16])
        self.assertLessEqual(abs(result.code - 25), 1)
        self.assertEqual(len(fake.asked), len(set(fake.asked)))

    def test_no_spare_job_no_conversion_ahead(self):
        fake, beside = FakeConverter(1.0), FakeConverter(1.0)
        beside.conditions(1.08, 0.0)
        result, early = trim.production_trim(fake, trim.ahead(lambda code: [(beside, 250e-9, code)], 1))
        self.assertEqual((early, beside.asked), ([], []))


class CurrentArgument(unittest.TestCase):
    def test_values(self):
        self.assertAlmostEqual(sim.parse_current("250n"), 250e-9)
        self.assertAlmostEqual(sim.parse_current("2.5e-7"), 250e-9)
        self.assertAlmostEqual(sim.parse_current("0.6u"), 600e-9)

    def test_wrong(self):
        for text in ("abc", "-5n", "3u", "250x", ""):
            with self.assertRaises(ValueError):
                sim.parse_current(text)

    def test_out_of_range_in_either_direction(self):
        for text in ("-1n", "5u"):
            with self.assertRaisesRegex(ValueError, "outside 0 to 2u"):
                sim.parse_current(text)


if __name__ == "__main__":
    unittest.main()


class TrimRangeJudge(unittest.TestCase):
    def setUp(self):
        import trim_range
        self.judge = trim_range.judge

    def test_good_cases(self):
        self.assertEqual(self.judge(1.08, trim.Trim(2, False, 1.6, {8: 729, 24: 799, 2: 769, 1: 774})), [])
        self.assertEqual(self.judge(0.92, trim.Trim(31, True, 33.7, {8: 839, 24: 794, 31: 779, 30: 784})), [])

    def test_misses(self):
        self.assertEqual(len(self.judge(1.0, trim.Trim(2, True, 1.6, {2: 769}))), 1)
        self.assertEqual(len(self.judge(1.0, trim.Trim(31, False, 33.0, {31: 768}))), 1)
        self.assertEqual(len(self.judge(1.0, trim.Trim(2, False, 1.6, {2: 771, 1: 769}))), 1)
        self.assertEqual(len(self.judge(1.0, trim.Trim(9, False, 1.6, {2: 779, 9: 768}))), 1)
        self.assertEqual(len(self.judge(1.0, trim.Trim(3, False, 1.6, {3: 768}))), 1)
        self.assertEqual(len(self.judge(1.0, trim.Trim(2, False, 1.6, {2: 774}))), 1)
        self.assertEqual(len(self.judge(1.0, trim.Trim(2, False, 1.6, {2: 762}))), 1)
