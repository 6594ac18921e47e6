import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import transfer  # noqa: E402

LSB = 0.8 / 1024
LOW = 0.2 - 2 * LSB
STEP = LSB / 20


def convert(inputs, edges):
    """Codes of a converter with the given 1023 transition voltages."""
    codes = []
    for value in inputs:
        low, high = 0, len(edges)
        while low < high:
            middle = (low + high) // 2
            if edges[middle] <= value:
                low = middle + 1
            else:
                high = middle
        codes.append(low)
    return codes


def ideal_edges():
    return [0.2 + (code - 0.5) * LSB for code in range(1, 1024)]


def ramp_codes(edges):
    inputs = transfer.ramp_inputs(LOW, 1.0 + 2 * LSB, STEP)
    return convert(inputs, edges)


class Linearity(unittest.TestCase):
    def test_ideal_converter(self):
        dnl, inl, missing = transfer.linearity(ramp_codes(ideal_edges()), LOW, STEP, LSB)
        self.assertLess(dnl, 1e-6)
        self.assertLess(inl, 1e-6)
        self.assertEqual(missing, 0)

    def test_one_transition_moved(self):
        # Transition 500 up by 0.3 LSB: code 499 is 1.3 LSB wide, code 500 is 0.7 LSB wide,
        # and the endpoints stay, so INL is +0.3 LSB there.
        edges = ideal_edges()
        edges[499] += 0.3 * LSB
        dnl, inl, missing = transfer.linearity(ramp_codes(edges), LOW, STEP, LSB)
        self.assertAlmostEqual(dnl, 0.3, delta=0.002)
        self.assertAlmostEqual(inl, 0.3, delta=0.002)
        self.assertEqual(missing, 0)

    def test_worst_in_both_orders(self):
        for first, second in ((0.2, -0.45), (-0.45, 0.2)):
            edges = ideal_edges()
            edges[200] += first * LSB
            edges[800] += second * LSB
            dnl, inl, _ = transfer.linearity(ramp_codes(edges), LOW, STEP, LSB)
            self.assertAlmostEqual(dnl, 0.45, delta=0.002)
            self.assertAlmostEqual(inl, 0.45, delta=0.002)

    def test_gain_error_is_not_inl(self):
        # A span 2 % short is a straight line, so the endpoint fit removes it
        edges = [0.2 + (code - 0.5) * LSB * 0.98 for code in range(1, 1024)]
        _, inl, _ = transfer.linearity(ramp_codes(edges), LOW, STEP, LSB)
        self.assertLess(inl, 0.055)  # the ramp step, 0.05 LSB, bounds the error

    def test_bow_known_answer(self):
        # A parabola of 0.6 LSB at mid-scale on the transitions
        edges = [0.2 + (code - 0.5) * LSB + 0.6 * LSB * 4 * (code - 1) * (1023 - code) / 1022 ** 2
                 for code in range(1, 1024)]
        _, inl, _ = transfer.linearity(ramp_codes(edges), LOW, STEP, LSB)
        self.assertAlmostEqual(inl, 0.6, delta=0.03)

    def test_missing_code(self):
        edges = ideal_edges()
        edges[299] = edges[300]
        dnl, _, missing = transfer.linearity(ramp_codes(edges), LOW, STEP, LSB)
        self.assertEqual(missing, 1)
        self.assertAlmostEqual(dnl, 1.0, delta=0.002)

    def test_short_ramp_fails(self):
        inputs = transfer.ramp_inputs(LOW, 0.9, STEP)
        with self.assertRaises(transfer.TransferError):
            transfer.linearity(convert(inputs, ideal_edges()), LOW, STEP, LSB)

    def test_coarse_step_fails(self):
        with self.assertRaises(transfer.TransferError):
            transfer.linearity(ramp_codes(ideal_edges()), LOW, LSB / 10, LSB)

    def test_garbled_codes_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "codes.txt")
            with open(path, "w") as handle:
                handle.write("12\n13\nx4\n")
            with self.assertRaises(transfer.TransferError):
                transfer.read_codes(path)
            with self.assertRaises(transfer.TransferError):
                transfer.read_codes(os.path.join(folder, "none.txt"))
        with self.assertRaises(transfer.TransferError):
            transfer.check_codes([3, 1024], 2)
        with self.assertRaises(transfer.TransferError):
            transfer.check_codes([3, 4], 3)


class Spectrum(unittest.TestCase):
    def sine_codes(self, harmonics=()):
        values = transfer.sine_inputs(511.5, 500.0, 67, 4096)
        codes = []
        for index, value in enumerate(values):
            for order, amplitude in harmonics:
                value += amplitude * math.sin(2 * math.pi * order * 67 * index / 4096)
            codes.append(max(0, min(1023, int(round(value)))))
        return codes

    def test_fft_of_a_known_tone(self):
        values = [math.cos(2 * math.pi * 5 * index / 64) for index in range(64)]
        spectrum = transfer.fft(values)
        self.assertAlmostEqual(abs(spectrum[5]), 32.0, places=6)
        self.assertAlmostEqual(abs(spectrum[6]), 0.0, places=6)

    def test_known_harmonic(self):
        # A third harmonic 60 dB below a 500-code sine is 0.5 codes
        sfdr = transfer.sfdr_db(self.sine_codes([(3, 0.5)]), 67)
        self.assertAlmostEqual(sfdr, 60.0, delta=0.6)

    def test_largest_spur_in_either_order(self):
        one = transfer.sfdr_db(self.sine_codes([(2, 0.25), (5, 1.0)]), 67)
        two = transfer.sfdr_db(self.sine_codes([(2, 1.0), (5, 0.25)]), 67)
        self.assertAlmostEqual(one, 54.0, delta=0.6)
        self.assertAlmostEqual(two, 54.0, delta=0.6)

    def test_ideal_quantiser_is_above_the_limit(self):
        self.assertGreater(transfer.sfdr_db(self.sine_codes(), 67), 68)

    def test_bad_record_fails(self):
        with self.assertRaises(transfer.TransferError):
            transfer.sfdr_db(self.sine_codes()[:4000], 67)
        with self.assertRaises(transfer.TransferError):
            transfer.sine_inputs(0.6, 0.4, 64, 4096)
        with self.assertRaises(transfer.TransferError):
            transfer.sfdr_db(self.sine_codes(), 2100)


if __name__ == "__main__":
    unittest.main()
