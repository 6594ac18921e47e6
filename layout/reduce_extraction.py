#!/usr/bin/env python3
"""Turns Magic's extraction of the string into the netlist that the benches simulate.

Magic writes every gate finger as a device of its own. The kit's model of a finger written
alone carries more edge capacitance than the same finger inside a multi-finger device, and
the many devices and coupling capacitors make a whole-converter run several times slower.
Fingers that share gate, bulk, model, length and the same pair of source and drain nets are
written back as one device, with the widths, junction areas and perimeters summed. A coupling
capacitor between two nets of the DAC's signal path is kept. Every other coupling capacitor is
moved to ground on both of its nets, which keeps all of the capacitance and errs slow.

Usage: reduce_extraction.py EXTRACTED.spice OUTPUT.spice
"""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = "VSS"

# Nets between which the coupling stays: the fine string, its selector, the row buses and VDAC
SIGNAL_PATH = re.compile(r"^(VDAC|fine_tap\d+|fine_low|fine_high|select\d+_\d+|row\d_(low|high))$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class ReduceError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ReduceError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALE[match[2]]


def parse_mos(line, number):
    """Instance name, nets, model and sizes of one MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in MOS_MODELS:
        return None
    where = f"line {number}"
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise ReduceError(f"{where}: {word!r} is no parameter")
        parameters[key.lower()] = text
    missing = {"w", "l", "ad", "as", "pd", "ps"} - parameters.keys()
    if missing:
        raise ReduceError(f"{where}: {' '.join(sorted(missing))} missing")
    sizes = {key: value(parameters[key], where) for key in ("w", "ad", "as", "pd", "ps")}
    fingers = int(value(parameters.get("ng", "1"), where))
    extra = {key: text for key, text in parameters.items() if key not in ("w", "l", "ad", "as", "pd", "ps", "ng")}
    drain, gate, source, bulk = words[1:5]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": words[5], "l": parameters["l"], "sizes": sizes, "fingers": fingers, "extra": extra}


def mos_line(device):
    sizes = device["sizes"]
    extra = "".join(f" {key}={text}" for key, text in device["extra"].items())
    return (f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['bulk']} {device['model']} "
            f"w={sizes['w'] * 1e6:.6g}u l={device['l']} ng={device['fingers']} "
            f"ad={sizes['ad'] * 1e12:.6g}p as={sizes['as'] * 1e12:.6g}p "
            f"pd={sizes['pd'] * 1e6:.6g}u ps={sizes['ps'] * 1e6:.6g}u{extra}")


def merge(lines):
    """The netlist with the fingers of each device joined; the devices take the first finger's place."""
    out, devices, inside, count = [], {}, False, 0
    for number, line in enumerate(lines, 1):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside, devices = True, {}
        elif lowered.startswith(".ends"):
            inside = False
        device = parse_mos(line, number) if inside else None
        if device is None:
            out.append(line)
            continue
        count += 1
        key = (device["gate"], device["bulk"], device["model"], device["l"],
               frozenset((device["drain"], device["source"])), tuple(sorted(device["extra"].items())))
        first = devices.get(key)
        if first is None:
            devices[key] = device
            out.append(device)
            continue

        # A finger turned the other way round brings its drain junction to the first finger's source
        sizes = device["sizes"]
        if device["drain"] != first["drain"]:
            sizes = dict(sizes, ad=sizes["as"], pd=sizes["ps"], **{"as": sizes["ad"], "ps": sizes["pd"]})
        for key_name in first["sizes"]:
            first["sizes"][key_name] += sizes[key_name]
        first["fingers"] += device["fingers"]
    if inside:
        raise ReduceError("the netlist ends inside a .subckt")
    if not count:
        raise ReduceError("no MOS device found")
    return [mos_line(item) if isinstance(item, dict) else item for item in out]


def ground_couplings(lines):
    """The netlist with every coupling capacitor off the signal path moved to ground on both nets."""
    out, grounded, inside = [], {}, False
    for number, line in enumerate(lines, 1):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside, grounded = True, {}
        elif lowered.startswith(".ends"):
            out += [f"Cground{index} {net} {GROUND} {farads:.6g}" for index, (net, farads) in enumerate(grounded.items())]
            inside = False
        words = line.split()
        if not inside or not words or not lowered.startswith("c"):
            out.append(line)
            continue
        if len(words) != 4:
            raise ReduceError(f"line {number}: a capacitor needs two nets and a value")
        first, second, farads = words[1], words[2], value(words[3], f"line {number}")
        if GROUND in (first, second) or (SIGNAL_PATH.match(first) and SIGNAL_PATH.match(second)):
            out.append(line)
            continue
        for net in (first, second):
            grounded[net] = grounded.get(net, 0.0) + farads
    if inside:
        raise ReduceError("the netlist ends inside a .subckt")
    return out


def reduce(lines):
    return ground_couplings(merge(lines))


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        reduced = reduce(lines)
    except (OSError, ReduceError) as error:
        print(f"reduce_extraction: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(reduced) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
