import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import report  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"


def checks_section(path_delay, paths):
    """A report_checks section as the final report writes it, one short path per (corner, slack)."""
    text = f"==========\nfinish report_checks -path_delay {path_delay}\n----------\n"
    for corner, slack in paths:
        text += (f"Startpoint: a (rising edge-triggered flip-flop clocked by CLK)\n"
                 f"Endpoint: b (rising edge-triggered flip-flop clocked by CLK)\n"
                 f"Path Group: CLK\nPath Type: {path_delay}\nCorner: {corner}\n\n"
                 f"-----\n{slack:10.2f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n\n")
    return text


def run_main(reports, logs):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = report.main(["report.py", str(reports), str(logs)])
    return status, output.getvalue()


class KnownRun(unittest.TestCase):
    def test_figures_of_the_excerpt(self):
        status, output = run_main(CASES, CASES)
        self.assertEqual(status, 0)
        self.assertEqual(output.splitlines(), [
            "setup_slack_ns = 68.18",
            "hold_slack_ns = 0.18",
            "route_violations = 0",
            "logic_area_um2 = 7155.99",
            "logic_power_uw = 9.29",
        ])

    def test_corners_of_the_excerpt(self):
        text = (CASES / "6_finish.rpt").read_text()
        self.assertEqual(report.worst_slack(text, "max"), (68.18, "slow"))
        self.assertEqual(report.worst_slack(text, "min"), (0.18, "fast"))
        power = report.total_power_uw(text)
        self.assertAlmostEqual(power["slow"], 6.35)
        self.assertAlmostEqual(power["fast"], 9.29)


class WorstSlack(unittest.TestCase):
    def test_slow_worse(self):
        for paths in ([("slow", 0.12), ("fast", 0.40)], [("fast", 0.40), ("slow", 0.12)]):
            with self.subTest(paths=paths):
                self.assertEqual(report.worst_slack(checks_section("min", paths), "min"), (0.12, "slow"))

    def test_fast_worse(self):
        for paths in ([("slow", 3.5), ("fast", -0.25)], [("fast", -0.25), ("slow", 3.5)]):
            with self.subTest(paths=paths):
                self.assertEqual(report.worst_slack(checks_section("max", paths), "max"), (-0.25, "fast"))

    def test_other_section_ignored(self):
        text = checks_section("max", [("slow", 5.0)]) + checks_section("min", [("fast", 0.1)])
        self.assertEqual(report.worst_slack(text, "max"), (5.0, "slow"))


class BadReports(unittest.TestCase):
    def test_missing_reports_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output = run_main(folder, folder)
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")

    def test_truncated_report_fails_only_its_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("5_2_route.log", "5_route_drc.rpt", "6_report.json"):
                shutil.copy(CASES / name, folder)
            text = (CASES / "6_finish.rpt").read_text()
            Path(folder, "6_finish.rpt").write_text(text[:text.index("finish report_checks -path_delay max")])
            status, output = run_main(folder, folder)
        self.assertNotEqual(status, 0)
        self.assertEqual(output.splitlines(), [
            "hold_slack_ns = 0.18",
            "route_violations = 0",
            "logic_area_um2 = 7155.99",
        ])

    def test_path_without_slack_fails(self):
        text = checks_section("max", [("slow", 1.0)]).replace("slack (MET)", "slack (unknown)")
        with self.assertRaises(report.ReportError):
            report.worst_slack(text, "max")

    def test_unknown_corner_fails(self):
        with self.assertRaises(report.ReportError):
            report.worst_slack(checks_section("max", [("typical", 1.0)]), "max")

    def test_one_power_corner_fails(self):
        text = (CASES / "6_finish.rpt").read_text()
        with self.assertRaises(report.ReportError):
            report.total_power_uw(text[:text.index("Corner: fast")])

    def test_garbled_metrics_fail(self):
        for metrics in ('{"finish__design__instance__area": 7155.99}', '{"finish__design__', "",
                        '{"finish__design__instance__area__stdcell": "nan"}'):
            with self.subTest(metrics=metrics), self.assertRaises(report.ReportError):
                report.stdcell_area_um2(metrics)


class RouteViolations(unittest.TestCase):
    # Two of a stopped run's violations, as the router writes its DRC report
    DRC = ("violation type: Metal Spacing\n"
           "\tsrcs: net:_215_ net:net170\n"
           "\tbbox = (87.7400, 100.5200) - (87.9400, 100.7000) on Layer Metal2\n"
           "violation type: Metal Spacing\n"
           "\tsrcs: net:_165_ net:_200_\n"
           "\tbbox = (89.1800, 108.8800) - (89.3800, 109.0550) on Layer Metal2\n")

    def log(self, counts, complete=True):
        lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
        return "\n".join(lines + (["[INFO DRT-0198] Complete detail routing."] if complete else [])) + "\n"

    def test_last_iteration_counts(self):
        self.assertEqual(report.route_violations(self.log([135, 48, 2]), self.DRC), 2)

    def test_count_and_list_must_agree(self):
        with self.assertRaises(report.ReportError):
            report.route_violations(self.log([135, 0]), self.DRC)

    def test_incomplete_routing_fails(self):
        with self.assertRaises(report.ReportError):
            report.route_violations(self.log([135, 48, 2], complete=False), self.DRC)

    def test_log_without_count_fails(self):
        with self.assertRaises(report.ReportError):
            report.route_violations(self.log([]), "")


if __name__ == "__main__":
    unittest.main()
