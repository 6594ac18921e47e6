import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

RULES = os.path.join(os.path.dirname(__file__), "..", "layout", "rules.py")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


def run(path, top="top"):
    result = subprocess.run([sys.executable, RULES, path, top], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        if found:
            figures[found[1]] = float(found[2])
    return result.returncode, figures


class Drawing:
    def __init__(self, folder):
        self.folder = folder
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, gds, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*gds)).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def pair(self, gds, width, space, length, other_width=None):
        """A wide line and its neighbour, side by side over their whole length."""
        self.box(gds, 0, 0, width, length)
        self.box(gds, width + space, 0, width + space + (other_width or width), length)

    def write(self, name="case.gds"):
        path = os.path.join(self.folder, name)
        self.layout.write(path)
        return path


class RulesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.drawing = Drawing(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def measure(self):
        return run(self.drawing.write())

    # LU.b

    def test_nplus_25_um_from_tie(self):
        self.drawing.tie(0, 0, 1, 1)
        self.drawing.box(ACTIV, 20, 0, 26, 1)
        status, figures = self.measure()
        self.assertEqual(status, 1)
        self.assertEqual(figures["lu_b_violations"], 1)
        self.assertAlmostEqual(figures["lu_b_worst_um"], 25.0, delta=0.01)

    def test_nplus_just_inside(self):
        self.drawing.tie(0, 0, 1, 1)
        self.drawing.box(ACTIV, 14, 0, 20.9, 1)
        # an N-well tie and a PMOS far away must not count
        self.drawing.box(NWELL, 40, -2, 50, 4)
        self.drawing.box(ACTIV, 42, 0, 43, 1)
        self.drawing.tie(46, 0, 47, 1)
        status, figures = self.measure()
        self.assertEqual(status, 0)
        self.assertEqual(figures["lu_b_nplus_areas"], 1)
        self.assertEqual(figures["lu_b_violations"], 0)
        self.assertAlmostEqual(figures["lu_b_worst_um"], 19.9, delta=0.01)

    def test_nplus_distance_is_euclidean(self):
        self.drawing.tie(0, 0, 1, 1)
        self.drawing.box(ACTIV, 12, 12, 15, 15)
        status, figures = self.measure()
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["lu_b_worst_um"], 14 * 2 ** 0.5, delta=0.01)

    def test_worst_nplus_in_both_orders(self):
        for left, right in ((13, 19), (19, 13)):
            with self.subTest(left=left, right=right):
                self.drawing = Drawing(self.folder.name)
                self.drawing.tie(0, 0, 1, 1)
                self.drawing.box(ACTIV, -left, 0, 1 - left, 1)
                self.drawing.box(ACTIV, right, 0, right + 1, 1)
                status, figures = self.measure()
                self.assertEqual(status, 0)
                self.assertEqual(figures["lu_b_nplus_areas"], 2)
                self.assertAlmostEqual(figures["lu_b_worst_um"], 19.0, delta=0.01)

    def test_nplus_without_tie(self):
        self.drawing.box(ACTIV, 0, 0, 1, 1)
        status, figures = self.measure()
        self.assertEqual(status, 1)
        self.assertEqual(figures["lu_b_violations"], 1)
        self.assertNotIn("lu_b_worst_um", figures)

    # Wide-line spacing

    def test_metal1_too_close(self):
        self.drawing.pair(METAL1, 0.4, 0.2, 5, other_width=0.16)
        status, figures = self.measure()
        self.assertEqual(status, 1)
        self.assertEqual(figures["m1_e_violations"], 1)
        self.assertAlmostEqual(figures["m1_e_min_space_um"], 0.2, delta=0.001)

    def test_metal1_clean(self):
        self.drawing.pair(METAL1, 0.4, 0.22, 5, other_width=0.16)
        # narrow lines and a short run are outside M1.e
        self.drawing.box(METAL1, 10, 0, 10.3, 5)
        self.drawing.box(METAL1, 10.48, 0, 10.78, 5)
        self.drawing.box(METAL1, 20, 0, 20.4, 5)
        self.drawing.box(METAL1, 20.6, 4.1, 20.8, 7)
        status, figures = self.measure()
        self.assertEqual(status, 0)
        self.assertEqual(figures["m1_e_violations"], 0)
        self.assertAlmostEqual(figures["m1_e_min_space_um"], 0.22, delta=0.001)

    def test_two_wide_lines_too_close(self):
        self.drawing.pair(METAL2, 0.5, 0.22, 5)
        status, figures = self.measure()
        self.assertEqual(status, 1)
        self.assertEqual(figures["mn_e_violations"], 1)
        self.assertAlmostEqual(figures["mn_e_min_space_um"], 0.22, delta=0.001)

    def test_metal2_clean(self):
        self.drawing.pair(METAL2, 0.5, 0.24, 5)
        status, figures = self.measure()
        self.assertEqual(status, 0)
        self.assertEqual(figures["mn_e_violations"], 0)
        self.assertAlmostEqual(figures["mn_e_min_space_um"], 0.24, delta=0.001)

    def test_smallest_space_in_both_orders(self):
        for first, second in ((0.3, 0.26), (0.26, 0.3)):
            with self.subTest(metal2=first, metal4=second):
                self.drawing = Drawing(self.folder.name)
                self.drawing.pair(METAL2, 0.5, first, 5)
                self.drawing.pair(METAL4, 0.5, second, 5)
                status, figures = self.measure()
                self.assertEqual(status, 0)
                self.assertEqual(figures["mn_e_wide_lines"], 4)
                self.assertAlmostEqual(figures["mn_e_min_space_um"], 0.26, delta=0.001)

    def test_smallest_space_on_one_layer_in_both_orders(self):
        for left, right in ((0.3, 0.25), (0.25, 0.3)):
            with self.subTest(left=left, right=right):
                self.drawing = Drawing(self.folder.name)
                self.drawing.box(METAL1, -left - 0.2, 0, -left, 5)
                self.drawing.box(METAL1, 0, 0, 0.4, 5)
                self.drawing.box(METAL1, 0.4 + right, 0, 0.6 + right, 5)
                status, figures = self.measure()
                self.assertEqual(status, 0)
                self.assertAlmostEqual(figures["m1_e_min_space_um"], 0.25, delta=0.001)

    def test_10_um_lines_too_close(self):
        self.drawing.pair(METAL3, 12, 0.5, 20)
        status, figures = self.measure()
        self.assertEqual(status, 1)
        self.assertEqual(figures["mn_e_violations"], 0)
        self.assertEqual(figures["mn_f_violations"], 1)
        self.assertAlmostEqual(figures["mn_f_min_space_um"], 0.5, delta=0.001)

    def test_10_um_lines_clean(self):
        self.drawing.pair(METAL3, 12, 0.6, 20)
        status, figures = self.measure()
        self.assertEqual(status, 0)
        self.assertEqual(figures["mn_f_violations"], 0)
        self.assertAlmostEqual(figures["mn_f_min_space_um"], 0.6, delta=0.001)

    def test_topmetal2_too_close(self):
        self.drawing.pair(TOPMETAL2, 6, 4, 60)
        status, figures = self.measure()
        self.assertEqual(status, 1)
        self.assertEqual(figures["tm2_br_violations"], 1)
        self.assertAlmostEqual(figures["tm2_br_min_space_um"], 4.0, delta=0.001)

    def test_topmetal2_clean(self):
        self.drawing.pair(TOPMETAL2, 6, 5, 60)
        status, figures = self.measure()
        self.assertEqual(status, 0)
        self.assertEqual(figures["tm2_br_violations"], 0)
        self.assertAlmostEqual(figures["tm2_br_min_space_um"], 5.0, delta=0.001)

    # Input that can't be measured

    def test_missing_file(self):
        status, figures = run(os.path.join(self.folder.name, "absent.gds"))
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_garbled_file(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
        status, figures = run(path)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_wrong_top_cell(self):
        self.drawing.pair(METAL1, 0.4, 0.22, 5)
        status, figures = run(self.drawing.write(), "absent_top")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_no_layers(self):
        self.drawing.box((99, 0), 0, 0, 5, 5)
        status, figures = self.measure()
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
