import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import adc  # noqa: E402
import model  # noqa: E402
import transfer  # noqa: E402

LSB = 0.8 / 1024
LOW = 0.2 - 2 * LSB
STEP = LSB / 20
RUN = model.MODEL


def ideal_levels():
    return [0.2 + code * LSB for code in range(1024)]


def parameter_text(levels, **values):
    settings = {"vrefl": 0.2, "vrefh": 1.0, "va": 0.2 + 3.5 * LSB, "vb": 0.2 + 4 * LSB}
    settings.update(values)
    lines = [f"{name} {value!r}" for name, value in settings.items()]
    lines += [f"level {code} {level!r}" for code, level in enumerate(levels)]
    return "\n".join(lines) + "\n"


def run_model(inputs, text=None, words=(8, 8)):
    """Codes of the model, or the failed run's output."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "inputs.txt").write_text("".join(f"{value!r}\n" for value in inputs))
        command = ["vvp", "-n", str(RUN), "+inputs=inputs.txt", "+codes=codes.txt",
                   f"+offset_word={words[0]}", f"+gain_word={words[1]}"]
        if text is not None:
            (folder / "parameters.txt").write_text(text)
            command.append("+params=parameters.txt")
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
        if done.returncode or "FATAL" in done.stdout:
            return None, done.stdout
        return transfer.read_codes(folder / "codes.txt"), done.stdout


def ramp_linearity(text=None):
    codes, output = run_model(transfer.ramp_inputs(LOW, 1.0 + 2 * LSB, STEP), text)
    if codes is None:
        raise AssertionError(output)
    return transfer.linearity(codes, LOW, STEP, LSB)


@unittest.skipUnless(RUN.exists(), "build/rtl/konlad_model_run.vvp is missing: run make rtl")
class ModelArithmetic(unittest.TestCase):
    def test_ideal_string_gives_the_ideal_transfer(self):
        inputs = [0.2 + (code + fraction) * LSB for code in (0, 1, 255, 256, 511, 512, 1022, 1023)
                  for fraction in (-0.45, 0.0, 0.45)]
        codes, output = run_model(inputs)
        self.assertIsNotNone(codes, output)
        expected = [max(0, min(1023, round((value - 0.2) / LSB))) for value in inputs]
        self.assertEqual(codes, expected)

    def test_ideal_ramp(self):
        dnl, inl, missing = ramp_linearity(parameter_text(ideal_levels()))
        self.assertLess(dnl, 1e-9)
        self.assertLess(inl, 1e-9)
        self.assertEqual(missing, 0)

    def test_one_tap_moved(self):
        # Level 500 up by 0.3 LSB moves the transition into code 500 up by 0.3 LSB
        levels = ideal_levels()
        levels[500] += 0.3 * LSB
        dnl, inl, missing = ramp_linearity(parameter_text(levels))
        self.assertAlmostEqual(dnl, 0.3, delta=0.002)
        self.assertAlmostEqual(inl, 0.3, delta=0.002)
        self.assertEqual(missing, 0)

    def test_worst_tap_in_both_orders(self):
        for first, second in ((0.2, -0.4), (-0.4, 0.2)):
            levels = ideal_levels()
            levels[300] += first * LSB
            levels[700] += second * LSB
            dnl, inl, _ = ramp_linearity(parameter_text(levels))
            self.assertAlmostEqual(dnl, 0.4, delta=0.002)
            self.assertAlmostEqual(inl, 0.4, delta=0.002)

    def test_offset_sign(self):
        # An offset of +0.3 LSB needs VIN 0.3 LSB higher for the same code
        text = parameter_text(ideal_levels(), offset=0.3 * LSB)
        codes, output = run_model([0.2 + 100.7 * LSB, 0.2 + 100.9 * LSB], text)
        self.assertEqual(codes, [100, 101], output)

    def test_gain_word_compresses_the_span(self):
        # Two gain words above the table's compress the span by 1 LSB, so the transitions near
        # code 1000 come about 0.98 LSB lower in VIN
        text = parameter_text(ideal_levels())
        inputs = [0.2 + 999.3 * LSB, 0.2 + 999.55 * LSB]
        codes, output = run_model(inputs, text, words=(8, 8))
        self.assertEqual(codes, [999, 1000], output)
        codes, output = run_model(inputs, text, words=(8, 10))
        self.assertEqual(codes, [1000, 1001], output)

    def test_offset_word_moves_vb(self):
        # Each offset word is half an LSB of segment 0; word 10 lowers every transition by 1 LSB
        text = parameter_text(ideal_levels())
        codes, output = run_model([0.2 + 99.6 * LSB], text, words=(10, 8))
        self.assertEqual(codes, [101], output)

        # and word 6 raises them by 1 LSB
        codes, output = run_model([0.2 + 99.6 * LSB], text, words=(6, 8))
        self.assertEqual(codes, [99], output)

    def test_history_sign_part_moves_the_end_transitions(self):
        # Eight trials ahead of the deciding one lie on one side, so 0.1 LSB a trial moves the
        # transition into 1022 up by 0.8 LSB and that into 2 down by 0.8 LSB. The MSB decides
        # the transition into 512 with no trial before it.
        text = parameter_text(ideal_levels(), history_sat=0.1 * LSB)
        inputs = [0.2 + value * LSB for value in (1022.2, 1022.4, 0.6, 0.8, 511.45, 511.55)]
        codes, output = run_model(inputs, text)
        self.assertEqual(codes, [1021, 1022, 1, 2, 511, 512], output)
        codes, output = run_model(inputs, parameter_text(ideal_levels()))
        self.assertEqual(codes, [1022, 1022, 1, 1, 511, 512], output)

    def test_history_overdrive_part(self):
        # Ahead of the transition into 1022 the overdrives add up to about 1004 LSB, so 1e-3 V/V
        # moves it up by about 1.01 LSB
        text = parameter_text(ideal_levels(), history_lin=1e-3)
        codes, output = run_model([0.2 + 1022.45 * LSB, 0.2 + 1022.58 * LSB], text)
        self.assertEqual(codes, [1021, 1022], output)

    def test_garbled_parameters_fail(self):
        codes, _ = run_model([0.6], parameter_text(ideal_levels()[:1000]))
        self.assertIsNone(codes)
        codes, _ = run_model([0.6], parameter_text(ideal_levels(), unknown_name=1.0))
        self.assertIsNone(codes)
        codes, _ = run_model([0.6], parameter_text(ideal_levels()).replace("level 7 ", "level 7 x"))
        self.assertIsNone(codes)

    def test_missing_inputs_fail(self):
        codes, _ = run_model([])
        self.assertIsNone(codes)


class Wires(unittest.TestCase):
    def wires(self, link=0.2, turn=0.3, feed=0.1):
        wires = {"feed_VREFL": feed, "turn_VCM": turn, "turn_coarse32": turn, "turn_coarse48": turn}
        wires.update({f"link_coarse{node}": link for node in range(1, 65) if node not in (16, 32, 48)})
        wires.update({f"link_gain{n}": 0.05 for n in range(1, 15)})
        wires.update({f"feed_VREFH_gain{n}": 0.5 for n in range(16)})
        return wires

    def test_path_known_answer(self):
        below, total = model.wire_below(self.wires(), 9)
        self.assertAlmostEqual(below[0], 0.1)
        self.assertAlmostEqual(below[1], 0.1 + 0.1)
        self.assertAlmostEqual(below[16], 0.1 + 15 * 0.2 + 0.15)
        self.assertAlmostEqual(below[64], 0.1 + 60 * 0.2 + 3 * 0.3)
        self.assertAlmostEqual(total, 0.1 + 61 * 0.2 + 3 * 0.3 + 8 * 0.05 + 0.5)

    def test_missing_path_fails(self):
        wires = self.wires()
        del wires["link_coarse40"]
        with self.assertRaises(model.BenchError):
            model.wire_below(wires, 8)

    def write_sweep(self, folder, resistance_per_node, wires):
        """A linear string of 64 equal units between 10-Ohm sources, and its sweep files."""
        low_source, high_source, unit = 0.2, 1.0, 420.0
        total = 2 * 10 + 64 * unit
        current = (high_source - low_source) / total
        nodes = [low_source + current * (10 + unit * node) for node in range(65)]
        taps, ends, node_rows = [], [], []
        for segment in range(64):
            taps.append([nodes[segment] + (nodes[segment + 1] - nodes[segment]) * f / 16 for f in range(16)])
            node_rows.append(nodes)
            ends.append([nodes[0] + 3.5 * LSB, nodes[0] + 4 * LSB, low_source, nodes[0], high_source, nodes[64]])
        for name, rows in (("string_taps.txt", taps), ("string_nodes.txt", node_rows), ("string_ends.txt", ends)):
            (folder / name).write_text("".join(" ".join(f"{segment} {value!r}" for value in row) + "\n"
                                               for segment, row in enumerate(rows)))
        self.write_loaded(folder, taps)
        return nodes, current, total

    def write_loaded(self, folder, taps, drop=lambda segment, tap: 0.0):
        """The loaded sweep in quarter steps of the fine tap, each whole tap lowered by drop LSB."""
        lines = []
        for segment in model.LOADED_SEGMENTS:
            for quarter in range(61):
                tap = min(quarter // 4, 15)
                lines.append(f"{quarter / 4!r} {taps[segment][tap] - drop(segment, tap) * LSB!r}\n")
        (folder / "string_loaded.txt").write_text("".join(lines))

    def test_wires_scale_the_levels(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            wires = self.wires(link=0.0, turn=0.0, feed=0.0)
            wires.update({f"link_gain{n}": 0.0 for n in range(1, 15)})
            wires.update({f"feed_VREFH_gain{n}": 0.0 for n in range(16)})
            nodes, current, total = self.write_sweep(folder, 420.0, wires)
            levels, (va, vb, vrefl) = model.string_levels(folder, wires, 8)
            self.assertAlmostEqual(levels[0], nodes[0], places=12)
            self.assertAlmostEqual(levels[1023], nodes[63] + (nodes[64] - nodes[63]) * 15 / 16, places=12)
            self.assertAlmostEqual(vrefl, nodes[0], places=12)

            # 8.4 Ohm at the VREFH feed alone lowers the current by 8.4 / total and every level with it
            wires["feed_VREFH_gain8"] = 8.4
            levels, _ = model.string_levels(folder, wires, 8)
            shrink = total / (total + 8.4)
            expected = 0.2 + (nodes[40] - 0.2) * shrink
            self.assertAlmostEqual(levels[640], expected, places=12)

            # 4.2 Ohm in the link of node 40 lifts every node above it, and node 40 by half
            wires["feed_VREFH_gain8"] = 0.0
            wires["link_coarse40"] = 4.2
            levels, _ = model.string_levels(folder, wires, 8)
            current_wired = 0.8 / (total + 4.2)
            self.assertAlmostEqual(levels[640], 0.2 + current_wired * (10 + 40 * 420 + 2.1), places=12)
            self.assertAlmostEqual(levels[656], 0.2 + current_wired * (10 + 41 * 420 + 4.2), places=12)

    def test_leakage_drops_interpolate_between_loaded_segments(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            wires = self.wires(link=0.0, turn=0.0, feed=0.0)
            wires.update({f"link_gain{n}": 0.0 for n in range(1, 15)})
            wires.update({f"feed_VREFH_gain{n}": 0.0 for n in range(16)})
            self.write_sweep(folder, 420.0, wires)
            clean, _ = model.string_levels(folder, wires, 8)

            # 0.2 LSB into VDAC at tap 8 of segment 0, falling linearly to 0 at segment 63
            taps = model.read_columns(folder / "string_taps.txt", 16)
            self.write_loaded(folder, taps, lambda segment, tap: -0.2 * (63 - segment) / 63 * (tap == 8))
            levels, _ = model.string_levels(folder, wires, 8)
            for segment in (0, 4, 9, 30, 63):
                moved = (levels[16 * segment + 8] - clean[16 * segment + 8]) / LSB
                self.assertAlmostEqual(moved, 0.2 * (63 - segment) / 63, places=6)
            self.assertAlmostEqual((levels[16 * 30 + 7] - clean[16 * 30 + 7]) / LSB, 0.0, places=9)

    def test_sweep_left_out_leaves_the_levels(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            wires = self.wires()
            self.write_sweep(folder, 420.0, wires)
            clean, _ = model.string_levels(folder, wires, 8, loaded=False)
            taps = model.read_columns(folder / "string_taps.txt", 16)
            self.write_loaded(folder, taps, lambda segment, tap: 0.0)
            levels, _ = model.string_levels(folder, wires, 8)
            self.assertEqual(levels, clean)
            (folder / "string_loaded.txt").unlink()
            self.assertEqual(model.string_levels(folder, wires, 8, loaded=False)[0], clean)
            with self.assertRaises(model.BenchError):
                model.string_levels(folder, wires, 8)

    def test_loaded_sweep_of_another_segment_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.write_sweep(folder, 420.0, self.wires())
            taps = model.read_columns(folder / "string_taps.txt", 16)
            self.write_loaded(folder, taps, lambda segment, tap: 16.0 * (segment == 27))
            with self.assertRaises(model.BenchError):
                model.string_levels(folder, self.wires(), 8)

    def test_short_loaded_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.write_sweep(folder, 420.0, self.wires())
            text = (folder / "string_loaded.txt").read_text().splitlines()
            (folder / "string_loaded.txt").write_text("\n".join(text[:-4]) + "\n")
            with self.assertRaises(model.BenchError):
                model.string_levels(folder, self.wires(), 8)

    def test_garbled_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.write_sweep(folder, 420.0, self.wires())
            text = (folder / "string_taps.txt").read_text().splitlines()
            (folder / "string_taps.txt").write_text("\n".join(text[:-1]) + "\n")
            with self.assertRaises(model.BenchError):
                model.string_levels(folder, self.wires(), 8)

    def test_garbled_wire_list_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "x.wires"
            path.write_text("link_coarse1 0.18 0.22\nlink_coarse2 0.18\n")
            with self.assertRaises(model.BenchError):
                model.read_wires(path)
            with self.assertRaises(model.BenchError):
                model.read_wires(Path(folder) / "none.wires")


TYPICAL_CMIM = (1.5e-15, 0.04e-15)
FRONTEND = ".subckt konlad_frontend VDD VSS\nxcin TOPP in cap_cmim w=20u l=20u\nxcg TOPP gain cap_cmim w=2u l=2u\n.ends\n"


class History(unittest.TestCase):
    def test_known_fit(self):
        measures = {"history_plus_v": 0.1, "history_minus_v": -0.4, "history_plus_uv": 8.0, "history_minus_uv": -13.0}
        sat, lin = model.history_term(measures)
        self.assertAlmostEqual(lin, 5e-6 / 0.3, delta=1e-12)
        self.assertAlmostEqual(sat, 8e-6 - 0.1 * 5e-6 / 0.3, delta=1e-12)

    def test_sign_part_alone_and_swapped(self):
        sat, lin = model.history_term({"history_plus_v": 0.1, "history_minus_v": -0.4,
                                       "history_plus_uv": 5.0, "history_minus_uv": -5.0})
        self.assertAlmostEqual(sat, 5e-6, delta=1e-12)
        self.assertAlmostEqual(lin, 0.0, delta=1e-12)
        sat, lin = model.history_term({"history_plus_v": 0.1, "history_minus_v": -0.4,
                                       "history_plus_uv": -5.0, "history_minus_uv": 5.0})
        self.assertAlmostEqual(sat, -5e-6, delta=1e-12)

    def test_garbled_fails(self):
        good = {"history_plus_v": 0.1, "history_minus_v": -0.4, "history_plus_uv": 8.0, "history_minus_uv": -13.0}
        for change in ({"history_plus_v": -0.1}, {"history_minus_v": 0.2}, {"history_plus_uv": math.nan},
                       {"history_minus_uv": None}):
            measures = {**good, **change}
            measures = {name: value for name, value in measures.items() if value is not None}
            with self.assertRaises(model.BenchError, msg=str(change)):
                model.history_term(measures)


class Helpers(unittest.TestCase):
    def test_cap_ratio_from_the_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cells.spice"
            path.write_text(FRONTEND)
            # (4 * 1.5 + 8 * 0.04) / (400 * 1.5 + 80 * 0.04) fF
            self.assertAlmostEqual(model.cap_ratio(path, TYPICAL_CMIM), 6.32 / 603.2, places=9)
            path.write_text(".subckt konlad_frontend VDD VSS\nxcin TOPP in cap_cmim w=20u l=20u\n.ends\n")
            with self.assertRaises(model.BenchError):
                model.cap_ratio(path, TYPICAL_CMIM)

    def test_plates_follow_the_corner_density(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cells.spice"
            path.write_text(FRONTEND)
            # The area term alone scales: 400 * 1.35 + 80 * 0.04 and 4 * 1.35 + 8 * 0.04 fF
            density = model.cmim_density({"cmim_area": 1.35e-15, "cmim_perimeter": 4e-17})
            c_in, c_gain = model.plate_sizes(path, density)
            self.assertAlmostEqual(c_in, 543.2e-15, delta=1e-20)
            self.assertAlmostEqual(c_gain, 5.72e-15, delta=1e-20)
            c_in, c_gain = model.plate_sizes(path, (1.65e-15, 4e-17))
            self.assertAlmostEqual(c_in, 663.2e-15, delta=1e-20)
            self.assertAlmostEqual(c_gain, 6.92e-15, delta=1e-20)

    def test_garbled_density_fails(self):
        for measures in ({"cmim_area": 1.5e-15}, {"cmim_perimeter": 4e-17}, {},
                         {"cmim_area": 1.5e-3, "cmim_perimeter": 4e-11},
                         {"cmim_area": float("nan"), "cmim_perimeter": 4e-17},
                         {"cmim_area": 1.5e-15, "cmim_perimeter": -4e-17}):
            with self.assertRaises(model.BenchError, msg=str(measures)):
                model.cmim_density(measures)

    def test_block_runs_write_the_offset_deck_with_the_corner_plates(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text(FRONTEND)

            class Corner:
                pass

            Corner.netlist = netlist
            written = {}

            def run_block(corner, name, values=None):
                written[name] = values
                return Path(folder), {"cmim_area": 1.35e-15, "cmim_perimeter": 4e-17}

            original = model.run_block
            model.run_block = run_block
            try:
                with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
                    density, runs = model.block_runs(Corner, pool, ("string", "offset"))
                    model.finished(runs)
            finally:
                model.run_block = original
            self.assertEqual(density, (1.35e-15, 4e-17))
            self.assertEqual(sorted(written), ["offset", "plates", "string"])
            self.assertIsNone(written["string"])
            self.assertAlmostEqual(written["offset"]["c_in"], 543.2e-15, delta=1e-20)
            self.assertAlmostEqual(written["offset"]["c_gain"], 5.72e-15, delta=1e-20)

    def test_plate_sizes_go_into_the_offset_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            netlist = folder / "cells.spice"
            netlist.write_text(FRONTEND)
            c_in, c_gain = model.plate_sizes(netlist, TYPICAL_CMIM)
            self.assertAlmostEqual(c_in, 603.2e-15, delta=1e-20)
            self.assertAlmostEqual(c_gain, 6.32e-15, delta=1e-20)
            deck = folder / "block.sp"
            deck.write_text("Title\n.param c_ratio={c_gain/c_in}\n.end\n")

            class Corner:
                header = folder / "header.spice"

            Corner.netlist = netlist
            lines = model.block_deck(Corner, deck, model.block_values("offset", (c_in, c_gain))).splitlines()
            self.assertEqual(lines[0], "Title")
            self.assertEqual(lines[3], f".param c_in=6.032e-13 c_gain=6.32e-15 logic_delay={adc.logic_delay():.12g}")
            self.assertLess(lines.index(lines[3]), lines.index(".param c_ratio={c_gain/c_in}"))

    def test_offset_deck_opens_az_after_the_bridges_delay(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            bridges = folder / "bridges.sp"
            bridges.write_text("* bridges\n.param logic_delay=2.5n\n")

            class Corner:
                header = folder / "header.spice"
                netlist = folder / "cells.spice"

            original = adc.BRIDGES
            adc.BRIDGES = bridges
            try:
                values = model.block_values("offset", (603.2e-15, 6.32e-15))
            finally:
                adc.BRIDGES = original
            self.assertAlmostEqual(values["logic_delay"], 2.5e-9, delta=1e-18)

            # The delay is defined once, ahead of the timing that uses it
            lines = model.block_deck(Corner, model.BLOCKS["offset"], values).splitlines()
            defined = [number for number, line in enumerate(lines)
                       if re.match(r"(?i)^\.param\b.*\blogic_delay\s*=", line)]
            self.assertEqual(len(defined), 1)
            self.assertIn("logic_delay=2.5e-09", lines[defined[0]])
            timing = next(number for number, line in enumerate(lines) if re.search(r"\bt_az\s*=", line))
            self.assertLess(defined[0], timing)
            self.assertIn("t_az={2*period + half + logic_delay}", lines[timing])

    def test_bridges_delay_known_and_garbled(self):
        self.assertAlmostEqual(adc.logic_delay(".param logic_delay=1n\n"), 1e-9, delta=1e-18)
        self.assertAlmostEqual(adc.logic_delay(".param logic_delay=350p\n"), 350e-12, delta=1e-18)
        for text in ("", ".param logic_delay=\n", ".param logic_delay=fast\n", "* .param logic_delay=1n\n"):
            with self.assertRaises(adc.BenchError, msg=text):
                adc.logic_delay(text)

    def test_code_difference_in_both_orders(self):
        self.assertEqual(model.code_difference([3, 130, 255], [3, 128, 256]), 2)
        self.assertEqual(model.code_difference([3, 128, 256], [3, 130, 255]), 2)
        with self.assertRaises(model.BenchError):
            model.code_difference([3, 130], [3, 130, 255])
        with self.assertRaises(model.BenchError):
            model.code_difference([], [])


class TailFit(unittest.TestCase):
    EDGE = 450e-9

    def step(self, tau, delay=10e-9, size=0.78, end=1.15e-6, final=0.99):
        time = [index * 1e-9 for index in range(int(end / 1e-9) + 1)]
        value = []
        for moment in time:
            elapsed = moment - self.EDGE - delay
            value.append(final - size if elapsed <= 0 else final - size * math.exp(-elapsed / tau))
        return time, value

    def test_known_time_constants(self):
        for tau in (24e-9, 57e-9, 114e-9):
            time, value = self.step(tau, end=self.EDGE + 16 * tau)
            found, start, stop = model.tail_tau(time, value, self.EDGE, LSB)
            self.assertAlmostEqual(found / tau, 1.0, delta=0.02)

            # the window runs from 20 LSB down to 0.5 LSB of the final value
            self.assertAlmostEqual(start, 10e-9 + tau * math.log(0.78 / (20 * LSB)), delta=1.5e-9)
            self.assertAlmostEqual(stop, 10e-9 + tau * math.log(0.78 / (0.5 * LSB)), delta=1.5e-9)

    def test_falling_step(self):
        time, value = self.step(57e-9)
        found, _, _ = model.tail_tau(time, [2 * 0.6 - level for level in value], self.EDGE, LSB)
        self.assertAlmostEqual(found / 57e-9, 1.0, delta=0.02)

    def test_run_too_short_extrapolates(self):
        # At 57 ns the error is still about 1.5 LSB 400 ns after the edge
        time, value = self.step(57e-9, end=self.EDGE + 400e-9)
        found, _, _ = model.tail_tau(time, value, self.EDGE, LSB)
        self.assertAlmostEqual(found / 57e-9, 1.0, delta=0.02)
        with self.assertRaises(model.BenchError):
            model.tail_tau(time[:10], value[:10], self.EDGE, LSB)

    def test_garbled_step_fails(self):
        time, value = self.step(57e-9)
        broken = list(value)
        broken[700] = float("nan")
        with self.assertRaises(model.BenchError):
            model.tail_tau(time, broken, self.EDGE, LSB)
        with self.assertRaises(model.BenchError):
            model.tail_tau(time[:600] + time[599:], value[:600] + value[599:], self.EDGE, LSB)
        noisy = [level + (0.3 * LSB if index % 2 else -0.3 * LSB) for index, level in enumerate(value)]
        noisy[-200:] = [value[-1]] * 200
        with self.assertRaises(model.BenchError):
            model.tail_tau(time, noisy, self.EDGE, LSB)
        with self.assertRaises(model.BenchError):
            model.tail_tau(time, [0.5] * len(time), self.EDGE, LSB)

    def test_slow_tail_takes_an_extrapolated_final_value(self):
        # 400 ns in a 700 ns window, ten times the DAC's own, still moving at the end
        time = [self.EDGE + index * 1e-9 for index in range(-50, 700)]
        value = [0.6 if moment <= self.EDGE else 0.6 - 0.4 * (1 - math.exp(-(moment - self.EDGE) / 400e-9))
                 for moment in time]
        found, _, _ = model.tail_tau(time, value, self.EDGE, LSB)
        self.assertAlmostEqual(found, 400e-9, delta=0.05 * 400e-9)

    def test_ramp_at_the_end_fails(self):
        time = [self.EDGE + index * 1e-9 for index in range(-50, 700)]
        value = [0.6 if moment <= self.EDGE else 0.6 - 0.001 * (moment - self.EDGE) * 1e9 / 700 for moment in time]
        with self.assertRaises(model.BenchError):
            model.tail_tau(time, value, self.EDGE, LSB)

    def test_step_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "dac_step.txt"
            path.write_text(" 0.0 0.2\n 1e-9 0.21\n")
            self.assertEqual(model.read_step(path), ([0.0, 1e-9], [0.2, 0.21]))
            path.write_text(" 0.0 0.2\n 1e-9\n")
            with self.assertRaises(model.BenchError):
                model.read_step(path)
            with self.assertRaises(model.BenchError):
                model.read_step(Path(folder) / "none.txt")


if __name__ == "__main__":
    unittest.main()
