import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import reduce_extraction  # noqa: E402

FINGERS = """* test cell
.subckt cell A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=10u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.13u pre_layout=0
X3 A G B VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0
X4 A VSS B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X5 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X6 A B VSS rppd w=6u l=9.5u b=0
C0 A B 1.5e-15
.ends cell
"""


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


class Merge(unittest.TestCase):
    def test_fingers_join_with_sums(self):
        merged = devices(reduce_extraction.merge(FINGERS.splitlines()))
        self.assertEqual(set(merged), {"X0", "X3", "X4", "X5", "X6"})
        device = reduce_extraction.parse_mos(merged["X0"], 1)
        self.assertEqual(device["fingers"], 3)
        self.assertAlmostEqual(device["sizes"]["w"], 30e-6)

        # X1 is turned round, so its source junction (5p, 12u) lands on A, the first finger's drain
        self.assertAlmostEqual(device["sizes"]["ad"], 7e-12)
        self.assertAlmostEqual(device["sizes"]["as"], 7e-12)
        self.assertAlmostEqual(device["sizes"]["pd"], 20e-6)
        self.assertAlmostEqual(device["sizes"]["ps"], 20e-6)
        self.assertEqual((device["drain"], device["source"]), ("A", "B"))

    def test_first_finger_order_sets_the_terminals(self):
        lines = FINGERS.splitlines()
        lines[2], lines[3] = lines[3], lines[2]
        device = reduce_extraction.parse_mos(devices(reduce_extraction.merge(lines))["X1"], 1)
        self.assertEqual((device["drain"], device["source"]), ("B", "A"))
        self.assertAlmostEqual(device["sizes"]["ad"], 7e-12)
        self.assertAlmostEqual(device["sizes"]["as"], 7e-12)
        self.assertAlmostEqual(device["sizes"]["w"], 30e-6)

    def test_other_lines_kept(self):
        merged = reduce_extraction.merge(FINGERS.splitlines())
        self.assertIn("C0 A B 1.5e-15", merged)
        self.assertIn("X6 A B VSS rppd w=6u l=9.5u b=0", merged)
        self.assertEqual(merged[-1], ".ends cell")

    def test_garbled_input_fails(self):
        cases = {
            "missing size": FINGERS.replace(" ad=1p pd=4u as=2p ps=6u w=10u", " w=10u", 1),
            "not a number": FINGERS.replace("w=10u", "w=ten", 1),
            "no parameter": FINGERS.replace("pre_layout=0", "pre_layout", 1),
            "no MOS": "\n".join(line for line in FINGERS.splitlines() if "sg13_lv" not in line),
            "open subckt": FINGERS.replace(".ends cell", ""),
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(reduce_extraction.ReduceError):
                reduce_extraction.merge(text.splitlines())

    def test_couplings_off_the_signal_path_go_to_ground(self):
        lines = """.subckt cell VDAC fine_tap3 COL1 coarse5 VSS
C0 VDAC fine_tap3 2e-15
C1 VDAC COL1 3e-15
C2 COL1 coarse5 5e-16
C3 coarse5 VSS 1e-15
C4 fine_tap3 COL1 4e-15
.ends cell""".splitlines()
        reduced = reduce_extraction.ground_couplings(lines)
        self.assertIn("C0 VDAC fine_tap3 2e-15", reduced)
        self.assertIn("C3 coarse5 VSS 1e-15", reduced)
        grounded = {line.split()[1]: float(line.split()[3]) for line in reduced if line.startswith("Cground")}
        self.assertEqual(set(grounded), {"VDAC", "COL1", "coarse5", "fine_tap3"})
        self.assertAlmostEqual(grounded["VDAC"], 3e-15)
        self.assertAlmostEqual(grounded["COL1"], 7.5e-15)
        self.assertAlmostEqual(grounded["coarse5"], 0.5e-15)
        self.assertAlmostEqual(grounded["fine_tap3"], 4e-15)
        self.assertTrue(all(line.split()[2] == "VSS" for line in reduced if line.startswith("Cground")))

    def test_garbled_capacitor_fails(self):
        for text in ("C0 VDAC COL1 lots", "C0 VDAC 3e-15"):
            with self.subTest(text), self.assertRaises(reduce_extraction.ReduceError):
                reduce_extraction.ground_couplings([".subckt cell VDAC COL1", text, ".ends cell"])

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(reduce_extraction.main(["merge", os.path.join(folder, "none.spice"),
                                                 os.path.join(folder, "out.spice")]), 1)


if __name__ == "__main__":
    unittest.main()
