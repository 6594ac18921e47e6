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


class Decks(unittest.TestCase):
    def pairs(self):
        return [[code - 0.75, code - 0.25] for code in model.BRACKET_CODES]

    def test_every_pair_follows_a_dc_input(self):
        decks = model.agreement_decks(corner(), self.pairs())
        names = [name for deck in decks for name, _ in deck]
        self.assertEqual(len(names), 20)
        self.assertEqual(len(set(names)), 20)
        self.assertEqual(sorted(code for kind, code, *_ in names if kind == "dc"), sorted(adc.DC_CODES))
        for deck in decks:
            self.assertLessEqual(len(deck), 3)
            self.assertEqual(deck[0][0][0], "dc")
        for deck in decks[:len(model.BRACKET_CODES)]:
            self.assertEqual([name[0] for name, _ in deck], ["dc", "bracket", "bracket"])
            self.assertAlmostEqual(deck[0][1], 0.2 + deck[0][0][1] * LSB, delta=1e-12)
            self.assertEqual([deck[1][0][2], deck[2][0][2]], [0, 1])
            self.assertLess(deck[1][1], deck[2][1])

    def test_garbled_leading_inputs_fail(self):
        leading = dict(model.LEADING_DC)
        for change in ({2: 130, 400: 130}, {2: 4}, {2: None}):
            table = {**leading, **change}
            table = {code: value for code, value in table.items() if value is not None}
            with self.assertRaises(model.BenchError, msg=str(change)):
                model.agreement_decks(corner(), self.pairs(), table)
        with self.assertRaises(model.BenchError):
            model.agreement_decks(corner(), self.pairs()[:-1])

    def test_codes_sorted_by_input(self):
        decks = model.agreement_decks(corner(), self.pairs())
        # Each input's code names it: the DC code itself, or the bracket code less 1 and plus 100 for the upper side
        found = [[name[1] if name[0] == "dc" else name[1] - 1 + 100 * name[2] for name, _ in deck] for deck in decks]
        dc, brackets = model.sort_codes(decks, found)
        self.assertEqual(dc, list(adc.DC_CODES))
        self.assertEqual(brackets, [code - 1 + 100 * side for code in model.BRACKET_CODES for side in (0, 1)])
        flat = [code for codes in found for code in codes]
        self.assertEqual(model.regroup(flat, decks), found)

    def test_garbled_codes_fail(self):
        decks = model.agreement_decks(corner(), self.pairs())
        found = [[1] * len(deck) for deck in decks]
        for garbled in (found[:-1], [found[0][:-1]] + found[1:], found + [[1]]):
            with self.assertRaises(model.BenchError):
                model.sort_codes(decks, garbled)
        doubled = [list(deck) for deck in decks]
        doubled[-1][0] = doubled[0][0]
        with self.assertRaises(model.BenchError):
            model.sort_codes(doubled, found)
        with self.assertRaises(model.BenchError):
            model.regroup([1] * 19, decks)

    def test_dc_difference_is_over_the_dc_inputs_only(self):
        decks = model.agreement_decks(corner(), self.pairs())
        modelled = [[name[1] if name[0] == "dc" else name[1] - 1 + name[2] for name, _ in deck] for deck in decks]
        transistors = [list(codes) for codes in modelled]
        transistors[0][1] += 3  # a bracket input, which the DC figure leaves out
        transistors[-1][-1] -= 2  # the last DC input
        model_dc, _ = model.sort_codes(decks, modelled)
        found_dc, _ = model.sort_codes(decks, transistors)
        self.assertEqual(model.code_difference(model_dc, found_dc), 2)
        self.assertEqual(model.code_difference(found_dc, model_dc), 2)


class Shifts(unittest.TestCase):
    def brackets(self, **shifts):
        inputs = model.search_inputs(corner())
        transitions = model.model_transitions(inputs, quantize(inputs))
        pairs = [level for pair in model.bracket_pairs(corner(), transitions) for level in pair]
        return quantize(pairs), quantize(pairs, code_shifts=shifts.get("code_shifts"))

    def test_known_shifts_with_their_sign(self):
        modelled, found = self.brackets()
        self.assertEqual(model.bracket_shifts(modelled, found), [0.0] * len(model.BRACKET_CODES))
        expected = {0.1: 0.0, 0.4: 0.5, 0.6: 0.5, 0.9: 1.0, -0.4: -0.5, -1.1: -1.0}
        for move, shift in expected.items():
            modelled, found = self.brackets(code_shifts={512: move, 511: move, 513: move})
            shifts = dict(zip(model.BRACKET_CODES, model.bracket_shifts(modelled, found)))
            self.assertEqual(shifts[512], shift, msg=move)
            self.assertEqual(shifts[2], 0.0)
            self.assertEqual(shifts[1022], 0.0)

    def test_sign_follows_the_order(self):
        self.assertEqual(model.bracket_shifts([511, 512], [511, 511]), [0.5])
        self.assertEqual(model.bracket_shifts([511, 511], [511, 512]), [-0.5])
        self.assertEqual(model.bracket_shifts([1, 2, 399, 400], [2, 2, 398, 399]), [-0.5, 1.0])

    def test_sides_counted_apart(self):
        self.assertEqual(model.bracket_sides([0.5, 0.0, -1.0, 1.0, -0.5, 0.0]), (2, 2))
        self.assertEqual(model.bracket_sides([-0.5, -0.5, 0.5]), (1, 2))
        self.assertEqual(model.bracket_sides([0.0]), (0, 0))

    def test_garbled_shifts_fail(self):
        for modelled, transistors in (([], []), ([1, 2], [1]), ([1, 2, 3], [1, 2, 3])):
            with self.assertRaises(model.BenchError, msg=str(modelled)):
                model.bracket_shifts(modelled, transistors)
        with self.assertRaises(model.BenchError):
            model.bracket_sides([])

    def test_verdicts(self):
        self.assertIn("0.25 to 0.75 LSB above", model.bracket_verdict(512, 0.5, [511, 512], [511, 511]))
        self.assertIn("0.75 to 1.25 LSB below", model.bracket_verdict(2, -1.0, [1, 2], [2, 3]))
        self.assertIn("within", model.bracket_verdict(400, 0.0, [399, 400], [399, 400]))
        self.assertIn("both sides", model.bracket_verdict(400, 0.0, [399, 400], [398, 401]))


class Jobs(unittest.TestCase):
    def test_an_eighth_of_the_cores(self):
        self.assertEqual(model.default_jobs({}, available=32), 4)
        self.assertEqual(model.default_jobs({}, available=16), 2)
        self.assertEqual(model.default_jobs({}, available=8), 1)
        self.assertEqual(model.default_jobs({}, available=2), 1)
        self.assertEqual(model.default_jobs({}, available=1), 1)

    def test_variable_only_lowers(self):
        self.assertEqual(model.default_jobs({model.JOBS_VARIABLE: "1"}, available=32), 1)
        self.assertEqual(model.default_jobs({model.JOBS_VARIABLE: "12"}, available=32), 4)
        self.assertEqual(model.default_jobs({model.JOBS_VARIABLE: "3"}, available=2), 1)

    def test_garbled_variable_fails(self):
        for text in ("", "0", "-2", "three", "2.5"):
            with self.assertRaises(model.adc.BenchError, msg=text):
                model.default_jobs({model.JOBS_VARIABLE: text}, available=8)


if __name__ == "__main__":
    unittest.main()
