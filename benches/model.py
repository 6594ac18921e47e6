#!/usr/bin/env python3
"""Block runs at one corner and sample, the real-number model fed from them, and its figures."""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import adc
import transfer

ROOT = adc.ROOT
MODEL = ROOT / "build" / "rtl" / "konlad_model_run.vvp"
WIRES = ROOT / "build" / "layout" / "konlad_string.wires"
BLOCKS = {
    "plates": ROOT / "benches" / "blocks" / "cmim_density.sp",
    "string": ROOT / "benches" / "blocks" / "string_levels.sp",
    "dac": ROOT / "benches" / "blocks" / "dac_tau.sp",
    "offset": ROOT / "benches" / "blocks" / "comparator_offset.sp",
    "noise": ROOT / "benches" / "noise.sp",
}
SEGMENTS = 64
TAPS = 16
LOADED_SEGMENTS = tuple(range(0, SEGMENTS, 9))  # the string block's loaded sweep, vsegment 0 63 9
TAIL_LSB = (20, 0.5)  # the DAC tail is fitted while its error falls through this range
RAMP_STEPS_PER_LSB = 20
SINE_POINTS = 4096
SINE_CYCLES = 67
SINE_AMPLITUDE = 0.49  # of the span, so the sine stays clear of both end codes


class BenchError(adc.BenchError):
    pass


# Block runs

def block_deck(corner, path, values=None):
    """A block deck with the corner's header and netlists after its title, and its includes made absolute.

    values go in as one .param line after the netlists, for figures that the deck takes from
    the netlist under judgment or from the bridges file.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match and not os.path.isabs(match[1]):
            line = f".include {ROOT / match[1]}"
        body.append(line)
    head = [lines[0], f".include {corner.header}", f".include {corner.netlist}"]
    if values:
        head.append(".param " + " ".join(f"{name}={value:.12g}" for name, value in values.items()))
    return "\n".join([*head, *body, ""])


def block_values(name, plates):
    if name == "offset":
        c_in, c_gain = plates
        return {"c_in": c_in, "c_gain": c_gain, "logic_delay": adc.logic_delay()}
    return None


def run_block(corner, name, values=None):
    folder = corner.folder / f"block_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(block_deck(corner, BLOCKS[name], values))
    # ngspice's notes go to stderr unbuffered and would split a figure's line in a shared log.
    try:
        with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=notes)
    except OSError as error:
        raise BenchError(f"cannot run ngspice in {folder}: {error.strerror}") from None
    text = (folder / "run.log").read_text(errors="replace")
    failure = adc.FAILURE.search(text) or adc.FAILURE.search((folder / "run.err").read_text(errors="replace"))
    if done.returncode or failure:
        reason = failure[0].strip() if failure else f"exit code {done.returncode}"
        raise BenchError(f"block run {name} failed in {folder}: {reason}")
    return folder, adc.parse_measures(text)


def figure(measures, name, block):
    value = measures.get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"block run {block} printed no {name}")
    return value


# History term

def history_term(measures):
    """Per-trial move of the comparator's zero, (sign part, V; part per volt of overdrive, V/V).

    The offset block holds the chain past its zero for a few trials at two overdrives of
    opposite sign and reads how far the zero moved per trial. The model takes the move of one
    trial as sat * sign(d) + lin * d, where d is VIN above the trial level, and the two readings
    fix sat and lin.
    """
    plus_v = figure(measures, "history_plus_v", "offset")
    minus_v = figure(measures, "history_minus_v", "offset")
    plus = figure(measures, "history_plus_uv", "offset") * 1e-6
    minus = figure(measures, "history_minus_uv", "offset") * 1e-6
    if not plus_v > 0 > minus_v:
        raise BenchError(f"the history overdrives {plus_v} and {minus_v} V do not lie either side of zero")
    lin = (plus + minus) / (plus_v + minus_v)
    return plus - lin * plus_v, lin


# String levels

def read_columns(path, count):
    """The value columns of a wrdata file of a DC sweep, one row a segment."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if len(rows) != SEGMENTS or any(len(row) != 2 * count for row in rows):
        raise BenchError(f"{path}: expected {SEGMENTS} rows of {count} sweep and value pairs")
    try:
        return [[float(row[2 * column + 1]) for column in range(count)] for row in rows]
    except ValueError:
        raise BenchError(f"{path}: not a number") from None


def read_pairs(path, meaning):
    """The rows of a two-column wrdata file as pairs of numbers."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if any(len(row) != 2 for row in rows):
        raise BenchError(f"{path}: expected rows of {meaning}")
    try:
        return [(float(row[0]), float(row[1])) for row in rows]
    except ValueError:
        raise BenchError(f"{path}: not a number") from None


def read_loaded(path):
    """VDAC at every fine tap of the loaded segments, one row a segment.

    The sweep moves the fine tap in fractional steps, and only the whole taps are kept.
    """
    points = read_pairs(path, "a fine tap and a level")
    whole = [(tap, level) for tap, level in points if abs(tap - round(tap)) < 1e-6]
    if len(whole) != len(LOADED_SEGMENTS) * TAPS or any(round(tap) != index % TAPS for index, (tap, _) in enumerate(whole)):
        raise BenchError(f"{path}: expected fine taps 0 to {TAPS - 1} in each of {len(LOADED_SEGMENTS)} segments")
    levels = [level for _, level in whole]
    return [levels[TAPS * row:TAPS * (row + 1)] for row in range(len(LOADED_SEGMENTS))]


def leakage_drops(taps, loaded, lsb):
    """Drop from each tap to VDAC with the front end attached, for all 64 segments.

    The drops are measured on the loaded segments and interpolated linearly between them.
    A loaded level more than 2 LSB from its tap belongs to another segment.
    """
    measured = []
    for row, segment in enumerate(LOADED_SEGMENTS):
        drops = [tap - level for tap, level in zip(taps[segment], loaded[row])]
        if any(abs(drop) > 2 * lsb for drop in drops):
            raise BenchError(f"the loaded levels of segment {segment} do not match its taps")
        measured.append(drops)
    result = []
    for segment in range(SEGMENTS):
        upper = next(row for row, point in enumerate(LOADED_SEGMENTS) if point >= segment)
        if LOADED_SEGMENTS[upper] == segment:
            result.append(measured[upper])
            continue
        low, high = LOADED_SEGMENTS[upper - 1], LOADED_SEGMENTS[upper]
        share = (segment - low) / (high - low)
        result.append([below + share * (above - below) for below, above in zip(measured[upper - 1], measured[upper])])
    return result


def read_wires(path=WIRES):
    """Maximum resistance of each string-current path, by name, as the layout script wrote it."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}; run make layout") from None
    wires = {}
    for line in lines:
        words = line.split()
        try:
            wires[words[0]] = float(words[2])
        except (IndexError, ValueError):
            raise BenchError(f"{path}: bad line {line!r}") from None
    return wires


def wire_below(wires, gain_word):
    """Wire resistance below each coarse node's column tap, and along the whole path.

    A column switch meets its node in the middle of the link between two units, and the turns
    at nodes 16, 32 and 48 count as links. Above the array come the feed into the gain ladder,
    the ladder links below the selected node and that node's feed from VREFH.
    """
    def link(node):
        key = "turn_VCM" if node == 16 else f"turn_coarse{node}" if node in (32, 48) else f"link_coarse{node}"
        if key not in wires:
            raise BenchError(f"the wire list has no {key}")
        return wires[key]

    try:
        below = [wires["feed_VREFL"]]
        run = wires["feed_VREFL"]
        for node in range(1, SEGMENTS):
            below.append(run + link(node) / 2)
            run += link(node)
        below.append(run)
        total = run + link(SEGMENTS) + sum(wires[f"link_gain{n}"] for n in range(1, gain_word))
        total += wires[f"feed_VREFH_gain{gain_word}"]
    except KeyError as missing:
        raise BenchError(f"the wire list has no {missing.args[0]}") from None
    return below, total


def string_levels(folder, wires, gain_word, loaded=True):
    """The 1024 levels, VA and VB, each moved for the front end's leakage and for the wire and via
    resistance of the string's path.

    The extraction is capacitance only. At each segment's operating point the string current
    and the resistance below every node follow from the node voltages, so the wires are added
    to that resistance and the fine taps are rescaled between their two coarse nodes.
    """
    taps = read_columns(folder / "string_taps.txt", TAPS)
    nodes = read_columns(folder / "string_nodes.txt", SEGMENTS + 1)
    ends = read_columns(folder / "string_ends.txt", 6)
    span = ends[0][4] - ends[0][2]
    if loaded:
        drops = leakage_drops(taps, read_loaded(folder / "string_loaded.txt"), span / 1024)
    else:
        drops = [[0.0] * TAPS for _ in range(SEGMENTS)]
    below, total = wire_below(wires, gain_word)
    levels, references = [], []
    for segment in range(SEGMENTS):
        va, vb, low_source, low, high_source, _ = ends[segment]
        current = (low - low_source) / 10
        if current <= 0:
            raise BenchError(f"no string current with segment {segment} selected")
        resistance = (high_source - low_source) / current
        current_wired = (high_source - low_source) / (resistance + total)

        def wired(voltage, node_below):
            return low_source + current_wired * ((voltage - low_source) / current + node_below)

        lower, upper = nodes[segment][segment], nodes[segment][segment + 1]
        lower_wired, upper_wired = wired(lower, below[segment]), wired(upper, below[segment + 1])
        scale = (upper_wired - lower_wired) / (upper - lower)
        levels += [lower_wired + (tap - drop - lower) * scale for tap, drop in zip(taps[segment], drops[segment])]
        if segment == 0:
            references = [lower_wired + (va - lower) * scale, lower_wired + (vb - lower) * scale, low]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise BenchError("the string levels do not rise with the code")
    return levels, references


# Front-end capacitors

def cmim_density(measures):
    """Area and perimeter capacitance of cap_cmim, F/um2 and F/um, from the plates block run.

    The kit's typical values are 1.5 fF/um2 and 40 aF/um, and its corners scale the area term
    by 0.9 to 1.1. A density far outside that means that the model's units have changed.
    """
    area = figure(measures, "cmim_area", "plates")
    perimeter = figure(measures, "cmim_perimeter", "plates")
    if not 0.5e-15 < area < 5e-15 or not 0 <= perimeter < 1e-15:
        raise BenchError(f"cap_cmim reads {area:.4g} F/um2 and {perimeter:.4g} F/um, not near 1.5 fF/um2 and 40 aF/um")
    return area, perimeter


def capacitance(width, length, density):
    """cap_cmim from its drawn size in um and the corner's (area, perimeter) density."""
    area, perimeter = density
    return width * length * area + 2 * (width + length) * perimeter


def plate_sizes(netlist, density):
    """Cin and Cg of the konlad_frontend in the netlist that signoff supplies, F."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}") from None
    body = re.search(r"(?ims)^\.subckt\s+konlad_frontend\b(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"{netlist} has no konlad_frontend")
    sizes = {}
    for name in ("xcin", "xcg"):
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", body[1])
        if not match:
            raise BenchError(f"konlad_frontend in {netlist} has no cap_cmim {name}")
        sizes[name] = capacitance(float(match[1]), float(match[2]), density)
    return sizes["xcin"], sizes["xcg"]


def cap_ratio(netlist, density):
    """Cg / Cin."""
    c_in, c_gain = plate_sizes(netlist, density)
    return c_gain / c_in


# DAC time constant

def read_step(path):
    """Time and VDAC from the DAC block's wrdata file."""
    points = read_pairs(path, "a time and a level")
    return [moment for moment, _ in points], [level for _, level in points]


def extrapolated_final(time, value, spacing):
    """Final value of an exponential from three points spacing apart at the end of the waveform."""
    def at(moment):
        index = next(number for number in range(1, len(time)) if time[number] >= moment)
        share = (moment - time[index - 1]) / (time[index] - time[index - 1])
        return value[index - 1] + share * (value[index] - value[index - 1])

    first, second, third = (at(time[-1] - count * spacing) for count in (2, 1, 0))
    curvature = first + third - 2 * second
    if (second - first) * (third - second) <= 0 or abs(curvature) < 1e-12:
        raise BenchError("VDAC is still moving at the end of the step, and not as an exponential")
    return (first * third - second * second) / curvature


def tail_tau(time, value, edge, lsb, upper=TAIL_LSB[0], lower=TAIL_LSB[1]):
    """Time constant of the step's tail, and the fitted window in s after the edge.

    The final value is the last sample, which must have stopped moving. A straight line is
    fitted to log |V - final| from where the error last falls below upper LSB to where it
    first falls below lower LSB.
    """
    if len(time) != len(value) or len(time) < 20:
        raise BenchError(f"{len(time)} times for {len(value)} levels, at least 20 needed")
    if any(not math.isfinite(number) for number in (*time, *value, edge, lsb)) or lsb <= 0:
        raise BenchError("the step holds a value that is not a finite number")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError("the step's time does not increase")
    after = [index for index, moment in enumerate(time) if moment > edge]
    if len(after) < 20:
        raise BenchError("the step has under 20 samples after the clock edge")

    # A tail that still moves at the end of the window takes its final value from three equally
    # spaced points of the exponential, and is fitted at least over the window's second half.
    final = value[-1]
    last = [value[index] for index in after if time[index] >= time[-1] - 0.1 * (time[-1] - edge)]
    moving = max(last) - min(last) > lower * lsb / 4
    if moving:
        final = extrapolated_final(time, value, 0.1 * (time[-1] - edge))

    error = [abs(value[index] - final) / lsb for index in after]
    beyond = [number for number, amount in enumerate(error) if amount > upper]
    if not beyond:
        raise BenchError(f"VDAC never moves {upper} LSB from its final value")
    start = beyond[-1] + 1
    end = next((number for number in range(start, len(error)) if error[number] < lower), None)
    if moving:
        halfway = next(number for number, index in enumerate(after) if time[index] >= (edge + time[-1]) / 2)
        start, end = min(start, halfway), len(error)
    if end is None:
        raise BenchError(f"VDAC does not come within {lower} LSB of its final value")
    if end - start < 10:
        raise BenchError(f"only {end - start} samples between {upper} and {lower} LSB")

    # Least-squares line through log |V - final|
    moments = [time[after[number]] for number in range(start, end)]
    logs = [math.log(error[number]) for number in range(start, end)]
    mean_time, mean_log = sum(moments) / len(moments), sum(logs) / len(logs)
    slope = (sum((moment - mean_time) * (level - mean_log) for moment, level in zip(moments, logs))
             / sum((moment - mean_time) ** 2 for moment in moments))
    if slope >= 0:
        raise BenchError("the step's error does not decay")
    worst = max(abs(level - mean_log - slope * (moment - mean_time)) for moment, level in zip(moments, logs))
    if worst > 0.1:
        raise BenchError(f"the tail is no exponential: the fit misses by {100 * worst:.0f}%")
    return -1 / slope, moments[0] - edge, moments[-1] - edge


# Model

def noise_seed():
    """The model's noise follows the run's mismatch seed, and a run with no mismatch takes 1."""
    text = os.environ.get("SIGNOFF_SEED") or "1"
    if not text.isdigit():
        raise BenchError(f"SIGNOFF_SEED {text!r} is not a whole number")
    return int(text)


def parameters(corner, blocks, words, density):
    folder, string = blocks["string"]
    loaded = figure(string, "loaded", "string") > 0
    levels, (va, vb, vrefl) = string_levels(folder, read_wires(), words[1], loaded)
    dac_folder, dac = blocks["dac"]
    time, vdac = read_step(dac_folder / "dac_step.txt")
    tau, tail_from, tail_to = tail_tau(time, vdac, figure(dac, "clock_edge_ns", "dac") * 1e-9, corner.lsb)
    _, offset = blocks["offset"]
    history_sat, history_lin = history_term(offset)
    c_in, c_gain = plate_sizes(corner.netlist, density)
    chain = ktc = 0.0
    if "noise" in blocks:
        _, noise = blocks["noise"]
        chain = figure(noise, "input_noise_uv", "noise") / math.sqrt(2) * 1e-6
        ktc = figure(noise, "ktc_uv", "noise") * 1e-6
    values = {
        "vrefl": vrefl,
        "vrefh": corner.vrefh,
        "cap_ratio": c_gain / c_in,
        "offset": figure(offset, "offset_uv", "offset") * 1e-6,
        "history_sat": history_sat,
        "history_lin": history_lin,
        "decision_noise": chain,
        "sample_noise": math.hypot(ktc, chain),
        "tau": tau,
        "control_delay": figure(dac, "control_delay_ns", "dac") * 1e-9,
        "table_offset": words[0],
        "table_gain": words[1],
        "seed": noise_seed(),
        "va": va,
        "vb": vb,
        "tail_from": tail_from,
        "tail_to": tail_to,
        "c_in": c_in,
        "c_gain": c_gain,
        "cmim_area": density[0],
    }
    return values, levels


# Printed beside the figures, and not read by the model
REPORTED_ONLY = ("tail_from", "tail_to", "c_in", "c_gain", "cmim_area")


def parameter_text(values, levels):
    lines = [f"{name} {value:.12g}" for name, value in values.items() if name not in REPORTED_ONLY]
    lines += [f"level {code} {level:.12g}" for code, level in enumerate(levels)]
    return "\n".join(lines) + "\n"


def run_model(corner, name, settings, inputs, words):
    """Codes of the model for the inputs, one conversion each."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parameters.txt").write_text(settings)
    (folder / "inputs.txt").write_text("".join(f"{value:.12g}\n" for value in inputs))
    command = ["vvp", "-n", str(MODEL), "+params=parameters.txt", "+inputs=inputs.txt", "+codes=codes.txt",
               f"+offset_word={words[0]}", f"+gain_word={words[1]}"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run the model: {error.strerror}") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout:
        error = next((line for line in done.stdout.splitlines() if line.startswith("FATAL")), f"exit code {done.returncode}")
        raise BenchError(f"model run {name}: {error}")
    try:
        codes = transfer.read_codes(folder / "codes.txt")
        transfer.check_codes(codes, len(inputs))
    except transfer.TransferError as error:
        raise BenchError(f"model run {name}: {error}") from None
    return codes


def block_runs(corner, pool, names=("string", "dac", "offset", "noise")):
    """The corner's cap_cmim density, and the block runs as futures.

    The plates run takes well under a second and comes first, because the offset deck is
    written with Cin and Cg.
    """
    _, measures = run_block(corner, "plates")
    density = cmim_density(measures)
    plates = plate_sizes(corner.netlist, density)
    return density, {name: pool.submit(run_block, corner, name, block_values(name, plates)) for name in names}


def finished(runs):
    return {name: future.result() for name, future in runs.items()}


def print_parameters(corner, values, blocks):
    _, string = blocks["string"]
    print(f"leak_drop_lsb = {figure(string, 'leak_drop_lsb', 'string'):.4g}")
    print(f"loaded_points = {figure(string, 'loaded', 'string'):.0f}")
    print(f"dac_tau_ns = {values['tau'] * 1e9:.4g}")
    print(f"dac_fit_from_ns = {values['tail_from'] * 1e9:.4g}")
    print(f"dac_fit_to_ns = {values['tail_to'] * 1e9:.4g}")
    print(f"control_delay_ns = {values['control_delay'] * 1e9:.4g}")
    print(f"offset_uv = {values['offset'] * 1e6:.4g}")
    print(f"history_sat_uv = {values['history_sat'] * 1e6:.4g}")
    print(f"history_lin_uv_per_v = {values['history_lin'] * 1e6:.4g}")
    noise = math.hypot(values['sample_noise'], values['decision_noise'])
    if noise > 0:
        print(f"noise_lsb = {noise / corner.lsb:.4g}")
    print(f"cmim_area_ff_um2 = {values['cmim_area'] * 1e15:.5g}")
    print(f"c_in_ff = {values['c_in'] * 1e15:.5g}")
    print(f"c_gain_ff = {values['c_gain'] * 1e15:.5g}")
    print(f"cap_ratio = {values['cap_ratio']:.5g}")


# Commands

def command_linearity(corner, arguments, pool):
    # DNL and INL are static figures, taken where each code is as likely as the next, so the
    # ramp runs without noise. With the 0.18 LSB of noise that the model carries at tt, 20
    # conversions a code would scatter the worst code width by about 0.4 LSB.
    words = adc.read_words(arguments.words)
    density, runs = block_runs(corner, pool, ("string", "dac", "offset"))
    blocks = finished(runs)
    values, levels = parameters(corner, blocks, words, density)
    step = corner.lsb / RAMP_STEPS_PER_LSB
    low, high = corner.vrefl - 2 * corner.lsb, corner.vrefh + 2 * corner.lsb
    codes = run_model(corner, "model_ramp", parameter_text(values, levels), transfer.ramp_inputs(low, high, step), words)
    dnl, inl, missing = transfer.linearity(codes, low, step, corner.lsb)
    dnl_codes, inl_codes = transfer.profile(codes, low, step, corner.lsb)
    rows = [f"{code} {dnl_codes[code - 1]:.5f} {inl_codes[code - 1]:.5f}" for code in range(1, 1023)]
    (corner.folder / "linearity.txt").write_text("# code dnl_lsb inl_lsb, INL at the transition into the code\n"
                                                 + "\n".join(rows) + "\n")
    print_parameters(corner, values, blocks)
    print(f"dnl_lsb = {dnl:.4g}")
    print(f"inl_lsb = {inl:.4g}")
    print(f"missing_codes = {missing}")


def command_spectrum(corner, arguments, pool):
    words = adc.read_words(arguments.words)
    density, runs = block_runs(corner, pool)
    blocks = finished(runs)
    values, levels = parameters(corner, blocks, words, density)
    middle, amplitude = (corner.vrefl + corner.vrefh) / 2, SINE_AMPLITUDE * (corner.vrefh - corner.vrefl)
    inputs = transfer.sine_inputs(middle, amplitude, SINE_CYCLES, SINE_POINTS)
    codes = run_model(corner, "model_sine", parameter_text(values, levels), inputs, words)
    spectrum = transfer.spectrum_db(codes)
    (corner.folder / "spectrum.txt").write_text(f"# bin dB, {SINE_CYCLES} cycles in {SINE_POINTS} points\n"
                                                + "".join(f"{index} {value:.3f}\n" for index, value in enumerate(spectrum)))
    print_parameters(corner, values, blocks)
    print(f"sfdr_db = {transfer.sfdr_db(codes, SINE_CYCLES):.4g}")


# Agreement
# The model and the transistors convert the eight DC inputs, which the locked row judges, and
# pairs of inputs a quarter LSB either side of the model's own transitions into six codes: both
# ends of the range, a fine-segment boundary (code 400 is the first tap of segment 25) and the
# three transitions around the major carry. A pair whose transistor codes differ from the
# model's shows a transition that is more than a quarter LSB away from the model's.
BRACKET_CODES = (2, 400, 511, 512, 513, 1022)
BRACKET_LSB = 0.25
SEARCH_LSB = 4
SEARCH_STEPS_PER_LSB = 200

# A deck's first conversion starts from power-up with a full-scale step, so every pair follows one
# of the DC inputs in its deck, mostly one near it. The two DC inputs left over share a deck, so a
# corner still takes 20 conversions and every one is counted.
LEADING_DC = {2: 3, 400: 255, 511: 511, 512: 512, 513: 768, 1022: 1020}


def search_inputs(corner, codes=BRACKET_CODES):
    """A fine ramp around the ideal transition into each code."""
    inputs = []
    for code in codes:
        ideal = corner.level(code - 0.5)
        low, high = ideal - SEARCH_LSB * corner.lsb, ideal + SEARCH_LSB * corner.lsb
        inputs += transfer.ramp_inputs(low, high, corner.lsb / SEARCH_STEPS_PER_LSB)
    return inputs


def model_transitions(inputs, codes, wanted=BRACKET_CODES):
    """The input midway between the last code below each wanted code and the first at or above it."""
    if not wanted or len(inputs) != len(codes) or len(inputs) % len(wanted):
        raise BenchError(f"{len(codes)} model codes for {len(inputs)} search inputs and {len(wanted)} transitions")
    size = len(inputs) // len(wanted)
    found = []
    for index, code in enumerate(wanted):
        window = list(zip(inputs[index * size:(index + 1) * size], codes[index * size:(index + 1) * size]))
        crossings = [position for position in range(1, size)
                     if window[position - 1][1] < code <= window[position][1]]
        if len(crossings) != 1 or window[0][1] >= code or window[-1][1] < code:
            raise BenchError(f"the model has no single transition into code {code} within {SEARCH_LSB} LSB of the ideal")
        position = crossings[0]
        found.append((window[position - 1][0] + window[position][0]) / 2)
    return found


def bracket_pairs(corner, transitions):
    return [[level - BRACKET_LSB * corner.lsb, level + BRACKET_LSB * corner.lsb] for level in transitions]


def agreement_decks(corner, pairs, leading=LEADING_DC):
    """The inputs of each deck as (input, level), where an input is ("dc", code) or ("bracket", code, side)."""
    ahead = [leading.get(code) for code in BRACKET_CODES]
    if len(pairs) != len(BRACKET_CODES) or any(len(pair) != 2 for pair in pairs):
        raise BenchError(f"{len(pairs)} bracket pairs for {len(BRACKET_CODES)} transitions")
    if set(leading) != set(BRACKET_CODES) or len(set(ahead)) != len(ahead) or not set(ahead) <= set(adc.DC_CODES):
        raise BenchError(f"each of the transitions {BRACKET_CODES} needs a DC input of its own ahead of its pair")
    decks = []
    for code, dc_code, (low, high) in zip(BRACKET_CODES, ahead, pairs):
        decks.append([(("dc", dc_code), corner.level(dc_code)),
                      (("bracket", code, 0), low), (("bracket", code, 1), high)])
    rest = [code for code in adc.DC_CODES if code not in ahead]
    if rest:
        decks.append([(("dc", code), corner.level(code)) for code in rest])
    return decks


def regroup(codes, decks):
    """A flat list of codes, in deck order, cut into one list a deck."""
    if len(codes) != sum(len(deck) for deck in decks):
        raise BenchError(f"{len(codes)} codes for {sum(len(deck) for deck in decks)} inputs")
    groups, start = [], 0
    for deck in decks:
        groups.append(codes[start:start + len(deck)])
        start += len(deck)
    return groups


def sort_codes(decks, found):
    """The codes of the DC inputs in the order of adc.DC_CODES, and of the pairs in that of BRACKET_CODES."""
    if len(found) != len(decks) or any(len(codes) != len(deck) for codes, deck in zip(found, decks)):
        raise BenchError(f"{[len(codes) for codes in found]} codes for decks of {[len(deck) for deck in decks]} inputs")
    by_input = {name: code for deck, codes in zip(decks, found) for (name, _), code in zip(deck, codes)}
    if len(by_input) != sum(len(deck) for deck in decks) or len(by_input) != len(adc.DC_CODES) + 2 * len(BRACKET_CODES):
        raise BenchError(f"the decks hold {len(by_input)} distinct inputs, not the {len(adc.DC_CODES)} DC inputs and "
                         f"{len(BRACKET_CODES)} pairs")
    try:
        dc = [by_input[("dc", code)] for code in adc.DC_CODES]
        brackets = [by_input[("bracket", code, side)] for code in BRACKET_CODES for side in (0, 1)]
    except KeyError as missing:
        raise BenchError(f"no deck converts {missing.args[0]}") from None
    return dc, brackets


def bracket_misses(modelled, transistors):
    """Pairs in which any transistor code differs from the model's code."""
    if not modelled or len(modelled) != len(transistors) or len(modelled) % 2:
        raise BenchError(f"{len(modelled)} model codes for {len(transistors)} transistor codes")
    return sum(modelled[index:index + 2] != transistors[index:index + 2] for index in range(0, len(modelled), 2))


def bracket_shifts(modelled, transistors):
    """How far the transistors' transition lies above the model's in each pair, LSB, within a quarter LSB.

    With codes about 1 LSB wide, a transition that has moved up by s LSB lowers the pair's two codes
    by round(2 s) in all. Half that sum therefore places it: 0 is within a quarter LSB of the
    model's, 0.5 a quarter to three quarters above it, and -1 three quarters to 1.25 below it.
    """
    if not modelled or len(modelled) != len(transistors) or len(modelled) % 2:
        raise BenchError(f"{len(modelled)} model codes for {len(transistors)} transistor codes")
    return [(sum(modelled[index:index + 2]) - sum(transistors[index:index + 2])) / 2
            for index in range(0, len(modelled), 2)]


def bracket_sides(shifts):
    """Pairs whose transistor transition lies above the model's quarter LSB, and those below it."""
    if not shifts:
        raise BenchError("no bracket pairs")
    return sum(shift > 0 for shift in shifts), sum(shift < 0 for shift in shifts)


def bracket_verdict(code, shift, modelled, transistors):
    """One line on where the transistors' transition into code lies against the model's."""
    codes = f"transistors {transistors[0]} {transistors[1]}, model {modelled[0]} {modelled[1]}"
    span = f"{abs(shift) - BRACKET_LSB:.2f} to {abs(shift) + BRACKET_LSB:.2f} LSB"
    if shift > 0:
        return f"transition into code {code}: {span} above the model's ({codes})"
    if shift < 0:
        return f"transition into code {code}: {span} below the model's ({codes})"
    if list(modelled) != list(transistors):
        return f"transition into code {code}: codes differ on both sides of it ({codes})"
    return f"transition into code {code}: within {BRACKET_LSB} LSB of the model's ({codes})"


def code_difference(modelled, transistors):
    """Worst |model code - transistor code|."""
    if not modelled or len(modelled) != len(transistors):
        raise BenchError(f"{len(modelled)} model codes for {len(transistors)} transistor codes")
    return max(abs(model_code - code) for model_code, code in zip(modelled, transistors))


def command_agreement(corner, arguments, pool):
    # The transistor runs are noiseless, so the model runs without noise too.
    words = adc.read_words(arguments.words)
    density, runs = block_runs(corner, pool, ("string", "dac", "offset"))
    blocks = finished(runs)
    values, levels = parameters(corner, blocks, words, density)
    settings = parameter_text(values, levels)
    searched = search_inputs(corner)
    transitions = model_transitions(searched, run_model(corner, "model_search", settings, searched, words))
    pairs = bracket_pairs(corner, transitions)
    decks = agreement_decks(corner, pairs)

    # Model first, since it takes a second and a wrong bracket stops the bench
    inputs = [level for deck in decks for _, level in deck]
    modelled = run_model(corner, "model_inputs", settings, inputs, words)
    model_dc, model_pairs = sort_codes(decks, regroup(modelled, decks))
    expected = [code + side for code in BRACKET_CODES for side in (-1, 0)]
    if model_pairs != expected:
        raise BenchError(f"the model gives {model_pairs} on its own brackets, not {expected}")

    converting = [pool.submit(adc.simulate, corner, f"convert_{index}", [level for _, level in deck], words)
                  for index, deck in enumerate(decks)]
    transistor_dc, transistor_pairs = sort_codes(decks, [future.result()[0] for future in converting])
    shifts = bracket_shifts(model_pairs, transistor_pairs)

    print_parameters(corner, values, blocks)
    for code, level in zip(BRACKET_CODES, transitions):
        print(f"model transition into code {code}: {(level - corner.vrefl) / corner.lsb:.3f} LSB above VREFL")
    for code, model_code, found in zip(adc.DC_CODES, model_dc, transistor_dc):
        print(f"input at code {code}: model {model_code}, transistors {found}")
    bracket_inputs = [level for pair in pairs for level in pair]
    for level, model_code, found in zip(bracket_inputs, model_pairs, transistor_pairs):
        print(f"input at {(level - corner.vrefl) / corner.lsb:.3f} LSB: model {model_code}, transistors {found}")
    for index, (code, shift) in enumerate(zip(BRACKET_CODES, shifts)):
        pair = slice(2 * index, 2 * index + 2)
        print(bracket_verdict(code, shift, model_pairs[pair], transistor_pairs[pair]))
    print(f"code_diff_lsb = {code_difference(model_dc, transistor_dc)}")
    print(f"model_bracket_misses = {bracket_misses(model_pairs, transistor_pairs)}")
    above, below = bracket_sides(shifts)
    print(f"bracket_misses_above = {above}")
    print(f"bracket_misses_below = {below}")
    for code, shift in zip(BRACKET_CODES, shifts):
        print(f"bracket_shift_{code}_lsb = {shift:g}")
    adc.print_run_figures()


JOBS_VARIABLE = adc.JOBS_VARIABLE
default_jobs = adc.default_jobs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=("linearity", "agreement", "spectrum"))
    parser.add_argument("--jobs", type=int,
                        help=f"runs at once (default: an eighth of the cores, {JOBS_VARIABLE} at most)")
    parser.add_argument("--words", default=str(adc.WORDS_FILE))
    arguments = parser.parse_args(argv)
    begin = time.monotonic()
    try:
        corner = adc.Corner(os.environ)
        command = {"linearity": command_linearity, "agreement": command_agreement,
                   "spectrum": command_spectrum}[arguments.command]
        jobs = default_jobs() if arguments.jobs is None else arguments.jobs
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            command(corner, arguments, pool)
    except (adc.BenchError, transfer.TransferError) as error:
        print(f"{arguments.command}: {error}", file=sys.stderr)
        return 1
    print(f"bench_wall_s = {time.monotonic() - begin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
