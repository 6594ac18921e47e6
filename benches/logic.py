#!/usr/bin/env python3
"""Logic bench: the SAR in the ideal real-number model and the reset test, counted as failures."""
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IVERILOG = ["iverilog", "-g2012", "-Wall"]
TIMEOUT = 300  # s, for each tool run
SHOWN = 10  # problems echoed for each testbench

BENCHES = {
    "konlad_logic_tb": ["benches/konlad_logic_tb.sv", "model/konlad_model.sv", "rtl/konlad_sar.sv"],
    "konlad_sar_reset_tb": ["rtl/konlad_sar.sv", "tests/rtl/konlad_sar_reset_tb.sv"],
}


@dataclass
class Count:
    failures: int = 0
    checks: int = 0
    complete: bool = True
    problems: list = field(default_factory=list)

    def add(self, problem, complete=True):
        self.failures += 1
        self.problems.append(problem)
        self.complete = self.complete and complete


def count(name, returncode, stdout, stderr):
    """Failures in one vvp run. A return code of None means the run did not happen.

    Every FAIL line counts, and so does each of these: a missing or garbled summary line, any
    other line, anything on stderr, and a non-zero exit that no FAIL line explains.
    """
    result = Count()
    if returncode is None:
        result.add(f"{name}: did not run", complete=False)
        return result

    lines = [line.rstrip() for line in stdout.splitlines() if line.strip()]
    summary = re.fullmatch(rf"{re.escape(name)}: (?:.*, )?(\d+) failures", lines[-1]) if lines else None
    body = lines[:-1] if summary else lines
    failed = [line for line in body if line.startswith("FAIL")]
    reported = len(failed)

    if summary:
        reported = max(reported, int(summary[1]))
        checks = re.search(r"\b(\d+) checks\b", summary[0])
        if checks:
            result.checks = int(checks[1])
            if result.checks == 0:
                result.add(f"{name}: no checks made")
    else:
        result.add(f"{name}: no summary line", complete=False)
    result.failures += reported
    result.problems += failed

    for line in body:
        if not line.startswith("FAIL"):
            result.add(f"{name}: unexpected output: {line[:200]}")
    if stderr.strip():
        result.add(f"{name}: stderr: {stderr.strip().splitlines()[0][:200]}")
    if returncode != 0 and reported == 0:
        result.add(f"{name}: exit code {returncode} with no failure reported")
    return result


def run(command, log):
    """(return code, stdout, stderr) of a command, its output kept in log; None for a run that never ended."""
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        log.write_text(f"{' '.join(map(str, command))}\n{error}\n")
        return None, "", str(error)
    log.write_text(f"{' '.join(map(str, command))}\n{done.stdout}{done.stderr}")
    return done.returncode, done.stdout, done.stderr


def bench(name, sources, folder):
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    code, _, errors = run(IVERILOG + ["-s", name, "-o", image] + sources, folder / f"{name}.compile.log")
    if code != 0 or not image.exists():
        result = Count()
        result.add(f"{name}: does not compile, see {folder / name}.compile.log", complete=False)
        return result

    # A warning under -Wall is a finding, but the run can still go ahead
    result = count(name, *run(["vvp", "-n", image], folder / f"{name}.log"))
    if errors.strip():
        result.add(f"{name}: compiler warning: {errors.strip().splitlines()[0][:200]}")
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    failures = checks = 0
    complete = True
    for name, sources in BENCHES.items():
        started_children = os.times()
        result = bench(name, sources, folder)
        used = sum(os.times()[2:4]) - sum(started_children[2:4])
        checked = f", {result.checks} checks" if result.checks else ""
        print(f"{name}: {result.failures} failures{checked}, {used:.2f} s CPU")
        for problem in result.problems[:SHOWN]:
            print(f"    {problem}")
        if len(result.problems) > SHOWN:
            print(f"    and {len(result.problems) - SHOWN} more in {folder / name}.log")
        failures += result.failures
        checks += result.checks
        complete = complete and result.complete

    # The figure is judged by its row, so a complete run exits 0 whatever it found. When a testbench
    # could not be compiled or run, or stopped before its summary, the count is only a lower bound,
    # and the exit code says so as well.
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    if not complete:
        print("the count is a lower bound: a testbench did not run to its end", file=sys.stderr)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
