#!/usr/bin/env python3
"""Figures of konlad_sar from the stock flow's final reports."""
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def section(text, title):
    """Body of one titled section of a final report (title without its stage word)."""
    for part in re.split(r"^=+\n", text, flags=re.M):
        heading = re.match(r"\S+ (.+)\n-+\n", part)
        if heading and heading.group(1) == title:
            return part[heading.end():]
    raise ReportError(f"no section '{title}'")


def worst_slack(text, path_delay):
    """Worst slack in ns and its corner, over the paths that report_checks listed."""
    title = f"report_checks -path_delay {path_delay}"
    paths = re.split(r"^Startpoint: ", section(text, title), flags=re.M)[1:]
    if not paths:
        raise ReportError(f"'{title}' lists no path")
    worst = None
    for path in paths:
        corner = re.search(r"^Corner: (\S+)$", path, re.M)
        slack = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", path, re.M)
        if not corner or not slack:
            raise ReportError(f"'{title}' has a path without a corner or a slack")
        if corner.group(1) not in CORNERS:
            raise ReportError(f"'{title}' has a path at unknown corner {corner.group(1)}")
        value = float(slack.group(1))
        if worst is None or value < worst[0]:
            worst = (value, corner.group(1))
    return worst


def total_power_uw(text):
    """Total power in uW at each corner of the final power report."""
    body = section(text, "report_power")
    parts = re.split(r"^Corner: (\S+)\n", body, flags=re.M)
    found = {}
    for corner, table in zip(parts[1::2], parts[2::2]):
        if corner not in CORNERS:
            raise ReportError(f"power report at unknown corner {corner}")
        if "(Watts)" not in table:
            raise ReportError(f"power at {corner} is not in watts")
        total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", table, re.M)
        try:
            found[corner] = float(total.group(1)) * 1e6
        except (AttributeError, ValueError):
            raise ReportError(f"no total power at {corner}") from None
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ReportError(f"no power report at {', '.join(missing)}")
    return found


def route_violations(log, drc):
    """The detailed router's final violation count, which its DRC report must list."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("no violation count in the routing log")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc, re.M))
    if listed != count:
        raise ReportError(f"routing log counts {count} violations, DRC report lists {listed}")
    return count


def stdcell_area_um2(metrics):
    try:
        value = float(json.loads(metrics)["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError, TypeError):
        raise ReportError("no standard-cell area in the final metrics") from None
    if not math.isfinite(value) or value <= 0:
        raise ReportError(f"standard-cell area {value} is not a positive number")
    return value


def main(argv):
    if len(argv) != 3:
        print("usage: report.py REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    reports, logs = Path(argv[1]), Path(argv[2])

    def setup():
        slack, corner = worst_slack(read(reports / "6_finish.rpt"), "max")
        return f"{slack:.2f}", f"at {corner}"

    def hold():
        slack, corner = worst_slack(read(reports / "6_finish.rpt"), "min")
        return f"{slack:.2f}", f"at {corner}"

    def violations():
        count = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        return f"{count}", None

    def area():
        return f"{stdcell_area_um2(read(logs / '6_report.json')):.2f}", None

    def power():
        totals = total_power_uw(read(reports / "6_finish.rpt"))
        corner = max(totals, key=totals.get)
        return f"{totals[corner]:.2f}", f"at {corner}, the higher of the corners"

    # A figure is printed only when its own report reads cleanly.
    failed = False
    for name, measure in [("setup_slack_ns", setup), ("hold_slack_ns", hold), ("route_violations", violations),
                          ("logic_area_um2", area), ("logic_power_uw", power)]:
        try:
            value, note = measure()
        except ReportError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {value}")
        if note:
            print(f"{name} {note}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
