#!/usr/bin/env python3
"""Comparator memory of a conversion's history: the trip point of a deciding trial after the SAR's real
trial sequence, against the same trial after a history that never leaves the trip level."""
import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

import adc

ROOT = adc.ROOT
PERIOD = adc.PERIOD
CYCLES = adc.CYCLES
BITS = 10
TRANSITIONS = (2, 511, 512, 513, 1022)
GAIN_STEP = 100e-6  # input-referred test step of the chain gain, V
DAC_DELAY = 10e-9  # clock edge to the stand-in DAC source moving, as in the comparator bench
DAC_EDGE = 1e-9

# DAC source stand-in, as in the comparator bench: the mid-tap path, above the worst Thevenin
# resistance of the extracted string at ss_cold and loaded so that its time constant with this
# comparator is above that of the settling bench on the extracted string.
DAC_SOURCE = "rdac dac_drive vdac 380k\ncdac vdac 0 160f"

# Held nodes of the chain, by the name printed
HELD = {
    "top": ("xcomparator.top_n", "xcomparator.top_p"),
    "stage1": ("xcomparator.stage1_p", "xcomparator.stage1_n"),
    "stage2": ("xcomparator.stage2_p", "xcomparator.stage2_n"),
    "stage3": ("xcomparator.stage3_p", "xcomparator.stage3_n"),
    "middle1": ("xcomparator.boot_n", "xcomparator.boot_p"),
    "middle2": ("xcomparator.mid2_p", "xcomparator.mid2_n"),
    "middle3": ("xcomparator.mid3_p", "xcomparator.mid3_n"),
}


class BenchError(adc.BenchError):
    pass


# Trial sequences

def deciding_bit(code):
    """The bit whose trial decides the transition into code: its lowest set bit."""
    if not 0 < code < 1 << BITS:
        raise BenchError(f"no transition into code {code}")
    return (code & -code).bit_length() - 1


def trials(code):
    """Tentative codes of the SAR's ten trials for an input just above the transition into code.

    The trials follow code's own bits, so the deciding trial is kept and every trial after it
    is rejected.
    """
    sequence, kept = [], 0
    deciding_bit(code)
    for position in range(BITS - 1, -1, -1):
        tentative = kept | (1 << position)
        sequence.append(tentative)
        if code >> position & 1:
            kept = tentative
    if kept != code:
        raise BenchError(f"the trials for code {code} end at {kept}")
    return sequence


def history(code, lsb, kind):
    """Comparator input of each trial and of cycle 13, VDAC above VIN in VIN terms, for one conversion.

    real is the SAR's own sequence. flat holds every trial ahead of the deciding one at the
    transition, so that nothing but the sampled input acts on the held nodes. gain holds every
    trial at the transition except two at +/-GAIN_STEP, which give the chain gain. Every kind
    ends on the final code in cycle 13.
    """
    sequence = trials(code)
    deciding = BITS - 1 - deciding_bit(code)
    inputs = [(tentative - code) * lsb for tentative in sequence]
    if kind == "flat":
        inputs = [0.0 if index < deciding else level for index, level in enumerate(inputs)]
    elif kind == "gain":
        steps = gain_trials()
        inputs = [0.0] * BITS
        inputs[steps[0]], inputs[steps[1]] = GAIN_STEP, -GAIN_STEP
    elif kind != "real":
        raise BenchError(f"no history named {kind}")
    return inputs + [0.0]


def gain_trials():
    """Trials of the gain conversion that carry +GAIN_STEP and -GAIN_STEP; trial 0 finds the zero."""
    return (1, 2)


# Each deck converts the transition's input three times: the flat history with the gain steps
# (its first conversion after power-up), the real one, and the flat one. The real and the last
# flat conversion each follow a conversion of the same input that ended at the same level.
KINDS = ("gain", "real", "flat")


# Deck

def conversion_start(index):
    """Cycle 1 of conversion index begins one period after power-up, at a falling clock edge."""
    return PERIOD * (1 + CYCLES * index)


def latch_instant(index, trial):
    """Rising clock edge in the cycle of a trial, where the latch fires."""
    return conversion_start(index) + (2.5 + trial) * PERIOD


def trip_level(corner, code, ratio):
    """VDAC at which the first preamp sees zero for VIN at the ideal transition into code."""
    vin = corner.level(code - 0.5)
    return (vin + ratio * corner.vrefl) / (1 + ratio) + 0.5 * corner.lsb


def dac_points(corner, code, conversions, ratio):
    """pwl of the stand-in DAC source; an input of x in VIN terms moves VDAC by x / (1 + Cg/Cin)."""
    trip = trip_level(corner, code, ratio)
    points, level = [], None
    for index, inputs in enumerate(conversions):
        for trial, value in enumerate(inputs):
            new = trip + value / (1 + ratio)
            moment = conversion_start(index) + (2 + trial) * PERIOD + DAC_DELAY
            if level is None:
                points.append(f"0 {new:.9f}")
            elif abs(new - level) > 1e-12:
                points += [f"{moment:.12g} {level:.9f}", f"{moment + DAC_EDGE:.12g} {new:.9f}"]
            level = new
    return " ".join(points)


def control_lines(count, delay, edge=100e-12):
    """pwl points of AZ, SAMPLE and CONV for back-to-back conversions, as the logic drives them.

    The logic's outputs move one output delay after the clock edge: AZ falls after the rising
    edge in the middle of cycle 2, and the others move on falling edges.
    """
    az, sample, conv = ["0 {vdd}"], ["0 {vdd}"], ["0 0"]
    for index in range(count):
        begin = conversion_start(index) + delay
        az_low = conversion_start(index) + 1.5 * PERIOD + delay
        conv_high = conversion_start(index) + 2 * PERIOD + delay
        if index:
            az += [f"{begin:.12g} 0", f"{begin + edge:.12g} {{vdd}}"]
            sample += [f"{begin:.12g} 0", f"{begin + edge:.12g} {{vdd}}"]
            conv += [f"{begin:.12g} {{vdd}}", f"{begin + edge:.12g} 0"]
        az += [f"{az_low:.12g} {{vdd}}", f"{az_low + edge:.12g} 0"]
        sample += [f"{conv_high:.12g} {{vdd}}", f"{conv_high + edge:.12g} 0"]
        conv += [f"{conv_high:.12g} 0", f"{conv_high + edge:.12g} {{vdd}}"]
    return {name: " ".join(points) for name, points in (("az", az), ("sample", sample), ("conv", conv))}


def clock_points(stop, edge=100e-12):
    """pwl points of the latch clock up to stop, rising at every half period and falling at every period.

    Every edge is a pair of pwl corners, so that it starts and ends on a breakpoint and the first
    time step after it is short.
    """
    points, index = ["0 0"], 0
    while index * PERIOD + PERIOD / 2 < stop:
        rise, fall = index * PERIOD + PERIOD / 2, (index + 1) * PERIOD
        points += [f"{rise:.12g} 0", f"{rise + edge:.12g} {{vdd}}", f"{fall:.12g} {{vdd}}", f"{fall + edge:.12g} 0"]
        index += 1
    return " ".join(points)


def zeroing(ratio, top_gain):
    """Control lines that move VDAC onto the comparator's own zero during the gain conversion.

    The ideal trip level misses the comparator's zero by its offset after auto-zero (about
    1.4 mV at ff_hot), enough to hold the latch input against its clamps. Trial 0 reads the
    offset on the top plates, whose gain top_gain follows the plate sizes, and trials 1 and 2
    read what is left at the latch input. The shift holds for the rest of the deck.
    """
    zero, (high, low) = latch_instant(0, 0) - 2e-9, gain_trials()
    scale = 1 / (1 + ratio)
    return [
        f"stop when time > {zero + 12e-9:.12g}",
        f"tran 5n {{t_stop}} 0 20n",
        "let top = v(xcomparator.top_n) - v(xcomparator.top_p)",
        f"meas tran zero_top find top at={zero:.12g}",
        f"let shift = -{scale:.12g}*zero_top/({top_gain:.12g})",
        "alter vshift_source dc = $&shift",
        "delete all",
        f"stop when time > {latch_instant(0, low) + 10e-9:.12g}",
        "resume",
        "let stage3 = v(xcomparator.stage3_p) - v(xcomparator.stage3_n)",
        f"meas tran zero_high find stage3 at={latch_instant(0, high) - 2e-9:.12g}",
        f"meas tran zero_low find stage3 at={latch_instant(0, low) - 2e-9:.12g}",
        f"let shift = shift - {scale * GAIN_STEP:.12g}*(zero_high + zero_low)/(zero_high - zero_low)",
        "alter vshift_source dc = $&shift",
        "delete all",
        "resume",
        f"let zero_shift_uv = 1e6*shift/{scale:.12g}",
        "print zero_shift_uv",
    ]


def deck(corner, code, ratio, delay, c_in):
    conversions = [history(code, corner.lsb, kind) for kind in KINDS]
    deciding = BITS - 1 - deciding_bit(code)
    lines = control_lines(len(conversions), delay)
    stop = conversion_start(len(conversions)) - PERIOD / 4
    measures = []
    for index, kind in enumerate(KINDS):
        moments = {"decide": latch_instant(index, deciding) - 2e-9}
        if kind == "gain":
            high, low = gain_trials()
            moments.update(high=latch_instant(index, high) - 2e-9, low=latch_instant(index, low) - 2e-9)
        for label, moment in moments.items():
            for name in HELD:
                measures.append(f"meas tran {kind}_{label}_{name} find {name} at={moment:.12g}")
            for name in ("top_p", "boot_p", "boot_n"):
                measures.append(f"meas tran {kind}_{label}_{name} find v(xcomparator.{name}) at={moment:.12g}")
    differences = [f"let {name} = v({positive}) - v({negative})" for name, (positive, negative) in HELD.items()]
    saves = sorted({f"v({node})" for pair in HELD.values() for node in pair} | {"v(vdac)"})
    # top plates per VIN, Cin over everything on the plate; 20 fF stands for the rest
    top_gain = -1 / (1 + ratio) * c_in / (c_in + 20e-15)
    control = [line.replace("{t_stop}", f"{stop:.12g}") for line in zeroing(ratio, top_gain)]
    return "\n".join([
        f"* Konlad comparator history at {corner.name}, transition into code {code}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        (ROOT / "spice" / "konlad_comparator.sp").read_text(),
        f".param vdd={corner.vdd} vrefl={corner.vrefl}",
        "vsupply vdd 0 {vdd}",
        "vrefl_source vrefl_drive 0 {vrefl}",
        "rrefl vrefl_drive vrefl 10",
        "crefl vrefl 0 200f",
        f"va_source va_drive 0 {corner.vrefl + 3.5 * corner.lsb:.9f}",
        "ra va_drive va 60k",
        f"vb_source vb_drive 0 {corner.vrefl + 4 * corner.lsb:.9f}",
        "rb vb_drive vb 60k",
        f"vcm_source vcm_drive 0 {corner.vrefl + 0.2:.9f}",
        "rcm vcm_drive vcm 5k",
        "ibias vdd ibias 5u",
        f"vin_source vin_drive 0 {corner.level(code - 0.5):.9f}",
        "rin vin_drive vin 1k",
        f"vdac_source dac_ideal 0 pwl({dac_points(corner, code, conversions, ratio)})",
        "vshift_source dac_drive dac_ideal 0",
        DAC_SOURCE,
        f"vclk_source clk_drive 0 pwl({clock_points(stop)})",
        "rclk clk_drive clk 1k",
        *[f"v{name}_source {name}_drive 0 pwl({points})\nr{name} {name}_drive {name} 1k" for name, points in lines.items()],
        "xcomparator vdd 0 vin vdac vrefl va vb vcm ibias sample conv az clk comp konlad_comparator",
        "ccomp comp 0 5f",
        ".options method=gear reltol=1e-5",
        f".save {' '.join(saves)}",
        ".control",
        # The latch's edges need no tighter truncation tolerance than ngspice's default of 7.
        "set xtrtol=7",
        *control,
        *differences,
        *measures,
        "rusage accept rejected",
        ".endc",
        ".end",
        "",
    ])


# Figures

def run_deck(corner, code, ratio, delay, c_in):
    folder = corner.folder / f"history_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(corner, code, ratio, delay, c_in))
    returncode, cpu = adc.ngspice(folder, "run")
    text = (folder / "run.log").read_text(errors="replace")
    failure = adc.FAILURE.search(text)
    if returncode or failure:
        reason = failure[0].strip() if failure else f"exit code {returncode}"
        raise BenchError(f"ngspice failed in {folder}: {reason}")
    return adc.parse_measures(text), cpu


def reading(measures, kind, label, name):
    key = f"{kind}_{label}_{name}"
    if key not in measures:
        raise BenchError(f"{key} was not measured")
    return measures[key]


def memory(measures):
    """Input-referred error of the deciding trial after the real history, against the flat one, and
    its shares by held node, all in V of VIN.

    The gain conversion's two steps give the gain from VIN to the top plates and to each stage's
    output plates. Each stage's share is what its output plates moved beyond the move of the
    stage before, carried through that stage's gain.
    """
    gains = {}
    for name in ("top", "stage1", "stage2", "stage3"):
        step = reading(measures, "gain", "high", name) - reading(measures, "gain", "low", name)
        gains[name] = step / (2 * GAIN_STEP)
        if not abs(gains[name]) > 0.1:
            raise BenchError(f"the {name} nodes do not follow the gain steps ({gains[name]:.3g} V/V)")
    moved = {name: reading(measures, "real", "decide", name) - reading(measures, "flat", "decide", name)
             for name in ("top", "stage1", "stage2", "stage3", "middle1", "middle2", "middle3")}
    if any(value != value for value in moved.values()):
        raise BenchError("a held node's reading is not a number")
    shares = {"top": moved["top"] / gains["top"]}
    for before, after, share in (("top", "stage1", "plates2"), ("stage1", "stage2", "plates3"),
                                 ("stage2", "stage3", "latch_plates")):
        shares[share] = (moved[after] - moved[before] * gains[after] / gains[before]) / gains[after]
    return moved["stage3"] / gains["stage3"], shares, moved, gains


def spread(errors):
    """Worst difference between two histories, a history with no excursion counting as zero."""
    values = list(errors) + [0.0]
    if any(value != value for value in values):
        raise BenchError("an error is not a number")
    return max(values) - min(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: an eighth of the cores)")
    parser.add_argument("--codes", type=lambda text: [int(code) for code in text.split(",")], default=list(TRANSITIONS))
    arguments = parser.parse_args(argv)
    try:
        import model
        corner = adc.Corner(os.environ)
        _, plates = model.run_block(corner, "plates")
        c_in, c_gain = model.plate_sizes(corner.netlist, model.cmim_density(plates))
        delay = adc.logic_delay()
        jobs = adc.default_jobs() if arguments.jobs is None else arguments.jobs
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            runs = {code: pool.submit(run_deck, corner, code, c_gain / c_in, delay, c_in) for code in arguments.codes}
            results = {code: run.result() for code, run in runs.items()}
        errors = []
        for code, (measures, _) in results.items():
            error, shares, moved, gains = memory(measures)
            errors.append(error)
            print(f"error_into_{code}_uv = {error * 1e6:.4g}")
            for name, value in shares.items():
                print(f"{name}_into_{code}_uv = {value * 1e6:.4g}")
            for name in ("middle1", "middle2", "middle3"):
                print(f"{name}_into_{code}_mv = {moved[name] * 1e3:.4g}")
            print(f"chain_gain_into_{code} = {gains['stage3'] / gains['top']:.4g}")
        print(f"history_offset_uv = {spread(errors) * 1e6:.4g}")
        print(f"ngspice_cpu_s = {sum(cpu for _, cpu in results.values()):.1f}")
    except adc.BenchError as error:
        print(f"history: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
