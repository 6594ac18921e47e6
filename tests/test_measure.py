import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def exponential_steps(steps_ns, finals, tau_ns, start=0.0, stop_ns=None, dt_ns=1.0):
    """First-order steps of time constant tau between successive finals."""
    stop_ns = stop_ns or steps_ns[-1] + 3000
    time, value, level, previous = [], [], start, start
    step = -1
    moment = 0.0
    while moment < stop_ns:
        while step + 1 < len(steps_ns) and moment >= steps_ns[step + 1]:
            step += 1
            previous = level
        if step < 0:
            level = start
        else:
            level = finals[step] + (previous - finals[step]) * math.exp(-(moment - steps_ns[step]) / tau_ns)
        time.append(moment * 1e-9)
        value.append(level)
        moment += dt_ns
    return time, value


def write_wrdata(path, time, vectors):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.12e} {vector[index]:.12e}" for vector in vectors) + "\n")


class Settle(unittest.TestCase):
    def test_known_time_constant(self):
        # 0.4 V in tau = 50 ns to 195 uV: 50 ln(0.4 / 195e-6) = 381 ns
        time, value = exponential_steps([1000], [0.6], 50.0, start=0.2)
        self.assertAlmostEqual(measure.settle_ns(time, value, [1000], 195e-6), 381.2, delta=2)

    def test_worst_step_in_both_orders(self):
        slow_first = exponential_steps([1000, 4000], [0.6, 0.59], 50.0, start=0.2)
        self.assertAlmostEqual(measure.settle_ns(*slow_first, [1000, 4000], 195e-6), 381.2, delta=2)
        slow_last = exponential_steps([1000, 4000], [0.21, 0.61], 50.0, start=0.2)
        self.assertAlmostEqual(measure.settle_ns(*slow_last, [1000, 4000], 195e-6), 381.2, delta=2)

    def test_falling_step_counts_like_rising(self):
        rising = exponential_steps([1000], [0.6], 50.0, start=0.2)
        falling = exponential_steps([1000], [0.2], 50.0, start=0.6)
        self.assertAlmostEqual(measure.settle_ns(*rising, [1000], 195e-6),
                               measure.settle_ns(*falling, [1000], 195e-6), delta=0.5)

    def test_window_too_short_fails(self):
        time, value = exponential_steps([1000], [0.6], 500.0, start=0.2, stop_ns=1600)
        with self.assertRaises(measure.MeasureError):
            measure.settle_ns(time, value, [1000], 195e-6)

    def test_unordered_steps_fail(self):
        time, value = exponential_steps([1000], [0.6], 50.0, start=0.2)
        with self.assertRaises(measure.MeasureError):
            measure.settle_ns(time, value, [2000, 1000], 195e-6)


class Ready(unittest.TestCase):
    def test_known_answer_and_worst_of_two(self):
        fast = exponential_steps([0], [1.0], 500.0, stop_ns=20000, dt_ns=5)
        slow = exponential_steps([0], [1.0], 1000.0, stop_ns=20000, dt_ns=5)
        # 1% of the final value: tau ln(100) = 4.6 us for the slower one
        for order in ([fast[1], slow[1]], [slow[1], fast[1]]):
            result = measure.ready_us(fast[0], order, 0.0, [(True, 0.01), (True, 0.01)])
            self.assertAlmostEqual(result, 4.605, delta=0.02)

    def test_absolute_band(self):
        time, value = exponential_steps([0], [0.5], 1000.0, stop_ns=20000, dt_ns=5)
        # 10 mV of 0.5 V: ln(50) tau = 3.91 us
        self.assertAlmostEqual(measure.ready_us(time, [value], 0.0, [(False, 0.01)]), 3.912, delta=0.02)

    def test_start_time_is_subtracted(self):
        time, value = exponential_steps([2000], [0.5], 1000.0, stop_ns=22000, dt_ns=5)
        self.assertAlmostEqual(measure.ready_us(time, [value], 2000.0, [(False, 0.01)]), 3.912, delta=0.02)

    def test_count_mismatch_fails(self):
        time, value = exponential_steps([0], [0.5], 1000.0, stop_ns=20000, dt_ns=5)
        with self.assertRaises(measure.MeasureError):
            measure.ready_us(time, [value], 0.0, [(False, 0.01), (False, 0.01)])


class EndpointInl(unittest.TestCase):
    def test_known_bow(self):
        levels = [0.2 + 0.8 * index / 64 for index in range(65)]
        levels[32] += 2 * 0.8 / 1024
        levels[10] -= 0.5 * 0.8 / 1024
        self.assertAlmostEqual(measure.endpoint_inl(levels), 2.0, places=6)

    def test_gain_and_offset_are_removed(self):
        levels = [0.25 + 0.7 * index / 64 for index in range(65)]
        self.assertAlmostEqual(measure.endpoint_inl(levels), 0.0, places=9)

    def test_falling_levels_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.endpoint_inl([1.0, 0.6, 0.2])


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def path(self, text):
        name = os.path.join(self.folder.name, "data.txt")
        with open(name, "w") as handle:
            handle.write(text)
        return name

    def test_missing_file_fails(self):
        self.assertEqual(measure.main(["settle", os.path.join(self.folder.name, "none"), "--steps-ns", "0", "--band", "1e-4"]), 1)

    def test_garbled_lines_fail(self):
        for text in ["", "1e-9 0.2 3\n", "0 0.2\n1e-9 abc\n", "0 0.2\n0 0.3\n", "0 nan\n1e-9 0.2\n"]:
            with self.assertRaises(measure.MeasureError, msg=repr(text)):
                measure.read_wrdata(self.path(text))

    def test_command_line_prints_figure(self):
        time, value = exponential_steps([1000], [0.6], 50.0, start=0.2)
        name = os.path.join(self.folder.name, "step.dat")
        write_wrdata(name, time, [value])
        stdout = sys.stdout
        try:
            with open(os.path.join(self.folder.name, "out"), "w") as sys.stdout:
                code = measure.main(["settle", name, "--steps-ns", "1000", "--band", "195e-6"])
        finally:
            sys.stdout = stdout
        self.assertEqual(code, 0)
        with open(os.path.join(self.folder.name, "out")) as handle:
            self.assertRegex(handle.read(), r"^settle_ns = 38[01]\.\d")


if __name__ == "__main__":
    unittest.main()
