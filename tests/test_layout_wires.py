import importlib.util
import os
import re
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("layout_string", os.path.join(ROOT, "layout", "konlad_string.py"))
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


class Arithmetic(unittest.TestCase):
    def test_parallel_sheets(self):
        # Metal1 and Metal2 at their maximum, 135 and 103 mOhm/sq, side by side
        typical, maximum = layout.parallel("Metal1", "Metal2")
        self.assertAlmostEqual(maximum, 0.135 * 0.103 / (0.135 + 0.103), places=6)
        self.assertAlmostEqual(typical, 0.110 * 0.088 / (0.110 + 0.088), places=6)

    def test_via_array(self):
        self.assertEqual(layout.via_ohm("Via1", 10), (0.9, 2.0))

    def test_drop_in_lsb(self):
        # 40 uA through 0.9765625 ohm is 39.06 uV, which is 0.05 of a 781.25 uV LSB
        self.assertAlmostEqual(layout.drop_lsb(0.9765625), 0.05, places=9)

    def test_worst_in_either_order(self):
        wires = [("link_a", 0.3, 0.4), ("turn_b", 0.6, 0.9), ("feed_c", 0.2, 0.25)]
        self.assertEqual(layout.worst(wires)[0], "turn_b")
        self.assertEqual(layout.worst(list(reversed(wires)))[0], "turn_b")

    def test_no_paths_fail(self):
        with self.assertRaises(SystemExit):
            layout.worst([])


class DrawnPaths(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.drawing = layout.build(write=False)
        cls.wires = {path: (typical, maximum) for path, typical, maximum in cls.drawing.wires}

    def test_every_string_path_is_listed(self):
        schematic = layout.schematic
        nodes = [schematic.coarse_node(k) for k in range(1, schematic.SEGMENTS)]
        turns = [schematic.coarse_node(schematic.COLUMNS * r) for r in range(1, schematic.ROWS)]
        for node in nodes:
            self.assertIn(f"turn_{node}" if node in turns else f"link_{node}", self.wires)
        self.assertIn("feed_VREFL", self.wires)
        self.assertIn(f"link_{schematic.coarse_node(schematic.SEGMENTS)}", self.wires)
        for n in range(1, schematic.GAIN_WORDS - 1):
            self.assertIn(f"link_gain{n}", self.wires)
        for n in range(schematic.GAIN_WORDS):
            self.assertIn(f"feed_VREFH_gain{n}", self.wires)

    def test_coarse_link_known_answer(self):
        # A link bar spans two 6 um heads and the 1 um gap; the head metal (0.3 um) and the bar below it
        # (2.7 um) make it 3 um tall, so it is (2 * 6 / 3 + 1) / 3 squares of Metal1 at 135 mOhm/sq.
        width = float(re.search(r"xcoarse1 .* w=([\d.]+)u", layout.schematic.netlist()).group(1))
        squares = (2 * width / 3 + layout.UNIT_SPACE) / (layout.LINK_HEIGHT + 0.3)
        typical, maximum = self.wires["link_coarse2"]
        self.assertAlmostEqual(maximum, squares * 0.135, places=4)
        self.assertAlmostEqual(typical, squares * 0.110, places=4)

    def test_budget(self):
        path, _, maximum = layout.worst(self.drawing.wires)
        self.assertLess(layout.drop_lsb(maximum), 0.05, path)


class NetlistCheck(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def generator(self):
        return layout.schematic.netlist()

    def test_generator_netlist_passes(self):
        layout.check_netlist(self.write(self.generator()))

    def test_fingers_split_pass(self):
        # an extraction lists a 10-finger device as ten devices of one tenth of the width
        def split(match):
            return "\n".join(f"xgain_switch0_{i}{match.group(1)} w=32u{match.group(2)}" for i in range(10))

        text = re.sub(r"^xgain_switch0( .*) w=320u(.*)$", split, self.generator(), flags=re.M)
        self.assertEqual(text.count("xgain_switch0_"), 10)
        layout.check_netlist(self.write(text))

    def test_missing_file_fails(self):
        with self.assertRaises(SystemExit):
            layout.check_netlist(os.path.join(tempfile.gettempdir(), "no_such_netlist.spice"))

    def test_garbled_fails(self):
        with self.assertRaises(SystemExit):
            layout.check_netlist(self.write("* nothing here\nR1 a b 1k\n"))
        with self.assertRaises(SystemExit):
            layout.check_netlist(self.write(self.generator().replace(".ends konlad_string", "")))

    def test_other_port_order_fails(self):
        text = self.generator().replace("+ VDD VSS VREFH VREFL", "+ VSS VDD VREFH VREFL", 1)
        with self.assertRaises(SystemExit):
            layout.check_netlist(self.write(text))

    def test_halved_switch_fails(self):
        text = re.sub(r"^(xgain_switch3 .*) w=320u", r"\1 w=160u", self.generator(), flags=re.M)
        with self.assertRaises(SystemExit):
            layout.check_netlist(self.write(text))

    def test_missing_resistor_fails(self):
        text = re.sub(r"^xfine7 .*$", "", self.generator(), flags=re.M)
        with self.assertRaises(SystemExit):
            layout.check_netlist(self.write(text))


if __name__ == "__main__":
    unittest.main()
