import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import adc  # noqa: E402


def corner(folder="/tmp"):
    return adc.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREFL": "0.2", "SIGNOFF_VREFH": "1.0",
                       "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": folder})


def measures_text(found, vdd=1.2):
    """Log lines as the deck prints its measures for a list of codes."""
    text = []
    for index, code in enumerate(found):
        text.append(f"eoc_{index}              =  {vdd:.6e}")
        text.append(f"eocb_{index}             =  {0:.6e}")
        text += [f"bit_{index}_{bit}           =  {vdd * ((code >> bit) & 1):.6e}" for bit in range(10)]
    return "\n".join(text) + "\n"


USAGE_TEXT = "Accepted timepoints = 9120\nRejected timepoints = 1804\n"


def measures_for(found, vdd=1.2):
    """Measures as the deck prints them for a list of codes."""
    return adc.parse_measures(measures_text(found, vdd))


class Readout(unittest.TestCase):
    def test_known_codes(self):
        found = [3, 130, 255, 256, 511, 512, 768, 1020]
        self.assertEqual(adc.codes(measures_for(found), len(found), 1.2), found)

    def test_measure_lines_with_extras(self):
        text = "tpd                 =  5.250992e-11 targ=  1.1e-09 trig=  1.05e-09\nnoise line\nidd_avg = -1.5e-04"
        self.assertEqual(adc.parse_measures(text), {"tpd": 5.250992e-11, "idd_avg": -1.5e-4})

    def test_missing_bit_fails(self):
        measures = measures_for([512])
        del measures["bit_0_3"]
        with self.assertRaises(adc.BenchError):
            adc.codes(measures, 1, 1.2)

    def test_undecided_level_fails(self):
        measures = measures_for([512])
        measures["bit_0_9"] = 0.6
        with self.assertRaises(adc.BenchError):
            adc.codes(measures, 1, 1.2)

    def test_eoc_low_or_long_fails(self):
        for name, level in (("eoc_0", 0.0), ("eocb_0", 1.2)):
            measures = measures_for([512])
            measures[name] = level
            with self.assertRaises(adc.BenchError, msg=name):
                adc.codes(measures, 1, 1.2)

    def test_fewer_conversions_than_asked_fails(self):
        with self.assertRaises(adc.BenchError):
            adc.codes(measures_for([1, 2]), 3, 1.2)


class Error(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(adc.error_lsb([3, 132], [3, 130]), 2)
        self.assertEqual(adc.error_lsb([5, 130], [3, 130]), 2)
        self.assertEqual(adc.error_lsb([1, 131], [3, 130]), 2)

    def test_sign_does_not_cancel(self):
        self.assertEqual(adc.error_lsb([4, 129], [3, 130]), 1)

    def test_count_mismatch_fails(self):
        for found in ([], [3]):
            with self.assertRaises(adc.BenchError):
                adc.error_lsb(found, [3, 130])


class Overrange(unittest.TestCase):
    def test_saturated_rails(self):
        self.assertEqual(adc.saturation_misses([0, 1023], [0, 1023]), 0)

    def test_each_missed_rail_counts_in_either_order(self):
        self.assertEqual(adc.saturation_misses([1, 1023], [0, 1023]), 1)
        self.assertEqual(adc.saturation_misses([0, 1021], [0, 1023]), 1)
        self.assertEqual(adc.saturation_misses([512, 0], [0, 1023]), 2)

    def test_bad_rail_lists_fail(self):
        for found, expected in (([0], [0, 1023]), ([], []), ([3, 1020], [3, 1020])):
            with self.assertRaises(adc.BenchError, msg=str(expected)):
                adc.saturation_misses(found, expected)

    def run_overrange(self, low, high):
        """Figures of the overrange command when the two runs give these codes."""
        import contextlib
        import io
        from unittest import mock
        with tempfile.TemporaryDirectory() as folder:
            words = Path(folder, "words")
            words.write_text(".param trim_offset = 8\n.param trim_gain = 8\n")
            results = {"overrange_low": low, "overrange_high": high}
            out = io.StringIO()
            with mock.patch.object(adc, "run_many", lambda corner, jobs, workers: {name: results[name] for name, _, _ in jobs}), \
                    mock.patch.object(adc, "print_run_figures", lambda: None):
                with contextlib.redirect_stdout(out):
                    adc.command_overrange(corner(folder), adc.argparse.Namespace(words=str(words), jobs=2))
            return adc.parse_measures(out.getvalue())

    def test_figures_in_both_orders(self):
        self.assertEqual(self.run_overrange([0, 1020], [1023, 3]), {"saturation_misses": 0, "recovery_lsb": 0})
        self.assertEqual(self.run_overrange([0, 1018], [1023, 4]), {"saturation_misses": 0, "recovery_lsb": 2})
        self.assertEqual(self.run_overrange([0, 1021], [1023, 1]), {"saturation_misses": 0, "recovery_lsb": 2})
        self.assertEqual(self.run_overrange([2, 1020], [1023, 3]), {"saturation_misses": 1, "recovery_lsb": 0})
        self.assertEqual(self.run_overrange([0, 1020], [1000, 3]), {"saturation_misses": 1, "recovery_lsb": 0})

    def test_inputs_are_the_rails_and_the_far_codes(self):
        here = corner()
        seen = {}

        def record(corner, jobs, workers):
            seen.update({name: levels for name, levels, _ in jobs})
            return {name: [0, 0] for name, _, _ in jobs}

        from unittest import mock
        with tempfile.TemporaryDirectory() as folder:
            words = Path(folder, "words")
            words.write_text(".param trim_offset = 8\n.param trim_gain = 8\n")
            with mock.patch.object(adc, "run_many", record), mock.patch.object(adc, "print_run_figures", lambda: None), \
                    mock.patch("sys.stdout"):
                adc.command_overrange(here, adc.argparse.Namespace(words=str(words), jobs=2))
        self.assertEqual(seen["overrange_low"], [0.0, here.level(1020)])
        self.assertEqual(seen["overrange_high"], [1.2, here.level(3)])

    def test_missing_conversion_fails(self):
        with self.assertRaises(adc.BenchError):
            self.run_overrange([0], [1023, 3])


class Trim(unittest.TestCase):
    def test_locate_moves_against_the_code(self):
        here = corner()
        lsb = here.lsb
        # Code 64 at the ideal transition: the transition lies half an LSB lower
        self.assertAlmostEqual(adc.locate(here, ("low", 64)), here.level(63.5) - 0.5 * lsb, places=12)
        self.assertAlmostEqual(adc.locate(here, ("low", 61)), here.level(63.5) + 2.5 * lsb, places=12)
        self.assertAlmostEqual(adc.locate(here, ("high", 962)), here.level(959.5) - 2.5 * lsb, places=12)

    def test_sweep_on_the_grid_takes_half_an_lsb_each_side(self):
        here = corner()
        estimate = here.level(63)
        levels = adc.sweep_levels(here, estimate)
        self.assertEqual(len(levels), 5)
        self.assertAlmostEqual(levels[0], estimate - here.lsb / 2, places=12)
        self.assertAlmostEqual(levels[-1], estimate + here.lsb / 2, places=12)
        self.assertAlmostEqual(levels[1] - levels[0], here.lsb / 4, places=12)

    def test_sweep_between_grid_points_takes_two_each_side(self):
        here = corner()
        estimate = here.level(959) + 0.1 * here.lsb
        levels = adc.sweep_levels(here, estimate)
        self.assertEqual([level < estimate for level in levels], [True, True, False, False])
        for level in levels:
            quarters = (level - here.vrefl) / here.lsb * 4
            self.assertAlmostEqual(quarters, round(quarters), places=6)

    def test_sweep_reach_below_and_above(self):
        here = corner()
        estimate = here.level(63)
        levels = adc.sweep_levels(here, estimate, 1.0, 0.5)
        self.assertEqual(len(levels), 7)
        self.assertAlmostEqual(levels[0], estimate - here.lsb, places=12)
        self.assertAlmostEqual(levels[-1], estimate + here.lsb / 2, places=12)

    def test_prediction_moves_half_an_lsb_a_word_step(self):
        here = corner()
        figures = {"offset_lsb": 0.36, "gain_lsb": 0.29}
        same = adc.predict(here, figures, (8, 8), (8, 8))
        self.assertAlmostEqual(same["low"], here.level(63.5 + 0.36 + 63.5 * 0.29 / 1024), places=12)
        self.assertAlmostEqual(same["high"], here.level(959.5 + 0.36 + 959.5 * 0.29 / 1024), places=12)
        offset = adc.predict(here, figures, (8, 8), (9, 8))
        for side in ("low", "high"):
            self.assertAlmostEqual((offset[side] - same[side]) / here.lsb, -0.5, places=9)
        gain = adc.predict(here, figures, (8, 8), (8, 10))
        self.assertAlmostEqual((gain["high"] - same["high"]) / here.lsb, -959.5 / 1024, places=9)
        self.assertAlmostEqual((gain["low"] - same["low"]) / here.lsb, -63.5 / 1024, places=9)
        lower = adc.predict(here, figures, (8, 8), (6, 8))
        self.assertAlmostEqual((lower["low"] - same["low"]) / here.lsb, 1.0, places=9)

    def test_prediction_from_garbled_figures_fails(self):
        for figures in ({"offset_lsb": 0.36}, {"offset_lsb": float("nan"), "gain_lsb": 0.1}, None):
            with self.assertRaises(adc.BenchError, msg=str(figures)):
                adc.predict(corner(), figures, (8, 8), (9, 9))

    def test_widen_at_the_end_that_misses(self):
        reach = [0.5, 0.5]
        self.assertIsNone(adc.widen("low", [(0.3, 64), (0.1, 63), (0.2, 63)], reach))
        self.assertEqual(adc.widen("low", [(0.2, 64), (0.1, 64), (0.3, 65)], reach), [1.0, 0.5])
        self.assertEqual(adc.widen("low", [(0.3, 63), (0.1, 62), (0.2, 63)], reach), [0.5, 1.0])
        self.assertEqual(adc.widen("high", [(0.3, 961), (0.1, 960)], [1.0, 0.5]), [1.5, 0.5])
        self.assertEqual(adc.widen("high", [(0.1, 959), (0.3, 958)], [0.5, 1.5]), [0.5, 2.0])
        with self.assertRaises(adc.BenchError):
            adc.widen("low", [], reach)

    def sweep_with(self, transitions, estimates, extra=()):
        """adc.sweep against an ideal converter whose transitions into 64 and 960 lie where given."""
        from unittest import mock
        here = corner()
        calls = []

        def code(level):
            side = "low" if level < 0.6 else "high"
            target = adc.TRIM_TARGETS[side]
            return target - 1 + int(level >= transitions[side])

        def fake(corner, jobs, workers):
            calls.append([name for name, _, _ in jobs])
            return {name: [code(level) for level in levels] for name, levels, _ in jobs}

        with mock.patch.object(adc, "run_many", fake):
            sweeps, results = adc.sweep(here, (8, 8), estimates, 3, extra)
        return here, sweeps, results, calls

    def test_sweep_brackets_in_one_round(self):
        here = corner()
        transitions = {"low": here.level(63.4), "high": here.level(959.6)}
        estimates = {"low": here.level(63.6), "high": here.level(959.6)}
        extra = [("dc_0", [here.level(3)], (8, 8))]
        _, sweeps, results, calls = self.sweep_with(transitions, estimates, extra)
        self.assertEqual(len(calls), 1)
        self.assertIn("dc_0", calls[0])
        self.assertEqual(results["dc_0"], [63])
        self.assertEqual([len(levels) for levels, _ in sweeps.values()], [4, 4])
        self.assertEqual(sweeps["low"][1], [63, 64, 64, 64])
        self.assertEqual(sweeps["high"][1], [959, 959, 960, 960])

    def test_sweep_widens_where_the_transition_lies_beyond(self):
        here = corner()
        transitions = {"low": here.level(63.5) - 0.9 * here.lsb, "high": here.level(959.5) + 0.6 * here.lsb}
        estimates = {"low": here.level(63.5), "high": here.level(959.5)}
        extra = [("dc_0", [here.level(3)], (8, 8))]
        _, sweeps, _, calls = self.sweep_with(transitions, estimates, extra)
        self.assertEqual(len(calls), 2)
        self.assertNotIn("dc_0", calls[1])
        low_levels, low_codes = sweeps["low"]
        high_levels, high_codes = sweeps["high"]
        self.assertEqual((low_codes[0], low_codes[-1]), (63, 64))
        self.assertEqual((high_codes[0], high_codes[-1]), (959, 960))
        self.assertLess(low_levels[0], transitions["low"])
        self.assertGreater(high_levels[-1], transitions["high"])
        for levels in (low_levels, high_levels):
            self.assertEqual(levels, sorted(set(levels)))

    def test_sweep_gives_up_at_its_reach_limit(self):
        here = corner()
        transitions = {"low": here.level(63.5) + 3 * here.lsb, "high": here.level(959.5)}
        estimates = {"low": here.level(63.5), "high": here.level(959.5) + 0.1 * here.lsb}
        _, sweeps, _, calls = self.sweep_with(transitions, estimates)
        self.assertEqual(len(calls), 4)
        levels, found = sweeps["low"]
        self.assertEqual(set(found), {63})
        self.assertAlmostEqual(levels[-1], here.level(63.5) + adc.SWEEP_REACH_LIMIT * here.lsb, places=12)

    def test_words_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "words")
            path.write_text("* generated\n.param trim_offset = 9\n.param trim_gain = 6\n")
            self.assertEqual(adc.read_words(path), (9, 6))
            for text in ("", ".param trim_offset = 9\n", ".param trim_offset = x\n.param trim_gain = 6\n"):
                path.write_text(text)
                with self.assertRaises(adc.BenchError, msg=text):
                    adc.read_words(path)
            with self.assertRaises(adc.BenchError):
                adc.read_words(Path(folder, "none"))


class Deck(unittest.TestCase):
    def test_trim_bits_most_significant_first(self):
        self.assertEqual(adc.bits(8), [1, 0, 0, 0])
        self.assertEqual(adc.bits(3), [0, 0, 1, 1])
        with self.assertRaises(adc.BenchError):
            adc.bits(16)

    def test_input_changes_inside_cycle_one(self):
        points = adc.pwl_input([0.3, 0.5], 0.2, 1.0).split()
        times = [float(value) for value in points[0::2]]
        begin = adc.start_time() + adc.CYCLES * adc.PERIOD
        self.assertAlmostEqual(times[3], begin + 20e-9, delta=1e-12)
        self.assertAlmostEqual(times[4], begin + 120e-9, delta=1e-12)
        self.assertEqual([float(value) for value in points[1::2]], [1.0, 1.0, 0.3, 0.3, 0.5])

    def test_first_input_is_a_full_scale_step_with_stconv(self):
        for first, far in ((0.21, 1.0), (0.99, 0.2)):
            points = adc.pwl_input([first], 0.2, 1.0).split()
            times = [float(value) for value in points[0::2]]
            self.assertEqual([float(value) for value in points[1::2]], [far, far, first])
            self.assertAlmostEqual(times[1], adc.stconv_time(), delta=1e-12)
            self.assertLess(times[2], adc.start_time())

    def test_read_instant_early_in_cycle_thirteen(self):
        self.assertAlmostEqual(adc.read_time(1) - adc.start_time(), (13 + 12) * adc.PERIOD + 20e-9, delta=1e-15)
        settled = adc.logic_delay() + adc.clock_edge()
        self.assertGreater(adc.read_time(0) - adc.start_time() - 12 * adc.PERIOD, 10 * settled)
        self.assertLess(adc.read_time(0) - adc.start_time() - 12 * adc.PERIOD, adc.PERIOD / 10)

    def tran(self, text):
        line = next(line for line in text.splitlines() if line.startswith(".tran"))
        fields = line.split()
        return float(fields[2]), float(fields[4])

    def test_run_stops_after_its_last_read(self):
        stop, step = self.tran(adc.deck(corner(), [0.3, 0.5], (8, 8)))
        self.assertAlmostEqual(stop, adc.read_time(1) + 20e-9, delta=1e-15)
        self.assertAlmostEqual(step, 50e-9, delta=1e-15)

    def test_supply_window_is_simulated_to_its_end(self):
        window = (adc.start_time() + adc.CYCLES * adc.PERIOD, adc.start_time() + 3 * adc.CYCLES * adc.PERIOD)
        stop, _ = self.tran(adc.deck(corner(), [0.3, 0.5, 0.7], (8, 8), window))
        self.assertAlmostEqual(stop, window[1], delta=1e-15)
        self.assertGreater(stop, adc.read_time(2))

    def test_corner_needs_signoff(self):
        with self.assertRaises(adc.BenchError):
            adc.Corner({"SIGNOFF_VDD": "1.2"})


class Retry(unittest.TestCase):
    """simulate() with ngspice replaced by a script of logs, one a call."""

    def setUp(self):
        adc.RUNS.clear()

    def run_with(self, logs):
        calls = []

        def fake_ngspice(folder, stem):
            deck = Path(folder, f"{stem}.sp").read_text()
            calls.append(next(line for line in deck.splitlines() if line.startswith(".options")))
            Path(folder, f"{stem}.log").write_text(logs[len(calls) - 1])
            return 0, 91.25

        logs = [measures_text([2]) + USAGE_TEXT if log == "good" else log for log in logs]
        with tempfile.TemporaryDirectory() as folder:
            logic = Path(folder, "konlad_sar.vvp")
            logic.write_text("")
            saved = adc.ngspice, adc.LOGIC
            adc.ngspice, adc.LOGIC = fake_ngspice, logic
            try:
                return adc.simulate(corner(folder), "job", [0.5], (8, 8))[0], calls
            finally:
                adc.ngspice, adc.LOGIC = saved

    def test_timestep_runs_again_with_the_next_set(self):
        found, calls = self.run_with(["doAnalyses: TRAN:  Timestep too small; time = 1e-05\n", "good"])
        self.assertEqual(found, [2])
        self.assertEqual(calls, [f".options {options}" for options in adc.SOLVER_OPTIONS[:2]])

    def test_third_set_after_two_stops(self):
        stop = "doAnalyses: TRAN:  Timestep too small; time = 5.5e-05\n"
        found, calls = self.run_with([stop, stop, "good"])
        self.assertEqual(found, [2])
        self.assertEqual(calls, [f".options {options}" for options in adc.SOLVER_OPTIONS[:3]])

    def test_first_run_good_needs_no_second(self):
        found, calls = self.run_with(["good"])
        self.assertEqual((found, len(calls)), ([2], 1))
        self.assertEqual([run["retries"] for run in adc.RUNS], [0])

    def test_retries_counted_by_run(self):
        self.run_with(["good"])
        self.run_with(["Timestep too small\n", "Timestep too small\n", "good"])
        self.assertEqual([run["retries"] for run in adc.RUNS], [0, 2])
        out = printed(adc.print_run_figures)
        self.assertIn("solver_retries = 1\n", out)
        self.assertIn("ngspice_cpu_s = 365.0\n", out)
        self.assertIn("run_cpu_s_worst = 273.8\n", out)

    def test_cpu_of_a_real_child(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "run.sp").write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end\n")
            code, cpu = adc.ngspice(Path(folder), "run")
        self.assertEqual(code, 0)
        self.assertGreaterEqual(cpu, 0.0)
        self.assertLess(cpu, 60.0)

    def test_log_without_rusage_fails(self):
        with self.assertRaises(adc.BenchError):
            self.run_with([measures_text([2])])

    def test_no_runs_fails(self):
        with self.assertRaises(adc.BenchError):
            adc.print_run_figures([])


    def test_timestep_under_every_set_fails(self):
        with self.assertRaises(adc.BenchError):
            self.run_with(["Timestep too small\n"] * len(adc.SOLVER_OPTIONS))

    def test_other_error_fails_at_once(self):
        with self.assertRaises(adc.BenchError):
            self.run_with(["Error: unknown subckt\n", "good"])


class Usage(unittest.TestCase):
    def test_known_lines(self):
        self.assertEqual(adc.usage(USAGE_TEXT), {"accepted": 9120, "rejected": 1804})

    def test_garbled_line_fails(self):
        for text in (USAGE_TEXT.replace("9120", "lots"), USAGE_TEXT.replace("Rejected", "Refused")):
            with self.assertRaises(adc.BenchError, msg=text):
                adc.usage(text)


class Stimulus(unittest.TestCase):
    def vectors(self, count=2, words=(9, 6)):
        rows = [line.split() for line in adc.stimulus(count, words).splitlines()]
        return [(float(row[0]), dict(zip(adc.LOGIC_INPUTS, row[1:]))) for row in rows]

    def test_falling_edges_start_the_cycles(self):
        falls = [moment for (moment, state), (_, before) in zip(self.vectors()[1:], self.vectors())
                 if state["clk"] == "0s" and before["clk"] == "1s"]
        self.assertAlmostEqual(falls[0], adc.start_time(), delta=1e-15)
        self.assertAlmostEqual(falls[1] - falls[0], adc.PERIOD, delta=1e-15)
        self.assertGreater(falls[-1], adc.read_time(1))

    def test_reset_then_stconv_before_the_first_falling_edge(self):
        vectors = self.vectors()
        release = next(moment for moment, state in vectors if state["rst_n"] == "1s")
        start = next(moment for moment, state in vectors if state["stconv"] == "1s")
        self.assertAlmostEqual(release, adc.RESET_RELEASE, delta=1e-15)
        self.assertAlmostEqual(start, adc.stconv_time(), delta=1e-15)

    def test_trim_words_most_significant_bit_first(self):
        _, state = self.vectors(words=(9, 6))[0]
        self.assertEqual([state[name] for name in ("to3", "to2", "to1", "to0")], ["1s", "0s", "0s", "1s"])
        self.assertEqual([state[name] for name in ("tg3", "tg2", "tg1", "tg0")], ["0s", "1s", "1s", "0s"])

    def test_times_rise(self):
        moments = [moment for moment, _ in self.vectors()]
        self.assertEqual(moments, sorted(set(moments)))


class AnalogClock(unittest.TestCase):
    def points(self, count=2, edge=1e-10):
        fields = adc.analog_clock(count, edge).split()
        return [(float(fields[index]), fields[index + 1]) for index in range(0, len(fields), 2)]

    def test_edges_at_the_logic_clock_edges(self):
        vectors = Stimulus().vectors()
        clock = [moment for (moment, state), (_, before) in zip(vectors[1:], vectors) if state["clk"] != before["clk"]]
        starts = [moment for moment, _ in self.points()[1::2]]
        self.assertEqual([f"{moment:.15e}" for moment in starts[:len(clock)]], [f"{moment:.15e}" for moment in clock])
        self.assertGreater(starts[-1], adc.read_time(1))

    def test_each_edge_takes_the_given_time(self):
        points = self.points(edge=1e-10)
        for (start, _), (end, _) in zip(points[1::2], points[2::2]):
            self.assertAlmostEqual(end - start, 1e-10, delta=1e-17)

    def test_levels_follow_the_clock(self):
        points = self.points()
        self.assertEqual(points[0], (0.0, "{vdd}"))
        self.assertEqual([level for _, level in points[1:7]], ["{vdd}", "0", "0", "{vdd}", "{vdd}", "0"])

    def test_times_rise(self):
        moments = [moment for moment, _ in self.points()]
        self.assertEqual(moments, sorted(set(moments)))

    def test_edge_read_from_the_bridges(self):
        line = ".model konlad_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=%s t_fall=100p\n"
        self.assertAlmostEqual(adc.clock_edge(line % "100p"), 1e-10, delta=1e-22)
        self.assertAlmostEqual(adc.clock_edge(line % "0.3n"), 3e-10, delta=1e-22)
        self.assertAlmostEqual(adc.clock_edge(), 1e-10, delta=1e-22)

    def test_missing_or_garbled_edge_fails(self):
        for text in ("", ".model konlad_logic_out dac_bridge t_rise=fast\n",
                     ".model konlad_logic_in adc_bridge t_rise=100p\n", "* .model konlad_logic_out dac_bridge t_rise=100p\n"):
            with self.assertRaises(adc.BenchError, msg=text):
                adc.clock_edge(text)


def printed(function, *arguments):
    import contextlib
    import io
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        function(*arguments)
    return out.getvalue()


class Words(unittest.TestCase):
    def run_words(self, text):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder, "trim.log")
            log.write_text(text)
            import contextlib
            import io
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                adc.main(["words", str(log)])
            return out.getvalue()

    def test_words_from_log(self):
        text = self.run_words("trim tt: start\noffset_word = 9\ngain_word = 6\nerror_lsb = 1\n")
        self.assertIn(".param trim_offset = 9\n", text)
        self.assertIn(".param trim_gain = 6\n", text)
        self.assertTrue(text.startswith("* "))

    def test_words_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "words")
            path.write_text(self.run_words("offset_word = 3\ngain_word = 12\n"))
            self.assertEqual(adc.read_words(path), (3, 12))

    def test_bad_logs_fail(self):
        for text in ("offset_word = 9\n", "offset_word = 9.5\ngain_word = 6\n", "offset_word = 16\ngain_word = 6\n", ""):
            self.assertEqual(adc.main(["words", "/nonexistent/trim.log"]), 1)
            with tempfile.TemporaryDirectory() as folder:
                log = Path(folder, "trim.log")
                log.write_text(text)
                self.assertEqual(adc.main(["words", str(log)]), 1)


if __name__ == "__main__":
    unittest.main()
