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

    def test_control_kick_kept(self):
        lines = """.subckt cell VDAC COL1 FINE3 VDD VSS VREFH
C0 VDAC fine_tap3 2e-15
C1 VDAC COL1 3e-15
C2 VDAC fine3_t 1.6479e-16
C3 fine3_b fine_tap3 1.5e-16
C4 FINE3 select2_1 2e-16
C5 col1_b coarse5 5e-16
C6 row2_t row2_high 4e-16
C7 gain_sel8_b gain8 1e-16
C8 offset_code0_b VB 1e-16
C9 COL1 col1_b 2e-15
C10 VDD COL1 1e-16
C11 fine_tap3 net_18_305_35_21 2e-17
.ends cell""".splitlines()
        reduced = reduce_extraction.ground_couplings(lines)
        self.assertEqual(reduced, lines)

    def test_couplings_to_held_nets_go_to_ground(self):
        lines = """.subckt cell VDAC VDD VSS VREFH VREFL
C0 VDD VREFH 2e-15
C1 net_18_305_35_21 VDD 5e-17
C2 net_18_305_35_21 net_20_92_35_21 3e-17
C3 VREFL net_20_92_35_21 1e-17
C4 VDAC net_18_305_35_21 4e-17
C5 VREFL VSS 1e-15
C6 fine_tap3 coarse5 6e-17
C7 coarse4 coarse5 2e-16
C8 VDAC VA 1e-17
.ends cell""".splitlines()
        reduced = reduce_extraction.ground_couplings(lines)
        for kept in ("C2 net_18_305_35_21 net_20_92_35_21 3e-17", "C4 VDAC net_18_305_35_21 4e-17", "C5 VREFL VSS 1e-15"):
            self.assertIn(kept, reduced)
        for name in ("C0", "C1", "C3", "C6", "C7", "C8"):
            self.assertFalse(any(line.startswith(name + " ") for line in reduced), name)
        grounded = {line.split()[1]: float(line.split()[3]) for line in reduced if line.startswith("Cground")}
        self.assertEqual(set(grounded), {"VDD", "VREFH", "VREFL", "net_18_305_35_21", "net_20_92_35_21", "fine_tap3",
                                         "coarse4", "coarse5", "VDAC", "VA"})
        self.assertAlmostEqual(grounded["VDD"], 2.05e-15)
        self.assertAlmostEqual(grounded["VREFH"], 2e-15)
        self.assertAlmostEqual(grounded["VREFL"], 1e-17)
        self.assertAlmostEqual(grounded["net_18_305_35_21"], 5e-17)
        self.assertAlmostEqual(grounded["net_20_92_35_21"], 1e-17)
        self.assertAlmostEqual(grounded["coarse5"], 2.6e-16)
        self.assertAlmostEqual(grounded["VDAC"], 1e-17)
        self.assertTrue(all(line.split()[2] == "VSS" for line in reduced if line.startswith("Cground")))

    def test_net_of_no_class_fails(self):
        for text in ("C0 VDAC clk 1e-16", "C0 VDD a_12_40# 1e-16"):
            with self.subTest(text), self.assertRaises(reduce_extraction.ReduceError):
                reduce_extraction.ground_couplings([".subckt cell VDAC VDD", text, ".ends cell"])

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
