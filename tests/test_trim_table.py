import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import trim_table  # noqa: E402


def write(folder, rows):
    path = os.path.join(folder, "trim_steps.txt")
    with open(path, "w") as handle:
        handle.write("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


class TrimTable(unittest.TestCase):
    def test_known_words(self):
        rows = [(word, 0.5 * (word - 7), word, 0.5 * (word - 8) + (0.02 if word == 3 else 0)) for word in range(16)]
        with tempfile.TemporaryDirectory() as folder:
            offsets, gains = trim_table.read_steps(write(folder, rows))
        self.assertAlmostEqual(offsets[8], 0.5)
        self.assertAlmostEqual(gains[0], -4.0)
        text = trim_table.table(offsets, gains, "x")
        self.assertIn("   * - 3\n     - -2.000\n     - 0.500\n     - -2.480\n     - 0.520", text)
        self.assertIn("   * - 4\n     - -1.500\n     - 0.500\n     - -2.000\n     - 0.480", text)

    def test_garbled_input_fails(self):
        rows = [(word, 0.5 * word, word, 0.5 * word) for word in range(16)]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(trim_table.TableError):
                trim_table.read_steps(write(folder, rows[:15]))
            with self.assertRaises(trim_table.TableError):
                trim_table.read_steps(write(folder, rows[1:] + rows[:1]))
            path = write(folder, rows)
            with open(path, "a") as handle:
                handle.write("x 1 2 3\n")
            with self.assertRaises(trim_table.TableError):
                trim_table.read_steps(path)
            with self.assertRaises(trim_table.TableError):
                trim_table.read_steps(os.path.join(folder, "none.txt"))


if __name__ == "__main__":
    unittest.main()
