#!/usr/bin/env python3
"""Whole-converter transistor runs: conversion decks, code readout, trim, DC error, over-range and supply current."""
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 650e3
CYCLES = 13
DC_CODES = (3, 130, 255, 256, 511, 512, 768, 1020)
RAIL_CODES = (0, 1023)
TRIM_TARGETS = {"low": 64, "high": 960}
WORDS_FILE = ROOT / "trim" / "words"
LOGIC = ROOT / "build" / "rtl" / "konlad_sar.vvp"
RAMP = 100e-9  # supplies, references and the bench current rise from zero over this time


class BenchError(Exception):
    pass


# Corner and timing

class Corner:
    def __init__(self, environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vrefl = float(environ["SIGNOFF_VREFL"])
            self.vrefh = float(environ["SIGNOFF_VREFH"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set: run this bench through signoff") from None
        except ValueError as error:
            raise BenchError(f"bad corner value: {error}") from None
        self.lsb = (self.vrefh - self.vrefl) / 1024

    def level(self, code):
        """Input voltage at the centre of a code."""
        return self.vrefl + code * self.lsb


def start_time():
    """First falling clock edge, where STCONV starts cycle 1 from idle."""
    return PERIOD / 2


def stconv_time():
    """STCONV rises 30 ns before the first falling edge, together with the input step."""
    return start_time() - 30e-9


# Read-out
# DOUT and EOC change once, 1.1 ns after the falling edge that starts cycle 13, so each
# conversion is read 20 ns into that cycle and a run stops 20 ns after its last read. Reading in
# the middle of cycle 13 had cost each run the rest of that cycle and one more latch decision.
READ_DELAY = 20e-9
STOP_DELAY = 20e-9


def read_time(index):
    """Early in cycle 13 of conversion index, where EOC is high and DOUT valid."""
    return start_time() + (CYCLES * index + CYCLES - 1) * PERIOD + READ_DELAY


# Decks

def pwl_input(levels, vrefl, vrefh):
    """VIN for each conversion, moved 20 ns into its cycle 1 with a 100 ns ramp.

    The converter idles at the far end of the span, and the first input arrives in one
    10 ns step together with STCONV, so that every run starts with a full-scale step.
    """
    far = vrefh if abs(levels[0] - vrefl) < abs(levels[0] - vrefh) else vrefl
    step = stconv_time()
    points = [f"0 {far:.9f}", f"{step:.12g} {far:.9f}", f"{step + 10e-9:.12g} {levels[0]:.9f}"]
    for index in range(1, len(levels)):
        begin = start_time() + CYCLES * index * PERIOD + 20e-9
        points += [f"{begin:.12g} {levels[index - 1]:.9f}", f"{begin + 100e-9:.12g} {levels[index]:.9f}"]
    return " ".join(points)


def bits(word, width=4):
    if not 0 <= word < 1 << width:
        raise BenchError(f"word {word} does not fit {width} bits")
    return [(word >> bit) & 1 for bit in range(width - 1, -1, -1)]


def ramp(value):
    """A source that rises from zero at power-up.

    The decks start from zero with uic rather than from an operating point, because the
    operating point of the latches and the CMFB loops fails to converge at ss_cold.
    """
    return f"pwl(0 0 {RAMP:.12g} {value})"


# Logic inputs
# CLK, RST_N, STCONV and the trim words reach the logic as logic, from a d_source, so that
# the registers see exact edge times. Bridged from analog sources, every clock edge became an
# event at whatever time step first crossed the bridge threshold.
STIMULUS = "stimulus.txt"
XTRTOL = 7
LOGIC_INPUTS = ("clk", "rst_n", "stconv", "to3", "to2", "to1", "to0", "tg3", "tg2", "tg1", "tg0")
RESET_RELEASE = 200e-9


def clock_edges(count):
    """(time, new level) of every clock edge of count back-to-back conversions.

    The clock starts high and falls at every half period, so that its falling edges are
    at start_time() + k * PERIOD.
    """
    stop = read_time(count - 1) + PERIOD
    edges, edge = [], 1
    while edge * PERIOD / 2 < stop:
        edges.append((edge * PERIOD / 2, (edge + 1) % 2))
        edge += 1
    return edges


def stimulus(count, words):
    """d_source vectors for the logic inputs of count back-to-back conversions."""
    trim = bits(words[0]) + bits(words[1])
    changes = {0.0: {"clk": 1, "rst_n": 0, "stconv": 0}, RESET_RELEASE: {"rst_n": 1}, stconv_time(): {"stconv": 1}}
    for moment, level in clock_edges(count):
        changes.setdefault(moment, {})["clk"] = level
    state = dict(zip(LOGIC_INPUTS, [0, 0, 0] + trim))
    lines = []
    for moment in sorted(changes):
        state.update(changes[moment])
        lines.append(f"{moment:.15e} " + " ".join(f"{state[name]}s" for name in LOGIC_INPUTS))
    return "\n".join(lines) + "\n"


# The clock as an analog waveform
# The latch's clock buffer takes CLK as an analog waveform with the output bridges' edges, from a
# pwl source, so that every clock edge starts and ends on a breakpoint. d_cosim runs the logic at
# the end of every trial step and cannot take that back. With the latch clocked from an output
# bridge inside the converter, ngspice first tried a step of 2 ns after each clock edge, longer
# than the logic's 1 ns output delay, and the bridge's edge began at the first step after the
# clock event and ended on no breakpoint; where Newton failed on such a step, it failed at every
# smaller step down to the minimum and the run stopped 'cause unrecorded'. From the pwl edge,
# ngspice's breakpoint rule holds the first step after a clock edge to a tenth of the edge, and
# every deck that had stopped ran through (design notes).
BRIDGES = ROOT / "spice" / "konlad_bridges.sp"


def bridge_time(pattern, name, text=None):
    """A time in seconds from the bridges file, where pattern's groups are its number and its unit."""
    text = BRIDGES.read_text() if text is None else text
    match = re.search(pattern, text)
    if not match:
        raise BenchError(f"{BRIDGES} has no readable {name}")
    return float(match[1]) * {"p": 1e-12, "n": 1e-9, None: 1.0}[match[2]]


def clock_edge(text=None):
    """Rise time of the logic's output bridges, from the konlad_logic_out model in the bridges file."""
    return bridge_time(r"(?m)^\.model\s+konlad_logic_out\s+dac_bridge\b.*\st_rise\s*=\s*([0-9.]+)(p|n)?(?:\s|$)",
                       "t_rise of konlad_logic_out", text)


def logic_delay(text=None):
    """The logic's clock-to-output delay, from the logic_delay parameter of the bridges file."""
    return bridge_time(r"(?m)^\.param\s+logic_delay\s*=\s*([0-9.]+)(p|n)?\s*$", "logic_delay", text)


def analog_clock(count, edge):
    """pwl points of CLK as an analog waveform, at the logic's clock edges, each taking edge seconds."""
    voltage = {0: "0", 1: "{vdd}"}
    points = ["0 {vdd}"]
    for moment, level in clock_edges(count):
        points += [f"{moment:.15e} {voltage[1 - level]}", f"{moment + edge:.15e} {voltage[level]}"]
    return " ".join(points)


# Time step
# Between the bursts at the clock edges the steps run at the ceiling of .tran. A 50 ns ceiling
# saves a sixth of the time points and moves the comparator's input at the latch instants by
# under 0.3 uV, no more than going from 20 ns down to 10 ns does (design notes).
MAX_STEP = 50e-9


def deck(corner, levels, words, supply_window=None, options=None):
    """Deck text for back-to-back conversions of the given input voltages."""
    options = options or SOLVER_OPTIONS[0]
    stop = read_time(len(levels) - 1) + STOP_DELAY
    if supply_window:
        stop = max(stop, supply_window[1])
    measures = []
    for index in range(len(levels)):
        moment = read_time(index)
        measures.append(f"meas tran eoc_{index} find v(eoc) at={moment:.12g}")
        measures.append(f"meas tran eocb_{index} find v(eoc) at={moment - PERIOD:.12g}")
        measures += [f"meas tran bit_{index}_{bit} find v(dout{bit}) at={moment:.12g}" for bit in range(10)]
    if supply_window:
        measures.append(f"meas tran idd_avg avg i(vdd) from={supply_window[0]:.12g} to={supply_window[1]:.12g}")
    bridges = BRIDGES.read_text()
    saves = " ".join([f"v(dout{bit})" for bit in range(10)] + ["v(eoc)"] + (["i(vdd)"] if supply_window else []))
    return "\n".join([
        f"* Konlad whole converter at {corner.name}, {len(levels)} conversions",
        f".include {corner.header}",
        f".include {corner.netlist}",
        bridges,
        (ROOT / "spice" / "konlad_comparator.sp").read_text(),
        (ROOT / "spice" / "konlad_adc.sp").read_text(),
        f".options {options}",
        f"vdd vdd 0 {ramp('{vdd}')}",
        f"vrefh refh_source 0 {ramp('{vrefh}')}",
        "rrefh refh_source vrefh 10",
        f"vrefl refl_source 0 {ramp('{vrefl}')}",
        "rrefl refl_source vrefl 10",
        f"vin vin_source 0 pwl({pwl_input(levels, corner.vrefl, corner.vrefh)})",
        "rin vin_source vin 1k",
        f"ibias vdd ibias {ramp('5u')}",
        f"vclock_analog clk_analog 0 pwl({analog_clock(len(levels), clock_edge(bridges))})",
        f"astimulus [{' '.join(LOGIC_INPUTS)}] konlad_stimulus",
        f'.model konlad_stimulus d_source(input_file="{STIMULUS}")',
        "xadc vdd 0 vin vrefh vrefl ibias clk clk_analog rst_n stconv to3 to2 to1 to0 tg3 tg2 tg1 tg0",
        "+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc konlad_adc",
        f".save {saves}",
        f".tran 2n {stop:.12g} 0 {MAX_STEP:.12g} uic",
        ".control",
        # XSPICE devices make ngspice cut the truncation tolerance trtol from 7 to 1 for the whole
        # circuit. The converter's analog part needs no more than the default of 7, which saves
        # about two fifths of the CPU with the same codes (design notes).
        f"set xtrtol={XTRTOL}",
        "run",
        *measures,
        "rusage accept rejected",
        ".endc",
        ".end",
        "",
    ])


# Readout

_MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def parse_measures(text):
    """Every 'name = number' line of an ngspice log, by name."""
    found = {}
    for line in text.splitlines():
        match = _MEASURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def codes(measures, count, vdd):
    """The code of each conversion from the DOUT levels at its read instant."""
    result = []
    for index in range(count):
        try:
            eoc, eoc_before = measures[f"eoc_{index}"], measures[f"eocb_{index}"]
            levels = [measures[f"bit_{index}_{bit}"] for bit in range(10)]
        except KeyError as missing:
            raise BenchError(f"conversion {index}: {missing.args[0]} was not measured") from None
        if eoc < 0.9 * vdd or eoc_before > 0.1 * vdd:
            raise BenchError(f"conversion {index}: EOC is not a one-cycle pulse at its read instant")
        code = 0
        for bit, level in enumerate(levels):
            if 0.1 * vdd < level < 0.9 * vdd:
                raise BenchError(f"conversion {index}: DOUT{bit} at {level:.3f} V is no logic level")
            code |= (level > vdd / 2) << bit
        result.append(code)
    return result


def error_lsb(found, expected):
    """Worst |code - ideal| over the DC inputs."""
    if not expected or len(found) != len(expected):
        raise BenchError(f"{len(found)} codes for {len(expected)} inputs")
    return max(abs(code - ideal) for code, ideal in zip(found, expected))


def saturation_misses(found, expected):
    """Rail conversions that do not give the end code of their rail."""
    if not expected or len(found) != len(expected):
        raise BenchError(f"{len(found)} codes for {len(expected)} rail inputs")
    if any(code not in RAIL_CODES for code in expected):
        raise BenchError(f"expected rail codes {expected} are not all 0 or 1023")
    return sum(code != ideal for code, ideal in zip(found, expected))


FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error"
                      r"|unable to open input file|mismatched xspice/co-simulator", re.I | re.M)


# Solver options, tried in turn on a time step too small
# A run that stops on its time step is run again with the next set, every log is kept, and a
# run that stops under all four fails. KLU saves some CPU with the same codes, but it stopped
# more often in CI, so it comes last (design notes).
SOLVER_OPTIONS = ("method=gear reltol=1e-4", "method=gear reltol=1e-4 abstol=1e-13 gmin=1e-15",
                  "method=gear reltol=1e-4 klu", "method=gear reltol=1e-4 klu abstol=1e-13 gmin=1e-15")
TIMESTEP = re.compile(r"timestep too small", re.I)


# Run statistics
# Every run that finishes leaves the solver sets it needed, its CPU and ngspice's count of its
# time points; each command prints them over its runs after its figures. ngspice's own analysis
# time is not used, because it counts the time that a run waits for a core.
RUNS = []
USAGE = {"accepted": re.compile(r"^Accepted timepoints = (\d+)\s*$", re.M),
         "rejected": re.compile(r"^Rejected timepoints = (\d+)\s*$", re.M)}


def usage(text):
    """Accepted and rejected time points from ngspice's rusage lines."""
    found = {}
    for key, pattern in USAGE.items():
        match = pattern.search(text)
        try:
            found[key] = float(match[1])
        except (TypeError, ValueError):
            raise BenchError(f"the log has no readable rusage line for {key}") from None
    return found


def print_run_figures(runs=RUNS):
    """Runs that needed a second solver set, and the CPU of the runs."""
    if not runs:
        raise BenchError("no whole-converter run finished")
    print(f"solver_retries = {sum(1 for run in runs if run['retries'])}")
    print(f"conversions = {sum(run['conversions'] for run in runs)}")
    print(f"ngspice_cpu_s = {sum(run['cpu_s'] for run in runs):.1f}")
    print(f"run_cpu_s_worst = {max(run['cpu_s'] for run in runs):.1f}")
    print(f"rejected_points_worst = {max(run['rejected'] for run in runs):.0f}")


def ngspice(folder, stem):
    """Runs one deck; returns ngspice's exit code and the CPU seconds, user and system, that it took."""
    try:
        with open(folder / f"{stem}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", f"{stem}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            _, status, resources = os.wait4(process.pid, 0)
    except OSError as error:
        raise BenchError(f"cannot run ngspice in {folder}: {error.strerror}") from None
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, resources.ru_utime + resources.ru_stime


def simulate(corner, name, levels, words, supply_window=None):
    """One ngspice run in its own folder; returns the codes and the measures."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copyfile(LOGIC, folder / LOGIC.name)
    except OSError as error:
        raise BenchError(f"cannot copy the logic {LOGIC}: {error.strerror}; run make rtl") from None
    spent = 0.0
    for attempt, options in enumerate(SOLVER_OPTIONS):
        stem = "run" if attempt == 0 else f"run_retry{attempt}"
        (folder / f"{stem}.sp").write_text(deck(corner, levels, words, supply_window, options))
        (folder / STIMULUS).write_text(stimulus(len(levels), words))
        returncode, cpu = ngspice(folder, stem)
        spent += cpu
        text = (folder / f"{stem}.log").read_text(errors="replace")
        failure = FAILURE.search(text)
        if not returncode and not failure:
            break
        reason = failure[0].strip() if failure else f"exit code {returncode}"
        if not (failure and TIMESTEP.search(failure[0])) or attempt + 1 == len(SOLVER_OPTIONS):
            raise BenchError(f"ngspice failed in {folder}: {reason}")
        print(f"{name}: the run with '{options}' stopped on its time step (log kept as {stem}.log), "
              f"so it runs again with '{SOLVER_OPTIONS[attempt + 1]}'", file=sys.stderr)
    measures = parse_measures(text)
    found = codes(measures, len(levels), corner.vdd)
    RUNS.append({"name": name, "retries": attempt, "cpu_s": spent, "conversions": len(levels), **usage(text)})
    return found, measures


def run_many(corner, jobs, workers):
    """Run (name, levels, words) jobs in parallel, one ngspice thread each."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(simulate, corner, name, levels, words) for name, levels, words in jobs}
        return {name: future.result()[0] for name, future in futures.items()}


# Conversions in one ngspice run
# Every run holds at most two, whatever the core count, so that the same decks run on every
# machine and a run that stops on its time step costs little to run again.
RUN_CONVERSIONS = 2


def split(items, size=RUN_CONVERSIONS):
    return [items[start:start + size] for start in range(0, len(items), size)]


# Trim

def read_words(path=WORDS_FILE):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    words = dict(re.findall(r"(?m)^\.param\s+trim_(offset|gain)\s*=\s*(\d+)\s*$", text))
    if set(words) != {"offset", "gain"}:
        raise BenchError(f"{path} lacks trim_offset or trim_gain")
    return int(words["offset"]), int(words["gain"])


# Sweeps
# A sweep takes the points of one grid, VREFL plus whole quarters of an LSB, within half an LSB of
# its estimate, and widens by half an LSB at an end whose code is still on the wrong side of the
# target. The code at the ideal transition places the first estimate within half an LSB, and the
# first sweep moved by half an LSB a word step places the second within about a quarter, so the
# second pass needs no locate run. Points beyond a bracketing sweep add nothing to the trim
# computation's area sum, so the narrow sweep finds the transition that a wide one would.
SIDES = ("low", "high")
SWEEP_REACH = 0.5  # LSB either side of the estimate
SWEEP_WIDENING = 0.5
SWEEP_REACH_LIMIT = 2.0
TRIM_STEP_LSB = 0.5  # one word step, at full scale for the gain word


def sweep_levels(corner, estimate, below=SWEEP_REACH, above=SWEEP_REACH):
    """Grid points from below LSB under the estimate to above LSB over it, rising."""
    quarter = corner.lsb / 4
    first = math.ceil((estimate - below * corner.lsb - corner.vrefl) / quarter - 1e-6)
    last = math.floor((estimate + above * corner.lsb - corner.vrefl) / quarter + 1e-6)
    return [corner.vrefl + index * quarter for index in range(first, last + 1)]


def locate(corner, code):
    """Estimate of the transition into target code from the code found at its ideal voltage."""
    target = corner.level(TRIM_TARGETS[code[0]] - 0.5)
    return target + (TRIM_TARGETS[code[0]] - 0.5 - code[1]) * corner.lsb


def predict(corner, figures, before, after):
    """Transitions into both targets with the words after, from the trim figures found with the words before."""
    try:
        offset = figures["offset_lsb"] - TRIM_STEP_LSB * (after[0] - before[0])
        gain = figures["gain_lsb"] - TRIM_STEP_LSB * (after[1] - before[1])
    except (KeyError, TypeError, IndexError):
        raise BenchError(f"cannot predict the transitions from {figures} and words {before} and {after}") from None
    if not (math.isfinite(offset) and math.isfinite(gain)):
        raise BenchError(f"cannot predict the transitions from {figures}")
    ideal = {side: TRIM_TARGETS[side] - 0.5 for side in SIDES}
    return {side: corner.level(ideal[side] + offset + ideal[side] * gain / 1024) for side in SIDES}


def widen(side, points, reach):
    """New reach of one side's sweep, or None when its codes bracket the target.

    points are (level, code) pairs and reach is [below, above] in LSB. The reach grows at the end
    whose codes do not yet lie on that side of the target, both ends if neither does.
    """
    if not points:
        raise BenchError(f"the {side} sweep has no points")
    target = TRIM_TARGETS[side]
    ordered = sorted(points)
    below = ordered[0][1] >= target
    above = ordered[-1][1] < target
    if not (below or above):
        return None
    return [reach[0] + SWEEP_WIDENING * below, reach[1] + SWEEP_WIDENING * above]


def compute_trim(corner, words, sweeps, name):
    """Run the trim computation on the sweeps; returns its figures."""
    lines = [f"vrefl_uv {corner.vrefl * 1e6:.6f}", f"lsb_uv {corner.lsb * 1e6:.6f}", f"words {words[0]} {words[1]}"]
    for side, (levels, found) in sweeps.items():
        lines += [f"{side} {level * 1e6:.6f} {code}" for level, code in zip(levels, found)]
    data = corner.folder / f"{name}.dat"
    data.write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run(["vvp", "-n", str(ROOT / "build" / "rtl" / "konlad_trim.vvp"), f"+data={data}"],
                              capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run the trim computation: {error.strerror}") from None
    figures = parse_measures(done.stdout)
    wanted = ("offset_word", "gain_word", "offset_lsb", "gain_lsb")
    if done.returncode or any(key not in figures for key in wanted):
        error = next((line for line in done.stdout.splitlines() if line.startswith("ERROR")), f"exit code {done.returncode}")
        raise BenchError(f"trim computation on {data}: {error}")
    return {key: figures[key] for key in wanted}


def sweep(corner, words, estimates, workers, extra=()):
    """Sweep across both transitions from their estimates; extra jobs share the first round's runs.

    Returns the sweeps as {side: (levels, codes)}, rising, and the codes of every job by name.
    """
    reach = {side: [SWEEP_REACH, SWEEP_REACH] for side in SIDES}
    points = {side: [] for side in SIDES}
    fresh = {side: sweep_levels(corner, estimates[side]) for side in SIDES}
    results = {}
    for round_index in range(int((SWEEP_REACH_LIMIT - SWEEP_REACH) / SWEEP_WIDENING) + 1):
        flat = [(side, level) for side in SIDES for level in fresh[side]]
        chunks = split(flat)
        prefix = f"sweep_{words[0]}_{words[1]}" + (f"_wider{round_index}" if round_index else "")
        jobs = [(f"{prefix}_{index}", [level for _, level in chunk], words) for index, chunk in enumerate(chunks)]
        results.update(run_many(corner, jobs + (list(extra) if round_index == 0 else []), workers))
        for (name, _, _), chunk in zip(jobs, chunks):
            for (side, level), code in zip(chunk, results[name]):
                points[side].append((level, code))
        fresh = {side: [] for side in SIDES}
        for side in SIDES:
            wider = widen(side, points[side], reach[side])
            if wider is None or max(wider) > SWEEP_REACH_LIMIT:
                continue
            reach[side] = wider
            taken = {round((level - corner.vrefl) / corner.lsb * 4) for level, _ in points[side]}
            fresh[side] = [level for level in sweep_levels(corner, estimates[side], *wider)
                           if round((level - corner.vrefl) / corner.lsb * 4) not in taken]
        if not any(fresh.values()):
            break
    sweeps = {}
    for side in SIDES:
        ordered = sorted(points[side])
        sweeps[side] = ([level for level, _ in ordered], [code for _, code in ordered])
    return sweeps, results


def trim(corner, workers):
    nominal = (8, 8)
    located = run_many(corner, [(f"locate_{nominal[0]}_{nominal[1]}",
                                 [corner.level(TRIM_TARGETS[side] - 0.5) for side in SIDES], nominal)], 1)
    found = next(iter(located.values()))
    estimates = {side: locate(corner, (side, code)) for side, code in zip(SIDES, found)}
    sweeps, _ = sweep(corner, nominal, estimates, workers)
    before = compute_trim(corner, nominal, sweeps, f"trim_{nominal[0]}_{nominal[1]}")
    words = (int(before["offset_word"]), int(before["gain_word"]))

    # Second pass with the words found, beside the DC inputs
    inputs = [corner.level(code) for code in DC_CODES]
    dc_jobs = [(f"dc_{index}", chunk, words) for index, chunk in enumerate(split(inputs))]
    sweeps, results = sweep(corner, words, predict(corner, before, nominal, words), workers, extra=dc_jobs)
    after = compute_trim(corner, words, sweeps, f"trim_{words[0]}_{words[1]}")
    found = [code for name, _, _ in dc_jobs for code in results[name]]
    return words, before, after, found


# Commands

def command_trim(corner, arguments):
    words, before, after, found = trim(corner, arguments.jobs)
    print(f"offset_word = {words[0]}")
    print(f"gain_word = {words[1]}")
    print(f"offset_before_lsb = {before['offset_lsb']:.4g}")
    print(f"gain_before_lsb = {before['gain_lsb']:.4g}")
    print(f"offset_after_lsb = {after['offset_lsb']:.4g}")
    print(f"gain_after_lsb = {after['gain_lsb']:.4g}")
    for ideal, code in zip(DC_CODES, found):
        print(f"input at code {ideal}: {code}")
    print(f"error_lsb = {error_lsb(found, DC_CODES)}")
    print_run_figures()
    production = read_words(arguments.words)
    if production != words:
        print(f"trim: found words {words[0]} {words[1]}, {arguments.words} holds {production[0]} {production[1]}; "
              "run 'make trim'", file=sys.stderr)
        return 1
    return 0


def command_convert(corner, arguments):
    words = read_words(arguments.words)
    targets = arguments.codes or DC_CODES
    inputs = [corner.level(code) for code in targets]
    jobs = [(f"convert_{index}", chunk, words) for index, chunk in enumerate(split(inputs))]
    results = run_many(corner, jobs, arguments.jobs)
    found = [code for name, _, _ in jobs for code in results[name]]
    for ideal, code in zip(targets, found):
        print(f"input at code {ideal}: {code}")
    print(f"error_lsb = {error_lsb(found, targets)}")
    print_run_figures()
    return 0


def command_supply(corner, arguments):
    # Two conversions after the first, at mid-scale and near full scale
    levels = [corner.level(512), corner.level(300), corner.level(900)]
    window = (start_time() + CYCLES * PERIOD, start_time() + 3 * CYCLES * PERIOD)
    _, measures = simulate(corner, "supply", levels, read_words(arguments.words), window)
    if "idd_avg" not in measures:
        raise BenchError("the supply current was not measured")
    print(f"idd_ua = {-measures['idd_avg'] * 1e6:.4g}")
    print_run_figures()
    return 0


def command_overrange(corner, arguments):
    # Each rail is followed by an input at the far end of the span, so that the next
    # conversion also takes the largest sampling kick.
    words = read_words(arguments.words)
    runs = {"overrange_low": ((0.0, RAIL_CODES[0]), (corner.level(1020), 1020)),
            "overrange_high": ((corner.vdd, RAIL_CODES[1]), (corner.level(3), 3))}
    jobs = [(name, [level for level, _ in pair], words) for name, pair in runs.items()]
    results = run_many(corner, jobs, arguments.jobs)
    rails, rail_codes, after, after_codes = [], [], [], []
    for name, ((rail_level, rail_code), (level, code)) in runs.items():
        found = results[name]
        if len(found) != 2:
            raise BenchError(f"{name}: {len(found)} codes for 2 conversions")
        print(f"input at {rail_level:.4g} V: {found[0]}")
        print(f"input at code {code} after it: {found[1]}")
        rails.append(found[0])
        rail_codes.append(rail_code)
        after.append(found[1])
        after_codes.append(code)
    print(f"saturation_misses = {saturation_misses(rails, rail_codes)}")
    print(f"recovery_lsb = {error_lsb(after, after_codes)}")
    print_run_figures()
    return 0


def command_words(arguments):
    """trim/words text from the log of a trim bench run."""
    try:
        text = Path(arguments.log).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {arguments.log}: {error.strerror}") from None
    found = parse_measures(text)
    words = []
    for key in ("offset_word", "gain_word"):
        value = found.get(key)
        if value is None or value != int(value) or not 0 <= value <= 15:
            raise BenchError(f"{arguments.log} holds no valid {key}")
        words.append(int(value))
    print("* Production trim words, generated by 'make trim' from the trim bench at tt; do not edit")
    print(f".param trim_offset = {words[0]}")
    print(f".param trim_gain = {words[1]}")
    return 0


def cores():
    """Cores this process may run on, as nproc counts them."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


# Parallel runs
# signoff runs as many bench runs at once as there are cores, so a bench takes an eighth of
# them. With three quarters, a CI run on 8 cores kept about 17 processes runnable, and the
# agreement bench at tt took 874 s of ngspice CPU there against 638 s with one run a bench;
# with a quarter it took 775 s. KONLAD_MAX_JOBS can
# only lower the count, for a machine shared with other work, so a CI run that leaves it unset
# still sizes its runs by the cores.
JOBS_VARIABLE = "KONLAD_MAX_JOBS"


def default_jobs(environ=os.environ, available=None):
    jobs = max(1, (cores() if available is None else available) // 8)
    text = environ.get(JOBS_VARIABLE)
    if text is None:
        return jobs
    if not text.strip().isdigit() or int(text) < 1:
        raise BenchError(f"{JOBS_VARIABLE} {text!r} is not a whole number of at least 1")
    return min(jobs, int(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=("trim", "convert", "supply", "overrange", "words"))
    parser.add_argument("log", nargs="?", help="trim bench log, for the words command")
    parser.add_argument("--jobs", type=int,
                        help=f"ngspice runs at once (default: an eighth of the cores, {JOBS_VARIABLE} at most)")
    parser.add_argument("--words", default=str(WORDS_FILE))
    parser.add_argument("--codes", type=lambda text: [int(code) for code in text.split(",")],
                        help="convert these code centres instead of the eight DC inputs")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "words":
            return command_words(arguments)
        if arguments.jobs is None:
            arguments.jobs = default_jobs()
        corner = Corner(os.environ)
        command = {"trim": command_trim, "convert": command_convert, "supply": command_supply,
                   "overrange": command_overrange}[arguments.command]
        return command(corner, arguments)
    except BenchError as error:
        print(f"{arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
