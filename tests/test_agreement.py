import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import adc  # noqa: E402
import model  # noqa: E402

LSB = 0.8 / 1024


def corner():
    return adc.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREFL": "0.2", "SIGNOFF_VREFH": "1.0",
                       "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": "/tmp"})


def quantize(inputs, shift_lsb=0.0, code_shifts=None):
    """An ideal transfer, every transition moved by shift_lsb and single codes' transitions by code_shifts."""
    code_shifts = code_shifts or {}
    codes = []
    for value in inputs:
        code = 0
        while code < 1023 and value >= 0.2 + (code + 0.5 + shift_lsb + code_shifts.get(code + 1, 0.0)) * LSB:
            code += 1
        codes.append(code)
    return codes


class Transitions(unittest.TestCase):
    def test_ideal_transfer(self):
        inputs = model.search_inputs(corner())
        found = model.model_transitions(inputs, quantize(inputs))
        for code, level in zip(model.BRACKET_CODES, found):
            self.assertAlmostEqual((level - 0.2) / LSB, code - 0.5, delta=0.01)

    def test_shifted_transitions_in_either_direction(self):
        inputs = model.search_inputs(corner())
        for shift in (0.6, -1.3):
            found = model.model_transitions(inputs, quantize(inputs, shift))
            self.assertAlmostEqual((found[1] - 0.2) / LSB, 400 - 0.5 + shift, delta=0.01, msg=shift)

    def test_transition_out_of_the_window_fails(self):
        inputs = model.search_inputs(corner())
        with self.assertRaises(model.BenchError):
            model.model_transitions(inputs, quantize(inputs, model.SEARCH_LSB + 1))

    def test_garbled_lengths_fail(self):
        inputs = model.search_inputs(corner())
        with self.assertRaises(model.BenchError):
            model.model_transitions(inputs, quantize(inputs)[:-1])
        with self.assertRaises(model.BenchError):
            model.model_transitions([], [])

    def test_pairs_a_quarter_lsb_either_side(self):
        pairs = model.bracket_pairs(corner(), [0.5])
        self.assertAlmostEqual((pairs[0][1] - pairs[0][0]) / LSB, 0.5, delta=1e-9)
        self.assertAlmostEqual(sum(pairs[0]) / 2, 0.5, delta=1e-12)


class Misses(unittest.TestCase):
    def test_pair_with_a_moved_transition_counts_once(self):
        modelled = [1, 2, 399, 400, 511, 512, 1021, 1022]
        self.assertEqual(model.bracket_misses(modelled, modelled), 0)
        self.assertEqual(model.bracket_misses(modelled, [1, 2, 400, 400, 511, 512, 1021, 1022]), 1)
        self.assertEqual(model.bracket_misses(modelled, [1, 1, 399, 400, 511, 511, 1021, 1022]), 2)

    def test_in_both_orders(self):
        first, second = [1, 2, 399, 400], [2, 2, 399, 399]
        self.assertEqual(model.bracket_misses(first, second), 2)
        self.assertEqual(model.bracket_misses(second, first), 2)

    def test_a_quarter_lsb_move_is_caught_only_past_a_quarter(self):
        inputs = model.search_inputs(corner())
        transitions = model.model_transitions(inputs, quantize(inputs))
        pairs = [level for pair in model.bracket_pairs(corner(), transitions) for level in pair]
        modelled = quantize(pairs)
        self.assertEqual(model.bracket_misses(modelled, quantize(pairs, code_shifts={400: 0.2})), 0)
        self.assertEqual(model.bracket_misses(modelled, quantize(pairs, code_shifts={400: 0.3})), 1)
        self.assertEqual(model.bracket_misses(modelled, quantize(pairs, code_shifts={512: -0.3})), 1)

    def test_garbled_lists_fail(self):
        for modelled, transistors in (([], []), ([1, 2], [1]), ([1, 2, 3], [1, 2, 3])):
            with self.assertRaises(model.BenchError, msg=str(modelled)):
                model.bracket_misses(modelled, transistors)


if __name__ == "__main__":
    unittest.main()
