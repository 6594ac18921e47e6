import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import adc  # noqa: E402
import history  # noqa: E402

PERIOD = history.PERIOD
CYCLES = history.CYCLES

# Tentative codes of the ten trials for an input just above the transition into each code
TRIALS = {
    511: [512, 256, 384, 448, 480, 496, 504, 508, 510, 511],
    513: [512, 768, 640, 576, 544, 528, 520, 516, 514, 513],
    2: [512, 256, 128, 64, 32, 16, 8, 4, 2, 3],
    1022: [512, 768, 896, 960, 992, 1008, 1016, 1020, 1022, 1023],
}

# The SAR keeps the deciding trial of such an input and turns down every trial after it, since
# each lies at least 1 LSB above the input. The conversion then ends on the code itself.
TRIALS_512 = [512, 768, 640, 576, 544, 528, 520, 516, 514, 513]


def corner(vrefl=0.2, vrefh=1.224):
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREFL": str(vrefl),
               "SIGNOFF_VREFH": str(vrefh), "SIGNOFF_HEADER": "header.spice",
               "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "."}
    return adc.Corner(environ)


def pwl_pairs(text):
    numbers = [float(word) for word in text.split()]
    return list(zip(numbers[0::2], numbers[1::2]))


class Trials(unittest.TestCase):
    def test_deciding_bit(self):
        for code, bit in ((1, 0), (2, 1), (511, 0), (512, 9), (513, 0), (768, 8), (1022, 1), (1023, 0)):
            self.assertEqual(history.deciding_bit(code), bit, msg=code)

    def test_no_transition_outside_the_codes(self):
        for code in (0, 1024, -1, -512):
            with self.assertRaises(history.BenchError, msg=code):
                history.deciding_bit(code)
            with self.assertRaises(history.BenchError, msg=code):
                history.trials(code)

    def test_trials_written_out(self):
        for code, expected in TRIALS.items():
            self.assertEqual(history.trials(code), expected, msg=code)

    def test_trials_after_the_carry(self):
        self.assertEqual(history.trials(512), TRIALS_512)

    def test_trials_up_to_the_deciding_one_follow_the_code(self):
        for code in range(1, 1024):
            bit = history.deciding_bit(code)
            sequence = history.trials(code)
            self.assertEqual(len(sequence), 10)
            for position in range(9, bit - 1, -1):
                upper = code >> (position + 1) << (position + 1)
                self.assertEqual(sequence[9 - position], upper | 1 << position, msg=f"{code} bit {position}")
            self.assertEqual(sequence[9 - bit], code, msg=code)


class Histories(unittest.TestCase):
    LSB = 1e-3

    def scaled(self, codes):
        return [value * self.LSB for value in codes]

    def assertLevels(self, found, expected, msg=None):
        self.assertEqual(len(found), len(expected), msg=msg)
        for index, (value, wanted) in enumerate(zip(found, expected)):
            self.assertAlmostEqual(value, wanted, delta=1e-12, msg=f"{msg}, entry {index}")

    def test_real_follows_the_trials(self):
        for code, sequence in TRIALS.items():
            found = history.history(code, self.LSB, "real")
            self.assertLevels(found[:10], self.scaled([tentative - code for tentative in sequence]), msg=code)

    def test_carry_histories_are_mirror_images(self):
        below = history.history(511, self.LSB, "real")
        above = history.history(513, self.LSB, "real")
        self.assertLevels(below, self.scaled([1, -255, -127, -63, -31, -15, -7, -3, -1, 0, 0]))
        self.assertLevels(above, [-value for value in below])

    def test_flat_holds_the_trials_ahead_of_the_deciding_one(self):
        self.assertLevels(history.history(511, self.LSB, "flat"), [0.0] * 11)
        self.assertLevels(history.history(513, self.LSB, "flat"), [0.0] * 11)
        self.assertLevels(history.history(2, self.LSB, "flat")[:10], self.scaled([0] * 9 + [1]))
        real = history.history(1022, self.LSB, "real")
        flat = history.history(1022, self.LSB, "flat")
        self.assertLevels(flat[:8], [0.0] * 8)
        self.assertLevels(flat[8:], real[8:])

    def test_gain_steps_on_trials_one_and_two(self):
        step = history.GAIN_STEP
        high, low = history.gain_trials()
        self.assertEqual((high, low), (1, 2))
        for code in (2, 511, 513, 1022):
            found = history.history(code, self.LSB, "gain")
            self.assertLevels(found[:10], [0.0, step, -step] + [0.0] * 7, msg=code)

    def test_last_entry_on_the_final_code_at_the_carry(self):
        for code in (511, 513):
            for kind in history.KINDS:
                self.assertAlmostEqual(history.history(code, self.LSB, kind)[-1], 0.0, delta=1e-12)

    def test_last_entry_on_the_final_code_above_the_lowest_bit(self):
        # An input just above the transition into 2, 512 or 1022 converts to that code
        for code in (2, 512, 1022):
            for kind in history.KINDS:
                self.assertAlmostEqual(history.history(code, self.LSB, kind)[-1], 0.0, delta=1e-12,
                                       msg=f"{code} {kind}")

    def test_unknown_kind_fails(self):
        for kind in ("Real", "", "ramp"):
            with self.assertRaises(history.BenchError, msg=kind):
                history.history(511, self.LSB, kind)

    def test_code_outside_the_range_fails(self):
        for code in (0, 1024):
            with self.assertRaises(history.BenchError, msg=code):
                history.history(code, self.LSB, "real")


class Spread(unittest.TestCase):
    def test_single_history_counts_against_zero(self):
        self.assertAlmostEqual(history.spread([30e-6]), 30e-6, delta=1e-15)
        self.assertAlmostEqual(history.spread([-30e-6]), 30e-6, delta=1e-15)
        self.assertEqual(history.spread([0.0, 0.0]), 0.0)

    def test_unequal_values_in_both_orders(self):
        for values, worst in (([10e-6, -20e-6], 30e-6), ([10e-6, 25e-6], 25e-6), ([-5e-6, -40e-6, 7e-6], 47e-6)):
            self.assertAlmostEqual(history.spread(values), worst, delta=1e-15)
            self.assertAlmostEqual(history.spread(list(reversed(values))), worst, delta=1e-15)

    def test_not_a_number_fails(self):
        for values in ([math.nan], [10e-6, math.nan], [math.nan, -10e-6]):
            with self.assertRaises(history.BenchError, msg=str(values)):
                history.spread(values)


# A chain with inverting top plates and rising stage gains, and a known share at every node
GAINS = {"top": -0.98, "stage1": -6.0, "stage2": 30.0, "stage3": 700.0}
SHARES = {"top": 40e-6, "plates2": -15e-6, "plates3": 5e-6, "latch_plates": 2e-6}
MIDDLE = {"middle1": 3e-3, "middle2": -1e-3, "middle3": 0.5e-3}


def synthetic_measures():
    step = history.GAIN_STEP
    measures = {}
    for number, (name, gain) in enumerate(GAINS.items()):
        base = 0.1 * number
        measures[f"gain_high_{name}"] = base + gain * step
        measures[f"gain_low_{name}"] = base - gain * step
    input_referred = {}
    total = 0.0
    for name, share in zip(GAINS, SHARES.values()):
        total += share
        input_referred[name] = total
    for number, name in enumerate(history.HELD):
        flat = 0.6 - 0.01 * number
        moved = GAINS[name] * input_referred[name] if name in GAINS else MIDDLE[name]
        measures[f"flat_decide_{name}"] = flat
        measures[f"real_decide_{name}"] = flat + moved
    return measures


class Memory(unittest.TestCase):
    def test_known_answer(self):
        error, shares, moved, gains = history.memory(synthetic_measures())
        self.assertAlmostEqual(error, 32e-6, delta=1e-12)
        for name, value in GAINS.items():
            self.assertAlmostEqual(gains[name], value, delta=1e-9 * abs(value), msg=name)
        self.assertEqual(set(shares), set(SHARES))
        for name, value in SHARES.items():
            self.assertAlmostEqual(shares[name], value, delta=1e-12, msg=name)
        self.assertAlmostEqual(sum(shares.values()), error, delta=1e-12)
        for name, value in MIDDLE.items():
            self.assertAlmostEqual(moved[name], value, delta=1e-12, msg=name)

    def test_history_error_changes_sign_with_the_move(self):
        measures = synthetic_measures()
        for name in GAINS:
            move = measures[f"real_decide_{name}"] - measures[f"flat_decide_{name}"]
            measures[f"real_decide_{name}"] = measures[f"flat_decide_{name}"] - move
        error, shares, _, _ = history.memory(measures)
        self.assertAlmostEqual(error, -32e-6, delta=1e-12)
        self.assertAlmostEqual(shares["plates2"], 15e-6, delta=1e-12)

    def test_missing_measure_fails(self):
        for key in ("gain_high_stage2", "gain_low_top", "real_decide_stage3", "flat_decide_middle1"):
            measures = synthetic_measures()
            del measures[key]
            with self.assertRaises(history.BenchError, msg=key):
                history.memory(measures)

    def test_stage_that_ignores_the_gain_steps_fails(self):
        measures = synthetic_measures()
        measures["gain_high_stage1"] = measures["gain_low_stage1"] + 1e-6
        with self.assertRaises(history.BenchError):
            history.memory(measures)

    def test_gain_reading_not_a_number_fails(self):
        for key in ("gain_high_top", "gain_low_stage3"):
            measures = synthetic_measures()
            measures[key] = math.nan
            with self.assertRaises(history.BenchError, msg=key):
                history.memory(measures)

    def test_decision_reading_not_a_number_fails(self):
        measures = synthetic_measures()
        measures["real_decide_stage3"] = math.nan
        with self.assertRaises(history.BenchError):
            history.memory(measures)


class Stimulus(unittest.TestCase):
    def test_clock_edges_on_pwl_corners(self):
        period = history.PERIOD
        points = history.clock_points(2.2 * period).split()
        pairs = [(float(points[index]), points[index + 1]) for index in range(0, len(points), 2)]
        # low at 0, then rise at 0.5 and 1.5 periods and fall at 1 and 2 periods
        self.assertEqual(len(pairs), 1 + 2 * 4)
        self.assertEqual(pairs[0], (0.0, "0"))
        self.assertAlmostEqual(pairs[1][0], 0.5 * period, delta=1e-15)
        self.assertEqual([level for _, level in pairs[1:5]], ["0", "{vdd}", "{vdd}", "0"])
        self.assertAlmostEqual(pairs[3][0], period, delta=1e-15)
        self.assertAlmostEqual(pairs[5][0], 1.5 * period, delta=1e-15)
        self.assertAlmostEqual(pairs[2][0] - pairs[1][0], 100e-12, delta=1e-18)
        self.assertEqual([moment for moment, _ in pairs], sorted(moment for moment, _ in pairs))

    def test_trip_level(self):
        # VIN at 511.5 LSB above VREFL, with Cg/Cin of 0.25 and VB - VA of half an LSB
        here = corner()
        self.assertAlmostEqual(history.trip_level(here, 512, 0.25), (0.7115 + 0.05) / 1.25 + 0.0005, delta=1e-12)
        self.assertAlmostEqual(history.trip_level(here, 512, 0.0), 0.712, delta=1e-12)

    def test_dac_points_known_answer(self):
        here = corner()
        trip = history.trip_level(here, 512, 0.25)
        conversions = [[0.0, 0.01, 0.01, -0.005], [-0.005, 0.0]]
        points = pwl_pairs(history.dac_points(here, 512, conversions, 0.25))
        moments = [PERIOD * (1 + CYCLES * index) + (2 + trial) * PERIOD + history.DAC_DELAY
                   for index, trial in ((0, 1), (0, 3), (1, 1))]
        expected = [(0.0, trip),
                    (moments[0], trip), (moments[0] + history.DAC_EDGE, trip + 0.008),
                    (moments[1], trip + 0.008), (moments[1] + history.DAC_EDGE, trip - 0.004),
                    (moments[2], trip - 0.004), (moments[2] + history.DAC_EDGE, trip)]
        self.assertEqual(len(points), len(expected))
        for (moment, level), (wanted_moment, wanted_level) in zip(points, expected):
            self.assertAlmostEqual(moment, wanted_moment, delta=1e-15)
            self.assertAlmostEqual(level, wanted_level, delta=1e-9)

    def test_dac_points_rise_in_time(self):
        here = corner()
        conversions = [history.history(code, here.lsb, kind) for code in (511,) for kind in history.KINDS]
        moments = [moment for moment, _ in pwl_pairs(history.dac_points(here, 511, conversions, 0.005))]
        self.assertTrue(all(later > earlier for earlier, later in zip(moments, moments[1:])))

    def test_control_lines_known_answer(self):
        delay, edge = 1e-9, 100e-12
        lines = history.control_lines(2, delay, edge)
        first, second = PERIOD + delay, PERIOD * (1 + CYCLES) + delay
        az_low, conv_high = 1.5 * PERIOD, 2 * PERIOD
        expected = {
            "az": [(0, None), (first + az_low, None), (first + az_low + edge, 0),
                   (second, 0), (second + edge, None), (second + az_low, None), (second + az_low + edge, 0)],
            "sample": [(0, None), (first + conv_high, None), (first + conv_high + edge, 0),
                       (second, 0), (second + edge, None), (second + conv_high, None),
                       (second + conv_high + edge, 0)],
            "conv": [(0, 0), (first + conv_high, 0), (first + conv_high + edge, None),
                     (second, None), (second + edge, 0), (second + conv_high, 0),
                     (second + conv_high + edge, None)],
        }
        self.assertEqual(set(lines), set(expected))
        for name, points in expected.items():
            words = lines[name].split()
            self.assertEqual(len(words), 2 * len(points), msg=name)
            for (moment, level), found_moment, found_level in zip(points, words[0::2], words[1::2]):
                self.assertAlmostEqual(float(found_moment), moment, delta=1e-15, msg=name)
                self.assertEqual(found_level, "{vdd}" if level is None else "0", msg=name)

    def test_az_opens_before_sample_and_conv_move(self):
        lines = history.control_lines(1, 1e-9)
        az = pwl_pairs(lines["az"].replace("{vdd}", "1.2"))
        sample = pwl_pairs(lines["sample"].replace("{vdd}", "1.2"))
        self.assertLess(az[1][0], sample[1][0])
        self.assertAlmostEqual(sample[1][0] - az[1][0], PERIOD / 2, delta=1e-15)


if __name__ == "__main__":
    unittest.main()
