#!/usr/bin/env python3
"""The datasheet's curves: DNL and INL against code, and the output spectrum of a coherent sine."""
import argparse
import io
import math
import re
import sys
from pathlib import Path

WIDTH, HEIGHT, DPI = 8.0, 4.5, 100
LARGEST_PNG = 100_000
SOURCES = ("model", "schematic", "extracted", "layout")


class PlotError(Exception):
    pass


# Reading the bench files

def read_lines(path):
    """The comment on the first line, or "", and the other lines as (line number, words)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PlotError(f"{path} is not text") from None
    skip = int(bool(lines) and lines[0].startswith("#"))
    comment = lines[0][1:].strip() if skip else ""
    rows = [(number, line.split()) for number, line in enumerate(lines[skip:], start=1 + skip) if line.strip()]
    if not rows:
        raise PlotError(f"{path} holds no data")
    return comment, rows


def parse_row(path, number, words, kinds):
    if len(words) != len(kinds):
        raise PlotError(f"{path}:{number}: {len(words)} fields where {len(kinds)} are expected")
    try:
        values = [kind(word) for kind, word in zip(kinds, words)]
    except ValueError:
        raise PlotError(f"{path}:{number}: {' '.join(words)!r} is not {len(kinds)} numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise PlotError(f"{path}:{number}: a value is not finite")
    return values


def read_linearity(path):
    """Codes, DNL and INL in LSB, from lines 'code dnl_lsb inl_lsb'."""
    _, rows = read_lines(path)
    codes, dnl, inl = [], [], []
    for number, words in rows:
        code, step, bow = parse_row(path, number, words, (int, float, float))
        if codes and code != codes[-1] + 1:
            raise PlotError(f"{path}:{number}: code {code} follows code {codes[-1]}")
        codes.append(code)
        dnl.append(step)
        inl.append(bow)
    if len(codes) < 2:
        raise PlotError(f"{path} holds a single code")
    return codes, dnl, inl


def read_spectrum(path):
    """Cycles, points and the level in dB of each bin from DC to Nyquist, from lines 'bin dB'."""
    comment, rows = read_lines(path)
    found = re.search(r"(\d+) cycles in (\d+) points", comment)
    if not found:
        raise PlotError(f"{path} does not begin with a comment such as '# bin dB, 67 cycles in 4096 points'")
    cycles, points = int(found[1]), int(found[2])
    if not 0 < cycles < points // 2:
        raise PlotError(f"{path}: {cycles} cycles in {points} points is not below Nyquist")

    levels = []
    for number, words in rows:
        index, level = parse_row(path, number, words, (int, float))
        if index != len(levels):
            raise PlotError(f"{path}:{number}: bin {index} where bin {len(levels)} is expected")
        levels.append(level)
    if len(levels) != points // 2 + 1:
        raise PlotError(f"{path} has {len(levels)} bins, but {points} points give {points // 2 + 1} from DC to Nyquist")
    return cycles, points, levels


# Figures of merit

def worst(values):
    """Index and value of the largest magnitude."""
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return index, values[index]


def largest_spur(levels, cycles):
    """Bin and level of the largest bin other than DC and the fundamental, as benches/transfer.py takes it for SFDR."""
    spur = max((index for index in range(1, len(levels)) if index != cycles), key=lambda index: levels[index])
    return spur, levels[spur]


# Drawing

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed for this Python (python3 -m venv build/plot-venv && "
                        "build/plot-venv/bin/pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def check_note(note):
    if not any(word in note.lower() for word in SOURCES):
        raise PlotError("the note must say whether the data come from the model, the schematic or an extracted layout")


def save(figure, note, output):
    figure.text(0.01, 0.015, note, fontsize=7.5, color="0.35", ha="left", va="bottom")
    path = Path(output)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".partial.png")

    # The plot is reduced to a palette of 256 colors, which keeps a dense spectrum well under the size
    # limit. Pillow writes no software or time stamp, so the file depends on the data alone.
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE).save(partial, optimize=True)
    size = partial.stat().st_size
    if size > LARGEST_PNG:
        partial.unlink()
        raise PlotError(f"{output} would be {size // 1000} kB, over the {LARGEST_PNG // 1000} kB of a datasheet plot")
    partial.replace(path)


def symmetric(axes, values, least):
    reach = max(max(abs(value) for value in values) * 1.5, least)
    axes.set_ylim(-reach, reach)


def draw_linearity(source, output, title, note):
    check_note(note)
    codes, dnl, inl = read_linearity(source)
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT))
    figure.subplots_adjust(left=0.09, right=0.98, top=0.91, bottom=0.16, hspace=0.12)

    for axes, values, name in ((upper, dnl, "DNL"), (lower, inl, "INL")):
        axes.plot(codes, values, color="tab:blue", linewidth=0.7)
        axes.axhline(0, color="0.5", linewidth=0.6)
        symmetric(axes, values, 0.1)
        axes.set_ylabel(f"{name} (LSB)")
        axes.grid(color="0.9", linewidth=0.6)
        index, value = worst(values)
        axes.plot([codes[index]], [value], "o", color="tab:red", markersize=4)
        axes.text(0.99, 0.93, f"worst |{name}| {abs(value):.3g} LSB at code {codes[index]}", transform=axes.transAxes,
                  ha="right", va="top", fontsize=8.5, bbox={"facecolor": "white", "edgecolor": "0.8", "pad": 2})
    lower.set_xlabel("Code")
    lower.set_xlim(codes[0] - 1, codes[-1] + 1)
    upper.set_title(title, fontsize=11)
    save(figure, note, output)
    plt.close(figure)


def mark(axes, fraction, level, text, marker, color, rise):
    right = fraction > 0.35
    axes.plot([fraction], [level], marker, color=color, markersize=5)
    axes.annotate(text, (fraction, level), xytext=(-8 if right else 8, rise), textcoords="offset points",
                  fontsize=8.5, ha="right" if right else "left", va="top" if rise < 0 else "bottom")


def draw_spectrum(source, output, title, note):
    check_note(note)
    cycles, points, levels = read_spectrum(source)
    spur, spur_level = largest_spur(levels, cycles)
    fundamental = levels[cycles]
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    figure.subplots_adjust(left=0.09, right=0.98, top=0.91, bottom=0.16)

    # DC is left out, because the mid-scale offset of the codes puts it above the fundamental.
    bins = range(1, len(levels))
    fractions = [index / points for index in bins]
    shown = [levels[index] for index in bins]
    floor = sorted(shown)[len(shown) // 100]
    bottom = 10 * math.floor((floor - 10) / 10)
    axes.plot(fractions, shown, color="tab:blue", linewidth=0.6)
    axes.set_ylim(bottom, max(10, fundamental + 10))
    axes.set_xlim(0, 0.5)

    mark(axes, cycles / points, fundamental, f"fundamental, bin {cycles}", "o", "tab:green", -4)
    mark(axes, spur / points, spur_level, f"largest spur, bin {spur}", "v", "tab:red", 6)
    axes.axhline(spur_level, color="tab:red", linewidth=0.6, linestyle="--")
    left = cycles / points > 0.25
    axes.text(0.01 if left else 0.99, 0.95, f"SFDR {fundamental - spur_level:.1f} dB\n{cycles} cycles in {points} points",
              transform=axes.transAxes, ha="left" if left else "right", va="top", fontsize=9,
              bbox={"facecolor": "white", "edgecolor": "0.8", "pad": 3})

    axes.set_xlabel("Frequency / sample rate")
    axes.set_ylabel("dB against the largest bin")
    axes.grid(color="0.9", linewidth=0.6)
    axes.set_title(title, fontsize=11)
    save(figure, note, output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("linearity", "spectrum"))
    parser.add_argument("source", help="linearity.txt or spectrum.txt from the bench's run folder")
    parser.add_argument("output", help="the PNG to write")
    parser.add_argument("--note", required=True,
                        help="the run and corner, and whether the data come from the model, the schematic or an extracted layout")
    parser.add_argument("--title", help="the figure's title")
    arguments = parser.parse_args(argv)

    draw, title = {"linearity": (draw_linearity, "DNL and INL"), "spectrum": (draw_spectrum, "Output spectrum")}[arguments.kind]
    try:
        draw(arguments.source, arguments.output, arguments.title or title, arguments.note)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"plots: cannot write {arguments.output}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
