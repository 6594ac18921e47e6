#!/usr/bin/env python3
"""Figures from ngspice wrdata files: settling time, ready time and endpoint INL."""
import argparse
import math
import sys


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Time and one value column for each vector of a wrdata file (columns: t v1 t v2 ...)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path} holds no data")
    width = len(lines[0])
    if width < 2 or width % 2:
        raise MeasureError(f"{path}: expected time and value pairs, found {width} columns")
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != width:
            raise MeasureError(f"{path} line {number}: {len(words)} columns, expected {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number") from None
    if any(not math.isfinite(value) for row in rows for value in row):
        raise MeasureError(f"{path}: a value is not finite")
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return time, [[row[column] for row in rows] for column in range(1, width, 2)]


def _entry_time(time, value, final, band, start, stop):
    """Time at which value enters final +/- band for good inside [start, stop)."""
    last_out = None
    for index in range(start, stop):
        if abs(value[index] - final) > band:
            last_out = index
    if last_out is None:
        return time[start]
    if last_out + 1 >= stop:
        raise MeasureError(f"still outside the band at {time[last_out]:.4g} s, the end of its window")

    # Interpolate between the last sample outside and the first inside
    before, after = abs(value[last_out] - final), abs(value[last_out + 1] - final)
    share = (before - band) / (before - after) if before != after else 0.0
    return time[last_out] + share * (time[last_out + 1] - time[last_out])


def settle_ns(time, value, steps_ns, band):
    """Worst time over the steps from each step instant into final +/- band; final ends each window."""
    if band <= 0:
        raise MeasureError("the band must be positive")
    if not steps_ns or any(later <= earlier for earlier, later in zip(steps_ns, steps_ns[1:])):
        raise MeasureError("steps must be given in increasing order")
    worst = 0.0
    for number, step in enumerate(steps_ns):
        begin = step * 1e-9
        end = steps_ns[number + 1] * 1e-9 if number + 1 < len(steps_ns) else math.inf
        indices = [index for index, moment in enumerate(time) if begin <= moment < end]
        if len(indices) < 10:
            raise MeasureError(f"step at {step} ns has {len(indices)} samples")
        start, stop = indices[0], indices[-1] + 1
        final = value[stop - 1]

        # A window that ends while the node still moves has no final value
        tail = [value[index] for index in indices if time[index] >= time[start] + 0.9 * (time[stop - 1] - time[start])]
        if max(tail) - min(tail) > band / 4:
            raise MeasureError(f"step at {step} ns is still moving at the end of its window")
        worst = max(worst, (_entry_time(time, value, final, band, start, stop) - begin) * 1e9)
    return worst


def ready_us(time, vectors, from_ns, tolerances):
    """Latest time after from_ns at which any vector is outside its band about its last value."""
    if len(tolerances) != len(vectors):
        raise MeasureError(f"{len(tolerances)} tolerances for {len(vectors)} vectors")
    begin = from_ns * 1e-9
    start = next((index for index, moment in enumerate(time) if moment >= begin), None)
    if start is None or len(time) - start < 10:
        raise MeasureError(f"too few samples after {from_ns} ns")
    latest = begin
    for value, (relative, amount) in zip(vectors, tolerances):
        final = value[-1]
        band = amount * abs(final) if relative else amount
        if band <= 0:
            raise MeasureError("a band is zero")
        latest = max(latest, _entry_time(time, value, final, band, start, len(time)))
    return (latest - begin) * 1e6


def parse_tolerance(text):
    """'1%' is relative, '0.01' absolute."""
    try:
        if text.endswith("%"):
            return True, float(text[:-1]) / 100
        return False, float(text)
    except ValueError:
        raise MeasureError(f"bad tolerance {text!r}") from None


def endpoint_inl(levels, span_lsb=1024):
    """Worst |deviation| of the levels from their endpoint line, in units of (last - first) / span_lsb."""
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} levels, need at least 3")
    lsb = (levels[-1] - levels[0]) / span_lsb
    if lsb <= 0:
        raise MeasureError("levels do not rise from first to last")
    count = len(levels) - 1
    return max(abs(level - (levels[0] + (levels[-1] - levels[0]) * index / count)) / lsb
               for index, level in enumerate(levels))


def read_levels(path):
    try:
        with open(path) as handle:
            words = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    try:
        return [float(line[-1]) for line in words]
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    settle = commands.add_parser("settle")
    settle.add_argument("file")
    settle.add_argument("--steps-ns", required=True)
    settle.add_argument("--band", type=float, required=True)
    ready = commands.add_parser("ready")
    ready.add_argument("file")
    ready.add_argument("--from-ns", type=float, required=True)
    ready.add_argument("--tol", required=True)
    inl = commands.add_parser("inl")
    inl.add_argument("file")
    inl.add_argument("--span-lsb", type=float, default=1024)
    inl.add_argument("--name", default="inl_coarse_lsb")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "settle":
            time, vectors = read_wrdata(arguments.file)
            steps = [float(word) for word in arguments.steps_ns.split(",")]
            print(f"settle_ns = {settle_ns(time, vectors[0], steps, arguments.band):.4g}")
        elif arguments.command == "ready":
            time, vectors = read_wrdata(arguments.file)
            tolerances = [parse_tolerance(word) for word in arguments.tol.split(",")]
            print(f"ready_us = {ready_us(time, vectors, arguments.from_ns, tolerances):.4g}")
        else:
            print(f"{arguments.name} = {endpoint_inl(read_levels(arguments.file), arguments.span_lsb):.4g}")
    except (MeasureError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
