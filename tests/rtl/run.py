#!/usr/bin/env python3
"""Runs the Icarus testbenches and the trim cases; exits non-zero on any failure."""

import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "trim")
BENCHES = ["konlad_sar_tb", "konlad_sar_reset_tb"]
TRIM_NAMES = ["offset_word", "gain_word", "offset_lsb", "gain_lsb"]


def run_vvp(arguments):
    result = subprocess.run(["vvp", "-n"] + arguments, capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout.splitlines(), result.stderr


def check_bench(build, name):
    code, lines, errors = run_vvp([os.path.join(build, name + ".vvp")])
    problems = [line for line in lines if line.startswith("FAIL")]
    if code != 0 and not problems:
        problems.append(f"exit code {code}")
    if errors.strip():
        problems.append("stderr: " + errors.strip())
    summary = lines[-1] if lines else "no output"
    return problems, summary


def parse_values(lines):
    """The four trim lines in their fixed order, or None."""
    if len(lines) != len(TRIM_NAMES):
        return None
    values = []
    for line, name in zip(lines, TRIM_NAMES):
        parts = line.split(" = ")
        if len(parts) != 2 or parts[0] != name:
            return None
        try:
            values.append(float(parts[1]))
        except ValueError:
            return None
    return values


def check_trim_case(trim, fields):
    filename = fields[0]
    code, lines, errors = run_vvp([trim, "+data=" + os.path.join(CASES, filename)])
    problems = []
    if errors.strip():
        problems.append("stderr: " + errors.strip())

    if fields[1] == "ERROR":
        reason = " ".join(fields[2:])
        if code == 0:
            problems.append("exit code 0 on bad input")
        if len(lines) != 1 or not lines[0].startswith("ERROR: ") or reason not in lines[0]:
            problems.append(f"expected one ERROR line containing '{reason}', got {lines}")
        return problems

    if code != 0:
        problems.append(f"exit code {code}")
    values = parse_values(lines)
    if values is None:
        return problems + [f"output not in the expected form: {lines}"]
    offset_word, gain_word = int(fields[1]), int(fields[2])
    offset_lsb, gain_lsb, tolerance = float(fields[3]), float(fields[4]), float(fields[5])
    if values[0] != offset_word or values[1] != gain_word:
        problems.append(f"words {values[0]:.0f} {values[1]:.0f}, expected {offset_word} {gain_word}")
    if abs(values[2] - offset_lsb) > tolerance or abs(values[3] - gain_lsb) > tolerance:
        problems.append(f"offset {values[2]} gain {values[3]} LSB, expected {offset_lsb} {gain_lsb} within {tolerance}")
    return problems


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: run.py BUILD_DIR")
    build = sys.argv[1]
    failed = 0
    total = 0

    for name in BENCHES:
        total += 1
        problems, summary = check_bench(build, name)
        print(("FAIL " if problems else "pass ") + summary)
        for problem in problems:
            print("    " + problem)
        failed += bool(problems)

    trim = os.path.join(build, "konlad_trim.vvp")
    listed = set()
    with open(os.path.join(CASES, "expected.txt")) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            listed.add(fields[0])
            total += 1
            problems = check_trim_case(trim, fields)
            print(("FAIL " if problems else "pass ") + "trim " + fields[0])
            for problem in problems:
                print("    " + problem)
            failed += bool(problems)

    # Every data file must have an expected result
    for filename in sorted(os.listdir(CASES)):
        if filename.endswith(".txt") and filename != "expected.txt" and filename not in listed:
            total += 1
            failed += 1
            print(f"FAIL trim {filename}: no entry in expected.txt")

    print(f"{total - failed} of {total} RTL tests passed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
