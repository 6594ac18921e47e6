#!/usr/bin/env python3
"""The datasheet's electrical table in reStructuredText, from signoff's spec/table.md and spec/values.csv."""
import argparse
import csv
import dataclasses
import math
import os
import re
import statistics
import sys
from pathlib import Path

SPEC = Path("build") / "signoff" / "konlad" / "spec"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NAME = re.compile(r"\w[\w.+-]*")
LIMIT = re.compile(r"no limit|at least [^ ,]+|at most [^ ,]+|at least [^ ,]+, at most [^ ,]+")
STATUS = re.compile(r"(met|missed|measured|not measured|pending)( on the \w+)?( \(stretch\))?")
FOOTNOTES = {
    "typical-samples": "Mean of the mismatch samples at {corner}.",
    "typical-several": "Mean of the values at {corner}, where the bench gives more than one.",
    "typical-absent": "Measured only at other corners, so no typical value is given.",
}


class TableError(Exception):
    pass


@dataclasses.dataclass
class Row:
    line: int
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str
    values: list = dataclasses.field(default_factory=list)

    @property
    def measured(self):
        return bool(self.worst)


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def shown(value):
    return f"{value:.5g}" if value else "0"


# table.md

def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line)
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TableError(f"{path} is not text") from None
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise TableError(f"{path} does not begin with the header of signoff's table ({' | '.join(TABLE_HEADER)})")

    rows = []
    for index, line in enumerate(lines[2:], start=3):
        where = f"{path}:{index}"
        if not line.strip():
            raise TableError(f"{where}: empty line")
        if not (line.startswith("| ") and line.endswith(" |")):
            raise TableError(f"{where}: not a table line")
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise TableError(f"{where}: {len(cells)} cells where the header has {len(TABLE_HEADER)}")
        row = Row(index, *cells)
        check_row(row, where)
        rows.append(row)
    if not rows:
        raise TableError(f"{path} holds no row")
    return rows


def check_row(row, where):
    if not row.about:
        raise TableError(f"{where}: the row has no description")
    if not LIMIT.fullmatch(row.limit) or any(number(bar) is None for bar in re.findall(r"at \w+ ([^ ,]+)", row.limit)):
        raise TableError(f"{where}: {row.limit!r} is not a limit")
    if not STATUS.fullmatch(row.status):
        raise TableError(f"{where}: {row.status!r} is not a status")

    figures = [row.worst, row.where, row.least, row.greatest]
    if any(figures) and not all(figures):
        raise TableError(f"{where}: the row gives only part of worst, where, least and greatest")
    for label, text in (("worst", row.worst), ("least", row.least), ("greatest", row.greatest)):
        if text and number(text) is None:
            raise TableError(f"{where}: {label} {text!r} is not a number")
    if row.measured and row.status.startswith("not measured"):
        raise TableError(f"{where}: the row has figures but says it was not measured")
    if not row.measured and not row.status.startswith(("not measured", "pending")):
        raise TableError(f"{where}: the row says '{row.status}' but has no figures")


# values.csv

def read_values(path):
    """The values of each row as (name, [(where, value, unit)]), in the order of the file."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream, strict=True))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise TableError(f"{path} is not a readable CSV file: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")

    groups = []
    for index, cells in enumerate(lines[1:], start=2):
        where = f"{path}:{index}"
        if len(cells) != len(VALUES_HEADER):
            raise TableError(f"{where}: {len(cells)} fields where the header has {len(VALUES_HEADER)}")
        name, place, text, unit, netlist = (cell.strip() for cell in cells)
        if not NAME.fullmatch(name):
            raise TableError(f"{where}: {name!r} is not a row name")
        if not place or not netlist:
            raise TableError(f"{where}: the line has no corner or no netlist")
        value = number(text)
        if value is None:
            raise TableError(f"{where}: {text!r} is not a finite number")
        if not groups or groups[-1][0] != name:
            if name in (group[0] for group in groups):
                raise TableError(f"{where}: the values of row {name} are not together")
            groups.append((name, []))
        groups[-1][1].append((place, value, unit))
    return groups


# Joining the two

def join(rows, groups, table_path, values_path):
    # values.csv names its rows but table.md does not. signoff writes both in the order of its rows, so the
    # measured rows are paired with the groups in turn, and each pair must agree on unit, least, greatest and worst.
    measured = [row for row in rows if row.measured]
    if len(measured) != len(groups):
        raise TableError(f"{table_path} has {len(measured)} measured rows, but {values_path} "
                         f"has values for {len(groups)} rows: the files are not from the same run")
    for row, (name, values) in zip(measured, groups):
        where = f"{table_path}:{row.line} and row {name} of {values_path}"
        numbers = [value for _, value, _ in values]
        units = {unit for _, _, unit in values}
        if units != {row.unit}:
            raise TableError(f"{where}: unit {row.unit!r} against {', '.join(map(repr, sorted(units)))}")
        for label, text, value in (("least", row.least, min(numbers)), ("greatest", row.greatest, max(numbers))):
            if float(text) != float(f"{value:.5g}"):
                raise TableError(f"{where}: {label} is {text} in the table and {value:g} in the values")
        if not any(place == row.where and float(f"{value:.5g}") == float(row.worst) for place, value, _ in values):
            raise TableError(f"{where}: no value {row.worst} at {row.where}")
        row.values = [(place, value) for place, value, _ in values]


# Typical value

def corner_of(place):
    """(corner, plain, sample) of a place such as 'tt', 'tt sample 3', 'tt vdd=1.1' or 'tt, mean of 20 samples'."""
    words = place.split(",")[0].split() or [""]
    sample = len(words) >= 3 and words[-2] == "sample"
    if sample:
        words = words[:-2]
    return words[0], len(words) == 1, sample


def typical(row, corner):
    """(value, footnote) of a measured row. The value is None where the row has no run at the typical corner."""
    # A size is taken from the layout and belongs to no corner.
    if all(place.startswith("the bounding box of ") for place, _ in row.values):
        return row.values[0][1], None

    plain, samples = [], []
    for place, value in row.values:
        name, nominal, sample = corner_of(place)
        if name == corner and nominal:
            (samples if sample else plain).append(value)
    if len(plain) == 1:
        return plain[0], None
    if plain:
        return statistics.fmean(plain), "typical-several"
    if samples:
        return statistics.fmean(samples), "typical-samples"
    return None, "typical-absent"


# reStructuredText

def escaped(text):
    text = re.sub(r"([\\*`|_])", r"\\\1", text)
    # A cell that begins like a list, a comment or a field would be read as one.
    if re.match(r"[-+*]\s|\d+[.)]\s|#[.)]\s|\.\.\s|:", text):
        text = "\\" + text
    return text


def cells_of(row, corner, used):
    """The row's cells, escaped, with a footnote on the typical value where it needs one."""
    if not row.measured:
        return [escaped(cell) for cell in (row.about, row.limit, "", "", "", row.unit, row.status)]
    numbers = [value for _, value in row.values]
    value, footnote = typical(row, corner)
    middle = "" if value is None else shown(value)
    if footnote:
        used.append(footnote)
        middle = f"{middle} [#{footnote}]_".strip()
    return [escaped(row.about), escaped(row.limit), shown(min(numbers)), middle, shown(max(numbers)),
            escaped(row.unit), escaped(row.status)]


def render(rows, sources, corner):
    lines = [f".. Generated by doc/electrical_table.py from {' and '.join(sources)}. Do not edit by hand.", ""]
    lines += [".. list-table:: Electrical characteristics", "   :header-rows: 1", "   :widths: 40 14 8 8 8 6 16", ""]

    used = []
    table = [["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Status"]]
    table += [cells_of(row, corner, used) for row in rows]
    for cells in table:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]

    for footnote in dict.fromkeys(used):
        lines += ["", f".. [#{footnote}] " + FOOTNOTES[footnote].format(corner=escaped(corner))]
    return "\n".join(lines) + "\n"


def relative(path):
    name = os.path.relpath(path)
    return Path(path).as_posix() if name.startswith("..") else Path(name).as_posix()


def write(text, output):
    if output == "-":
        sys.stdout.write(text)
        return
    path = Path(output)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="the .rst file to write, or - for standard output")
    parser.add_argument("--table", default=str(SPEC / "table.md"), help="signoff's table.md (default: %(default)s)")
    parser.add_argument("--values", help="signoff's values.csv (default: the one beside the table)")
    parser.add_argument("--typical", default="tt", help="the corner whose value is typical (default: %(default)s)")
    arguments = parser.parse_args(argv)
    values_path = arguments.values or str(Path(arguments.table).with_name("values.csv"))

    try:
        rows = read_table(arguments.table)
        join(rows, read_values(values_path), arguments.table, values_path)
        text = render(rows, [relative(arguments.table), relative(values_path)], arguments.typical)
        write(text, arguments.output)
    except TableError as error:
        print(f"electrical_table: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"electrical_table: cannot write {arguments.output}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
