#!/usr/bin/env python3
"""Draws konlad_string from the generator's netlist and prints the resistance of the string-current paths."""

import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "spice"))
import konlad_string as schematic  # noqa: E402

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Kit layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# Sheet (ohm/sq) and via (ohm each) resistance, typical and maximum,
# from the SG13G2 process specification, sections 2.13 and 2.14
SHEET = {"Metal1": (0.110, 0.135), "Metal2": (0.088, 0.103), "Metal3": (0.088, 0.103),
         "Metal4": (0.088, 0.103)}
VIA = {"Via1": (9.0, 20.0), "Via2": (9.0, 20.0)}

# String current limit and LSB for the wire budget
REFERENCE_CURRENT = 40e-6
LSB = 781.25e-6

# Grid and cuts (um)
GRID = 0.005
CUT = 0.19
CUT_ARRAY_SPACE = 0.29
CONTACT = 0.16

# Pins, stubs, tracks and trunks
PAD_WIDTH = 0.29
PAD_HEIGHT = 0.39
STUB_WIDTH = 0.29
TRACK_WIDTH = 0.29
TRACK_PITCH = 0.5
TRACK_GAP = 1.0
TRUNK_WIDTH = 0.29
TRUNK_PITCH = 0.5
CHANNEL_MARGIN = 0.6

# The fine taps and the selector nodes settle through the fine string, so their wire capacitance
# adds straight to the settling time. The fine string's tracks are spaced wider, and the selector's
# gates get channels of their own, away from the selector nodes.
QUIET_PITCH = 1.0
QUIET_CHANNELS = ("fine",)
OUTER_GATES = ("fine_select",)

# MOS rows
FINGER_PITCH = 0.51
STRIP_OFFSET = 0.15
GATE_SPAN = 0.34
POLY_BAR = 0.30
POLY_BAR_GAP = 0.13
GATE_PAD = 0.30
GATE_PAD_OFFSET = 0.25
GATE_PAD_HEIGHT = 0.82
GATE_PIN_HEIGHT = 0.62
PIN_INSET = 0.25
DEVICE_SPACE = 1.0
TAP_HEIGHT = 1.0
TAP_GAP = 0.8
TAP_PIN_X = 0.5
TAP_PIN_SPACE = 1.6
WELL_MARGIN = 0.5
WELL_OVER_ACTIVE = 0.31
WELL_SPACE = 1.0

# Resistor rows
RESISTOR_SPACE = 1.2
HEAD_PIN_OFFSET = 0.6

# Coarse array
UNIT_SPACE = 1.0
LINK_HEIGHT = 2.7
END_DROP = 4.5
STRIP_EXTRA = 9.0
STRAP_WIDTH = 0.6
MIN_ARRAY_TRACKS = 12

# Gain ladder and selector
GAIN_SPACE = 0.5
GAIN_GATE_OFFSET = 0.65
GAIN_LADDER_GAP = 1.5
GAIN_DRAIN_DROP = 2.0
GAIN_BUS_GAP = 1.0
GAIN_BUS_HEIGHT = 24.0


def snap(value):
    return round(value / GRID) * GRID


def value_um(text):
    return float(text.rstrip("u"))


def track_pitch(channel):
    return QUIET_PITCH if channel in QUIET_CHANNELS else TRACK_PITCH


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def parallel(*layers):
    """Sheet resistance of stacked layers joined by dense via arrays, typical and maximum."""
    return tuple(1 / sum(1 / SHEET[layer][corner] for layer in layers) for corner in (0, 1))


def ohm(sheet, squares):
    return tuple(value * squares for value in sheet)


def via_ohm(layer, count):
    return tuple(value / count for value in VIA[layer])


def total(*parts):
    return tuple(sum(part[corner] for part in parts) for corner in (0, 1))


# Generator netlist

def parse_netlist():
    devices = []
    for line in schematic.netlist().splitlines():
        if not line.startswith("x"):
            continue
        fields = line.split()
        params = dict(field.split("=") for field in fields if "=" in field)
        if fields[5].startswith("sg13_lv_"):
            drain, gate, source, bulk = fields[1:5]
            devices.append({"name": fields[0][1:], "kind": fields[5][len("sg13_lv_"):], "drain": drain,
                            "gate": gate, "source": source, "bulk": bulk, "w": value_um(params["w"]),
                            "l": value_um(params["l"]), "ng": int(params["ng"])})
        else:
            devices.append({"name": fields[0][1:], "kind": fields[4], "nets": fields[1:3], "bulk": fields[3],
                            "w": value_um(params["w"]), "l": value_um(params["l"])})
    return devices


class Drawing:
    """The top cell, the PCell variants, the pins of every channel and the wire list."""

    def __init__(self, tracks):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("konlad_string")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}
        self.tracks = tracks
        self.channels = []      # names, bottom to top
        self.channel_y = {}
        self.pins = {}          # channel -> [(net, x, y, side)]
        self.blocked = []       # Metal4 keep-outs: x1, x2 and the span of channel positions they cross
        self.labels = {}
        self.wires = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cut_array(self, layer, x1, y1, x2, y2, margin=0.06):
        """Cuts filling a box; returns their count.

        The cuts sit on one grid for the whole cell, so that arrays which overlap put their cuts in the same
        places instead of too close to each other.
        """
        pitch = CUT + CUT_ARRAY_SPACE
        reach = margin + CUT / 2
        columns = range(math.ceil((x1 + reach) / pitch), math.floor((x2 - reach) / pitch) + 1)
        rows = range(math.ceil((y1 + reach) / pitch), math.floor((y2 - reach) / pitch) + 1)
        for i in columns:
            for j in rows:
                self.cut(layer, i * pitch, j * pitch)
        if not columns or not rows:
            raise SystemExit(f"no room for {layer} in {x1:.2f},{y1:.2f} {x2:.2f},{y2:.2f}")
        return len(columns) * len(rows)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            values = {k: f"{v:g}u" if isinstance(v, float) else v for k, v in params.items()}
            cell = self.layout.create_cell(name, "SG13_dev", values)
            if cell is None:
                raise SystemExit(f"the kit has no PCell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, rotation, False, snap(x), snap(y))))

    def metal1(self, cell):
        """The Metal1 boxes of a PCell, bottom first."""
        index = self.layout.find_layer(*LAYERS["Metal1"])
        return sorted((shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()),
                      key=lambda box: (box.bottom, box.left))

    def channel(self, name, y):
        self.channels.append(name)
        self.channel_y[name] = y
        return y + self.tracks.get(name, 0) * track_pitch(name)

    def pin(self, channel, net, x, y, side="below", pad=True):
        """Via1 on Metal1 at (x, y); `side` says where the pin sits against its channel."""
        if pad:
            self.box("Metal1", x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + PAD_WIDTH / 2, y + PAD_HEIGHT / 2)
            self.cut("Via1", x, y)
        self.pins.setdefault(channel, []).append((net, snap(x), snap(y), side))

    def wire(self, path, values):
        self.wires.append((path, values[0], values[1]))

    def label(self, net, layer, x, y):
        number = LAYERS[layer][0]
        half = 0.1
        self.top.shapes(self.layout.layer(number, PIN_DATATYPE)).insert(
            db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))
        self.top.shapes(self.layout.layer(number, TEXT_DATATYPE)).insert(db.DText(net, db.DTrans(snap(x), snap(y))))
        self.labels[net] = layer


# MOS rows

def gate_contact(drawing, x, bar_y):
    """Poly pad, contact and Metal1 pad whose lower left corner is (x, bar_y)."""
    contact_x, contact_y = x + GATE_PAD / 2, bar_y + POLY_BAR / 2
    drawing.cut("Cont", contact_x, contact_y, CONTACT)
    drawing.box("GatPoly", x, bar_y, x + GATE_PAD, bar_y + POLY_BAR)
    return contact_x


def transmission_slots(devices):
    """NMOS and PMOS paired by name; inverters pair the same way.

    A selector tree is placed so that each pair of gates sits near the gate that takes their output,
    which keeps the high-impedance selector nodes short.
    """
    slots = {}
    for device in devices:
        key = re.sub(r"^[np]_", "", device["name"])
        slots.setdefault(key, {})[device["kind"]] = device
    order = tree_order(int(math.log2(schematic.FINE_UNITS)))

    def position(item):
        index, key = item
        match = re.search(r"select(\d+)_(\d+)$", key)
        return order[(int(match.group(1)), int(match.group(2)))] if match else index

    return [slots[key] for _, key in sorted(enumerate(slots), key=position)]


def tree_order(levels):
    """Slot order of a binary selector, where gate k of level b takes the node that gates 2k and 2k + 1
    of level b - 1 drive. The lower half goes in post-order and the upper half in pre-order, so the two
    output gates meet in the middle and the taps still run in order."""
    order = []

    def visit(level, index, first):
        if first:
            order.append((level, index))
        if level > 0:
            visit(level - 1, 2 * index, first)
            visit(level - 1, 2 * index + 1, first)
        if not first:
            order.append((level, index))

    visit(levels - 1, 0, first=False)
    visit(levels - 1, 1, first=True)
    return {key: i for i, key in enumerate(order)}


def mos_device(drawing, device, x, device_y, active, strips, gate):
    """One PCell with a pin on every strip and a contacted gate bar.

    `strips` is (channel, side, end): the strips take their pins at their "top" or "bottom" end.
    `gate` is (channel, side, bar, pad): the bar runs "above" or "below" the device, and the pad sits
    "left" or "right" of a slot `active` wide.
    """
    fingers = device["ng"]
    finger = device["w"] / fingers
    own = fingers * FINGER_PITCH + 0.3
    drawing.place(drawing.pcell(device["kind"], w=device["w"], l=device["l"], ng=str(fingers)), x, device_y)
    channel, side, end = strips
    pin_y = device_y + finger - PIN_INSET if end == "top" else device_y + PIN_INSET
    for i in range(fingers + 1):
        net = device["source"] if i % 2 == 0 else device["drain"]
        drawing.pin(channel, net, x + STRIP_OFFSET + i * FINGER_PITCH, pin_y, side)

    channel, side, bar, pad = gate
    pad_x = x + active + GATE_PAD_OFFSET if pad == "right" else x - GATE_PAD_OFFSET - GATE_PAD
    if bar == "above":
        bar_y = device_y + finger + POLY_BAR_GAP
        pad_y1, pad_y2, pin_y = bar_y + 0.02, bar_y + GATE_PAD_HEIGHT, bar_y + GATE_PIN_HEIGHT
    else:
        bar_y = device_y - POLY_BAR_GAP - POLY_BAR
        top = bar_y + POLY_BAR
        pad_y1, pad_y2, pin_y = top - GATE_PAD_HEIGHT, top - 0.02, top - GATE_PIN_HEIGHT
    drawing.box("GatPoly", min(x + GATE_SPAN, pad_x), bar_y, max(x + own - GATE_SPAN, pad_x), bar_y + POLY_BAR)
    contact_x = gate_contact(drawing, pad_x, bar_y)
    drawing.box("Metal1", pad_x, pad_y1, pad_x + GATE_PAD, pad_y2)
    drawing.pin(channel, device["gate"], contact_x, pin_y, side)


def mos_rows(drawing, name, devices, y0, outer_gates=False):
    """NMOS row, shared channel, PMOS row, each transmission gate in one slot.

    With the gates on the shared channel, NMOS gates are contacted right of the slot and PMOS gates
    left of it, so a stub from below and one from above never share an x unless they carry the same
    net. With `outer_gates` the gates go to channels of their own outside the rows, which keeps the
    gate lines away from the nodes in the shared channel.
    """
    slots = transmission_slots(devices)
    nmos = [slot["nmos"] for slot in slots if "nmos" in slot]
    pmos = [slot["pmos"] for slot in slots if "pmos" in slot]
    finger = {kind: max((d["w"] / d["ng"] for d in group), default=0) for kind, group in
              (("nmos", nmos), ("pmos", pmos))}
    gate_height = GATE_PAD_HEIGHT + POLY_BAR_GAP + 0.13

    x = TAP_PIN_SPACE
    placements = []
    for slot in slots:
        active = max(d["ng"] * FINGER_PITCH + 0.3 for d in slot.values())
        placements.append((x, active, slot))
        x += active + GATE_PAD_OFFSET + GATE_PAD + DEVICE_SPACE + GATE_PAD_OFFSET + GATE_PAD
    x_end = x

    # NMOS row over its ptap strip
    top = y0
    if nmos:
        drawing.place(drawing.pcell("ptap1", w=snap(x_end), l=TAP_HEIGHT), 0.0, y0)
        if outer_gates:
            gates = f"{name}_nmos_gates"
            drawing.pin(gates, single_bulk(name, nmos), TAP_PIN_X, y0 + TAP_HEIGHT / 2)
            device_y = drawing.channel(gates, y0 + TAP_HEIGHT + CHANNEL_MARGIN) + CHANNEL_MARGIN + gate_height
            gate = (gates, "above", "below", "right")
            top = device_y + finger["nmos"]
        else:
            drawing.pin(name, single_bulk(name, nmos), TAP_PIN_X, y0 + TAP_HEIGHT / 2)
            device_y = y0 + TAP_HEIGHT + TAP_GAP
            gate = (name, "below", "above", "right")
            top = device_y + finger["nmos"] + POLY_BAR_GAP + GATE_PAD_HEIGHT
        for x, active, slot in placements:
            if "nmos" in slot:
                mos_device(drawing, slot["nmos"], x, device_y, active, (name, "below", "top"), gate)

    top = drawing.channel(name, top + CHANNEL_MARGIN) + CHANNEL_MARGIN

    # PMOS row under its ntap strip, in one well
    if pmos:
        if outer_gates:
            device_y = top + PIN_INSET
            gates = f"{name}_pmos_gates"
            gate = (gates, "below", "above", "right")
            gate_top = device_y + finger["pmos"] + POLY_BAR_GAP + GATE_PAD_HEIGHT
            tap_y = drawing.channel(gates, gate_top + CHANNEL_MARGIN) + CHANNEL_MARGIN
        else:
            device_y = top + gate_height
            gates = name
            gate = (name, "above", "below", "left")
            tap_y = device_y + finger["pmos"] + TAP_GAP
        for x, active, slot in placements:
            if "pmos" in slot:
                mos_device(drawing, slot["pmos"], x, device_y, active, (name, "above", "bottom"), gate)
        drawing.place(drawing.pcell("ntap1", w=snap(x_end), l=TAP_HEIGHT), 0.0, tap_y)
        drawing.pin(gates, single_bulk(name, pmos), TAP_PIN_X, tap_y + TAP_HEIGHT / 2, "above")
        top = tap_y + TAP_HEIGHT + WELL_MARGIN
        drawing.box("NWell", -WELL_MARGIN, device_y - WELL_OVER_ACTIVE, x_end + WELL_MARGIN, top)
    return x_end, top + WELL_SPACE


def single_bulk(name, devices):
    bulks = {device["bulk"] for device in devices}
    if len(bulks) != 1:
        raise SystemExit(f"{name} mixes bulks {sorted(bulks)} in one row")
    return bulks.pop()


# Resistor rows

def resistor_row(drawing, name, units, y0, span):
    """Vertical units between two shorted dummies, spread over the width of the selector below them;
    each head has a pin into the channel above."""
    first = units[0]
    cell = drawing.pcell(first["kind"], w=first["w"], l=first["l"], b="0")
    heads = drawing.metal1(cell)
    bottom, top = heads[0], heads[-1]
    width = first["w"]
    pitch = snap(max(width + RESISTOR_SPACE, span / (len(units) + 2)))
    body_y = y0 - bottom.bottom + 0.5
    bottom_y, top_y = body_y + bottom.center().y, body_y + top.center().y
    for i, unit in enumerate([None] + units + [None]):
        x = i * pitch
        side = x + width + HEAD_PIN_OFFSET
        drawing.place(cell, x, body_y)
        drawing.box("Metal1", x + bottom.left, body_y + bottom.bottom, side + PAD_WIDTH / 2, body_y + bottom.top)
        if unit is None:
            # dummy with both heads on VSS, which LVS drops as shorted
            drawing.box("Metal1", x + top.left, body_y + top.bottom, side + PAD_WIDTH / 2, body_y + top.top)
            drawing.box("Metal1", side - PAD_WIDTH / 2, bottom_y, side + PAD_WIDTH / 2, top_y)
            drawing.pin(name, "VSS", side, top_y)
        else:
            low, high = unit["nets"]
            drawing.pin(name, low, side, bottom_y)
            drawing.pin(name, high, x + width / 2, top_y)
    channel_top = drawing.channel(name, body_y + top.top + CHANNEL_MARGIN)
    return (len(units) + 2) * pitch, channel_top + CHANNEL_MARGIN


# Coarse array

def coarse_array(drawing, units, y0):
    """4 x 16 rppd units in one orientation inside a ring of dummies.

    Each row has a channel above it. The ends of each row meet wide strips beside the array, which carry
    the row turns, the VREFL feed and the feed up to the gain ladder. The dummy column lies under those
    strips, so each of its units is shorted by the strip over it, and the dummy rows are shorted to VSS.
    LVS drops every dummy as shorted.
    """
    rows, columns = schematic.ROWS, schematic.COLUMNS
    first = units[0]
    cell = drawing.pcell("rppd", w=first["w"], l=first["l"], b="0")
    heads = drawing.metal1(cell)
    bottom, top = heads[0], heads[-1]
    width = first["w"]
    pitch = width + UNIT_SPACE
    by_segment = {int(unit["name"][len("coarse"):]): unit for unit in units}
    sheet = parallel("Metal1", "Metal2")

    column_x = {c: STRIP_EXTRA + (c + 1) * pitch for c in range(-1, columns + 1)}
    left_strip = (column_x[-1] - STRIP_EXTRA, column_x[-1] + width)
    right_strip = (column_x[columns], column_x[columns] + width + STRIP_EXTRA)
    strip_width = width + STRIP_EXTRA

    tracks = max([MIN_ARRAY_TRACKS] + [drawing.tracks.get(f"array{r}", 0) for r in range(-1, rows + 1)])
    row_pitch = 2 * LINK_HEIGHT + top.top - bottom.bottom + 2 * CHANNEL_MARGIN + tracks * TRACK_PITCH
    body_y = {r: y0 + END_DROP - bottom.bottom + (r + 1) * row_pitch for r in range(-1, rows + 1)}
    for r in range(-1, rows + 1):
        drawing.channel(f"array{r}", body_y[r] + top.top + LINK_HEIGHT + CHANNEL_MARGIN)
        for c in range(-1, columns + 1):
            drawing.place(cell, column_x[c], body_y[r])

    def pad(r, c, side, drop=LINK_HEIGHT):
        head = bottom if side == "bottom" else top
        x1, x2 = column_x[c] + head.left, column_x[c] + head.right
        y1, y2 = body_y[r] + head.bottom, body_y[r] + head.top
        return (x1, y1 - drop, x2, y2) if side == "bottom" else (x1, y1, x2, y2 + drop)

    # links; odd rows run reversed as the schematic numbers them
    ends = {}
    for r in range(rows):
        column_of = {schematic.segment(r, c): c for c in range(columns)}
        for j in range(columns):
            s = columns * r + j
            low, high = by_segment[s]["nets"]
            if (low, high) != (schematic.coarse_node(s), schematic.coarse_node(s + 1)):
                raise SystemExit(f"coarse{s} runs {low} to {high}")
            c = column_of[s]
            if j == 0:
                ends.setdefault(low, []).append((r, c))
            if j == columns - 1:
                ends.setdefault(high, []).append((r, c))
                continue
            side = "top" if j % 2 == 0 else "bottom"
            c_next = column_of[s + 1]
            a, b = pad(r, c, side), pad(r, c_next, side)
            drawing.box("Metal1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
            gap_x = column_x[max(c, c_next)] - UNIT_SPACE / 2
            drawing.pin(f"array{r}", high, gap_x, (a[1] + a[3]) / 2)
            drawing.wire(f"link_{high}", ohm(SHEET["Metal1"], (2 * width / 3 + UNIT_SPACE) / (a[3] - a[1])))

    # strips beside the array, Metal1 and Metal2 joined by via arrays
    def strip(x1, x2, y1, y2):
        drawing.box("Metal1", x1, y1, x2, y2)
        drawing.box("Metal2", x1, y1, x2, y2)
        drawing.cut_array("Via1", x1, y1, x2, y2, margin=0.1)

    def end_pad(r, c):
        x1, y1, x2, y2 = pad(r, c, "bottom", END_DROP)
        strip_x = left_strip if c == 0 else right_strip
        x1, x2 = min(x1, strip_x[1]), max(x2, strip_x[0])
        strip(x1, x2, y1, y2)
        return (y1 + y2) / 2, (width / 3 + UNIT_SPACE + strip_width / 2) / (y2 - y1)

    feeds = {}
    for net, places in ends.items():
        c = places[0][1]
        x1, x2 = left_strip if c == 0 else right_strip
        middle = (x1 + x2) / 2
        centers = [end_pad(r, c) for r, c in places]
        if len(places) == 2:
            (r_low, _), (r_high, _) = places
            y1 = pad(r_low, c, "bottom", END_DROP)[1]
            y2 = pad(r_high, c, "top")[3]
            strip(x1, x2, y1, y2)
            drawing.pin(f"array{r_low}", net, middle, drawing.channel_y[f"array{r_low}"] - 0.4, pad=False)
            squares = centers[0][1] + centers[1][1] + (centers[1][0] - centers[0][0]) / strip_width
            drawing.wire(f"turn_{net}", ohm(sheet, squares))
        elif net == "VREFL":
            y_pin = y0 + 1.0
            strip(x1, x2, y0, pad(0, c, "top")[3])
            drawing.pin("array-1", net, middle, drawing.channel_y["array-1"] - 0.4, pad=False)
            drawing.label(net, "Metal1", middle, y_pin)
            squares = centers[0][1] + (centers[0][0] - y_pin) / strip_width
            drawing.wire("feed_VREFL", ohm(sheet, squares))
        else:
            (r, _), = places
            drawing.pin(f"array{r}", net, middle, drawing.channel_y[f"array{r}"] - 0.4, pad=False)
            feeds["top"] = (net, x1, x2, pad(r, c, "bottom", END_DROP)[1], centers[0], sheet)

    # dummy rows, tied to VSS; the corner under a strip belongs to that strip
    for r in (-1, rows):
        for side in ("bottom", "top"):
            a, b = pad(r, 0, side), pad(r, columns, side)
            drawing.box("Metal1", a[0], a[1], b[2] + STRAP_WIDTH + 0.3, a[3])
        strap_x = column_x[columns] + width + 0.3 + STRAP_WIDTH / 2
        low, high = pad(r, columns, "bottom")[1], pad(r, columns, "top")[3]
        drawing.box("Metal1", strap_x - STRAP_WIDTH / 2, low, strap_x + STRAP_WIDTH / 2, high)
        drawing.pin(f"array{r}", "VSS", strap_x, high - 0.3)
    return feeds["top"], (left_strip[0] + left_strip[1]) / 2


# Gain ladder and selector

def gain_block(drawing, ladder, switches, feed, x_first, y0):
    """Ladder units turned on their side under a row of wide PMOS switches; VREFH comes in on a bus above."""
    net0, strip_x1, strip_x2, feed_bottom, (feed_y, feed_squares), sheet = feed
    switch = switches[0]
    fingers = switch["ng"]
    finger = switch["w"] / fingers
    active = fingers * FINGER_PITCH + 0.3
    pitch = active + GAIN_GATE_OFFSET + GATE_PAD + GAIN_SPACE + 1.0
    x_node = [x_first + n * pitch for n in range(len(switches))]

    # ladder, turned by 90 degrees so that every node is a wide bar between two heads
    unit = ladder[0]
    cell = drawing.pcell("rppd", w=unit["w"], l=unit["l"], b="0")
    heads = drawing.metal1(cell)
    ladder_y = y0 + 1.0
    height = unit["w"]
    head_x = {}
    for n, resistor in enumerate(ladder, start=1):
        if resistor["nets"] != [net0 if n == 1 else f"gain{n - 1}", f"gain{n}"]:
            raise SystemExit(f"{resistor['name']} runs {resistor['nets']}")
        center = (x_node[n - 1] + x_node[n]) / 2
        # a turned PCell point (x, y) lands at (-y, x)
        x_origin = center + (heads[-1].top + heads[0].bottom) / 2
        drawing.place(cell, x_origin, ladder_y, rotation=90)
        head_x[(n, "low")] = (x_origin - heads[-1].top, x_origin - heads[-1].bottom)
        head_x[(n, "high")] = (x_origin - heads[0].top, x_origin - heads[0].bottom)

    node_box = []
    for n in range(len(switches)):
        left = head_x[(n, "high")][0] if n > 0 else strip_x1
        right = head_x[(n + 1, "low")][1] if n < len(ladder) else x_node[n] + active / 2
        node_box.append((left, ladder_y, right, ladder_y + height))
        drawing.box("Metal1", *node_box[-1])
        if 0 < n < len(ladder):
            length = sum(head_x[(n + 1, "low")]) / 2 - sum(head_x[(n, "high")]) / 2
            drawing.wire(f"link_gain{n}", ohm(SHEET["Metal1"], length / height))

    # feed from the last row of the array into node 0
    drawing.box("Metal1", strip_x1, feed_bottom, strip_x2, ladder_y + height)
    drawing.box("Metal2", strip_x1, feed_bottom, strip_x2, ladder_y + height)
    drawing.cut_array("Via1", strip_x1, feed_bottom, strip_x2, ladder_y + height, margin=0.1)
    run = ladder_y + height / 2 - feed_y
    bar = sum(head_x[(1, "low")]) / 2 - (strip_x1 + strip_x2) / 2
    drawing.wire(f"link_{net0}", total(ohm(sheet, feed_squares + run / (strip_x2 - strip_x1)),
                                       ohm(SHEET["Metal1"], bar / height)))

    # switches in one well over their ntap strip
    tap_y = ladder_y + height + GAIN_LADDER_GAP + GAIN_DRAIN_DROP
    device_y = tap_y + TAP_HEIGHT + TAP_GAP
    half = finger / 2
    bar_y = device_y + finger + POLY_BAR_GAP
    bus_y = bar_y + GATE_PAD_HEIGHT + GAIN_BUS_GAP
    bus_top = bus_y + GAIN_BUS_HEIGHT
    via_column = int((half - 0.8 - CUT) / (CUT + CUT_ARRAY_SPACE)) + 1
    cell = drawing.pcell("pmos", w=switch["w"], l=switch["l"], ng=str(fingers))
    node_vias = []
    for n, device in enumerate(switches):
        node = net0 if n == 0 else f"gain{n}"
        if (device["drain"], device["source"], device["ng"]) != (node, "VREFH", fingers):
            raise SystemExit(f"{device['name']} is not a switch from VREFH to {node}")
        x = x_node[n] - active / 2
        x2 = x + active
        drawing.place(cell, x, device_y)

        # drains on the lower half, sources on the upper half of every strip
        for i in range(fingers + 1):
            strip_x = x + STRIP_OFFSET + i * FINGER_PITCH
            drawing.box("Metal1", strip_x - PAD_WIDTH / 2, device_y, strip_x + PAD_WIDTH / 2, device_y + finger)
            y1 = device_y + (0.2 if i % 2 else half + 0.4)
            for k in range(via_column):
                drawing.cut("Via1", strip_x, y1 + CUT / 2 + k * (CUT + CUT_ARRAY_SPACE))
        node_x1, _, node_x2, node_y2 = node_box[n]
        drain_x1, drain_x2 = min(x, node_x1 + 0.3), max(x2, node_x2 - 0.3)
        drawing.box("Metal2", drain_x1, ladder_y + 0.3, drain_x2, node_y2)
        drawing.box("Metal2", x, node_y2 - 1.0, x2, device_y + half - 0.3)
        node_vias.append(drawing.cut_array("Via1", node_x1 + 0.3, ladder_y + 0.3, node_x2 - 0.3, node_y2 - 0.3))
        drawing.box("Metal2", x, device_y + half + 0.3, x2, bus_top)
        bus_vias = drawing.cut_array("Via2", x, bus_y, x2, bus_top)

        pad_x = x2 + GAIN_GATE_OFFSET
        drawing.box("GatPoly", x + GATE_SPAN, bar_y, pad_x, bar_y + POLY_BAR)
        contact_x = gate_contact(drawing, pad_x, bar_y)
        drawing.box("Metal1", pad_x, bar_y + 0.02, pad_x + GATE_PAD, bar_y + GATE_PAD_HEIGHT)
        drawing.pin("gain", device["gate"], contact_x, bar_y + GATE_PIN_HEIGHT)

    # VREFH bus on Metal3 and Metal4; gate stubs pass under it on Metal2
    bus_x1, bus_x2 = x_node[0] - active / 2, x_node[-1] + active / 2
    drawing.box("Metal3", bus_x1, bus_y, bus_x2, bus_top)
    drawing.box("Metal4", bus_x1, bus_y, bus_x2, bus_top)
    drawing.cut_array("Via3", bus_x1, bus_y, bus_x2, bus_top)
    middle = (bus_x1 + bus_x2) / 2
    drawing.label("VREFH", "Metal3", middle, (bus_y + bus_top) / 2)
    vrefh_x = bus_x1 - 0.8
    drawing.box("Metal3", vrefh_x - 0.3, bus_y, bus_x1, bus_y + 0.9)
    drawing.box("Metal2", vrefh_x - 0.3, bus_y, vrefh_x + 0.3, bus_y + 0.9)
    drawing.cut("Via2", vrefh_x, bus_y + 0.45)
    drawing.pin("gain", "VREFH", vrefh_x, bus_y + 0.45, pad=False)

    well_x1, well_x2 = bus_x1 - 2.0, bus_x2 + 2.0
    drawing.place(drawing.pcell("ntap1", w=snap(well_x2 - well_x1), l=TAP_HEIGHT), well_x1, tap_y)
    drawing.pin("gain", single_bulk("gain", switches), well_x1 + TAP_PIN_X, tap_y + TAP_HEIGHT / 2)
    drawing.box("NWell", well_x1 - WELL_MARGIN, tap_y - WELL_MARGIN, well_x2 + WELL_MARGIN,
                device_y + finger + WELL_OVER_ACTIVE)
    index = len(drawing.channels)
    drawing.blocked.append((bus_x1 - 1.0, bus_x2 + 1.0, index - 0.5, index - 0.5))
    drawing.channel("gain", bus_top + 2 * CHANNEL_MARGIN)

    # string wire from the VREFH pin into node n with switch n on; each strip carries its current
    # over half its length, spread along it, which counts as a third of those squares
    strips = fingers // 2
    strip_ohm = ohm(SHEET["Metal1"], half / PAD_WIDTH / 3 / strips)
    for n in range(len(switches)):
        bus = ohm(parallel("Metal3", "Metal4"), abs(x_node[n] - middle) / GAIN_BUS_HEIGHT)
        source = ohm(SHEET["Metal2"], (bus_y - device_y - 1.5 * half) / active)
        drain = ohm(SHEET["Metal2"], (device_y + half / 2 - node_box[n][3]) / active)
        strip_vias = via_ohm("Via1", strips * via_column)
        path = total(bus, via_ohm("Via2", bus_vias), source, strip_vias, strip_ohm, strip_ohm, strip_vias, drain,
                     via_ohm("Via1", node_vias[n]))
        drawing.wire(f"feed_VREFH_gain{n}", path)


# Channels and trunks

def route(drawing, emit):
    """One Metal3 track a net in each channel, and a Metal4 trunk near its pins for a net in several."""
    order = {name: i for i, name in enumerate(drawing.channels)}
    span = {}
    xs = {}
    for channel, pins in drawing.pins.items():
        for net, x, _, _ in pins:
            low, high = span.get(net, (order[channel], order[channel]))
            span[net] = (min(low, order[channel]), max(high, order[channel]))
            xs.setdefault(net, []).append(x)

    # trunks: the free x nearest the middle of the pins, kept off the gain bus
    trunk_x = {}
    taken = list(drawing.blocked)
    shared = [net for net, (low, high) in span.items() if high > low]
    for net in sorted(shared, key=lambda net: (span[net][0] - span[net][1], natural(net))):
        low, high = span[net]
        values = sorted(xs[net])
        want = round(values[len(values) // 2] / TRUNK_PITCH)
        for step in range(100000):
            x = (want + (step + 1) // 2 * (1 if step % 2 else -1)) * TRUNK_PITCH
            if all(not (x1 - TRUNK_PITCH < x < x2 + TRUNK_PITCH and low <= top and bottom <= high)
                   for x1, x2, bottom, top in taken):
                break
        else:
            raise SystemExit(f"no room for the trunk of {net}")
        trunk_x[net] = x
        taken.append((x, x, low, high))

    counts = {}
    track_y = {}
    for channel in drawing.channels:
        pins = drawing.pins.get(channel, [])
        intervals = {}
        for net, x, _, _ in pins:
            low, high = intervals.get(net, (x, x))
            intervals[net] = (min(low, x), max(high, x))
        for net, (low, high) in intervals.items():
            if net in trunk_x:
                intervals[net] = (min(low, trunk_x[net]), max(high, trunk_x[net]))

        # a stub from below and one from above at the same x need the lower net's track underneath
        by_x = {}
        for net, x, _, side in pins:
            by_x.setdefault(x, {}).setdefault(side, set()).add(net)
        lower, upper = set(), set()
        for sides in by_x.values():
            below, above = sides.get("below", set()), sides.get("above", set())
            if below and above and below != above:
                if len(below | above) > 2 or below & above:
                    raise SystemExit(f"{channel}: stubs of {sorted(below | above)} meet at one x")
                lower |= below
                upper |= above
        if lower & upper:
            raise SystemExit(f"{channel}: {sorted(lower & upper)} must be both under and over")

        tracks = []
        assignment = {}
        for group in (lower, set(intervals) - lower - upper, upper):
            ends = []
            for low, high, net in sorted((intervals[n][0], intervals[n][1], n) for n in group):
                for t, end in enumerate(ends):
                    if end + TRACK_GAP < low:
                        ends[t] = high
                        assignment[net] = len(tracks) + t
                        break
                else:
                    assignment[net] = len(tracks) + len(ends)
                    ends.append(high)
            tracks += ends
        counts[channel] = len(tracks)
        if not emit:
            continue
        if len(tracks) > drawing.tracks.get(channel, 0):
            raise SystemExit(f"{channel} needs {len(tracks)} tracks")
        y0 = drawing.channel_y[channel]
        for net, (low, high) in intervals.items():
            y = y0 + assignment[net] * track_pitch(channel) + TRACK_WIDTH / 2
            track_y.setdefault(net, []).append((y, channel, low, high))
            drawing.box("Metal3", low - 0.25, y - TRACK_WIDTH / 2, max(high, low + 0.5) + 0.25, y + TRACK_WIDTH / 2)
            if net in trunk_x:
                drawing.cut("Via3", trunk_x[net], y)
        for net, x, y, _ in pins:
            track = y0 + assignment[net] * track_pitch(channel) + TRACK_WIDTH / 2
            drawing.box("Metal2", x - STUB_WIDTH / 2, min(y, track) - 0.145, x + STUB_WIDTH / 2, max(y, track) + 0.145)
            drawing.cut("Via2", x, track)
    if emit:
        for net, x in trunk_x.items():
            ys = [y for y, _, _, _ in track_y[net]]
            drawing.box("Metal4", x - TRUNK_WIDTH / 2, min(ys) - 0.145, x + TRUNK_WIDTH / 2, max(ys) + 0.145)
    return counts, trunk_x, track_y


# Floorplan, bottom to top

# The inverters sit next to the gates that they drive, so that no control line runs past the fine string.
GROUPS = [
    ("selector_inverters", r"[np]_(fine|offset_code)\d+_(first|second)$"),
    ("offset_select", r"offset_select\d+_\d+$"),
    ("offset", r"offset\d+$"),
    ("fine_select", r"[np]_select\d+_\d+$"),
    ("fine", r"fine\d+$"),
    ("row_switches", r"[np]_row\d+_(low|high)$"),
    ("switch_inverters", r"[np]_((col|row)\d+_(first|second)|gain_sel\d+)$"),
] + [(f"column{r}", rf"[np]_col{r}_\d+_(low|high)$") for r in range(schematic.ROWS)]


def floorplan(tracks):
    """Every group from the bottom up, then the array and the gain block; `tracks` sizes the channels."""
    devices = parse_netlist()
    drawing = Drawing(tracks)
    placed = set()

    def take(pattern):
        chosen = [d for d in devices if re.match(pattern, d["name"])]
        placed.update(d["name"] for d in chosen)
        return chosen

    y = 0.0
    x_end = 0.0
    for name, pattern in GROUPS:
        chosen = take(pattern)
        if chosen and chosen[0]["kind"] in ("nmos", "pmos"):
            x_end, y = mos_rows(drawing, name, chosen, y, outer_gates=name in OUTER_GATES)
        elif chosen:
            x_end, y = resistor_row(drawing, name, chosen, y, x_end)

    feed, ladder_x = coarse_array(drawing, take(r"coarse\d+$"), y + 2.0)
    top_channel = f"array{schematic.ROWS}"
    gain_y = drawing.channel_y[top_channel] + tracks.get(top_channel, 0) * TRACK_PITCH + CHANNEL_MARGIN
    gain_block(drawing, take(r"gain_unit\d+$"), take(r"gain_switch\d+$"), feed, ladder_x, gain_y)

    missing = [d["name"] for d in devices if d["name"] not in placed]
    if missing:
        raise SystemExit(f"no place in the floorplan for {missing[:6]}")
    return drawing


def build(write):
    # The channel heights follow from the routing, which depends on x alone, so a first pass sizes them.
    counts, _, _ = route(floorplan({}), emit=False)
    drawing = floorplan(counts)
    _, trunk_x, track_y = route(drawing, emit=True)

    # port labels on the trunk top, or on the track of a net that stays in one channel
    for port in schematic.PORTS:
        if port in drawing.labels:
            continue
        if port in trunk_x:
            drawing.label(port, "Metal4", trunk_x[port], max(y for y, _, _, _ in track_y[port]))
        elif port in track_y:
            y, _, low, _ = track_y[port][0]
            drawing.label(port, "Metal3", low, y)
        else:
            raise SystemExit(f"port {port} has no pin")

    if write:
        drawing.top.flatten(True)
        folder = os.path.join(ROOT, "build/layout")
        os.makedirs(folder, exist_ok=True)
        drawing.layout.write(os.path.join(folder, "konlad_string.gds"))
    return drawing


def check_netlist(path):
    """The netlist under judgment must be this generator's cell: its ports in order, its MOS width by model
    and its resistors, shorted dummies left out."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SystemExit(f"cannot read the netlist: {error}")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt konlad_string ")]
    if not start:
        raise SystemExit(f"{path} has no konlad_string")
    ports = lines[start[0]].split()[2:]
    if ports != schematic.PORTS:
        raise SystemExit(f"{path}: konlad_string has ports {' '.join(ports[:6])} ..., not the generator's")

    def summary(device_lines):
        widths, resistors = {}, {}
        for line in device_lines:
            fields = line.split()
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            models = [field for field in fields[1:] if field in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh")]
            if not models:
                continue
            if models[0].startswith("sg13_lv_"):
                widths[models[0]] = widths.get(models[0], 0.0) + value_um(params["w"])
            elif fields[1] != fields[2]:
                resistors[models[0]] = resistors.get(models[0], 0) + 1
        return {model: round(width, 3) for model, width in widths.items()}, resistors

    body = []
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line[:1] in "xXmMrR":
            body.append(line)
    else:
        raise SystemExit(f"{path}: konlad_string has no .ends")
    expected = summary(line for line in schematic.netlist().splitlines() if line.startswith("x"))
    found = summary(body)
    if found != expected:
        raise SystemExit(f"{path}: konlad_string holds {found}, the generator {expected}")


def worst(wires):
    """The path with the highest maximum resistance."""
    if not wires:
        raise SystemExit("no string path was measured")
    return max(wires, key=lambda wire: wire[2])


def drop_lsb(ohms):
    return ohms * REFERENCE_CURRENT / LSB


def report(drawing, wires_file):
    for path, _, maximum in drawing.wires:
        print(f"{path} = {maximum:.4f}")
    path, _, maximum = worst(drawing.wires)
    box = drawing.top.dbbox()
    print(f"# worst path {path}, cell {box.width():.1f} x {box.height():.1f} um")
    print(f"wire_worst_ohm = {maximum:.4f}")
    print(f"wire_worst_lsb = {drop_lsb(maximum):.4f}")
    if wires_file:
        with open(wires_file, "w") as handle:
            for path, typical, maximum in drawing.wires:
                handle.write(f"{path} {typical:.5f} {maximum:.5f}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--print-only", action="store_true", help="print the wire resistances and write nothing")
    parser.add_argument("--netlist", help="check first that this netlist holds the generator's konlad_string")
    args = parser.parse_args()
    if args.netlist is not None:
        check_netlist(args.netlist)
    drawing = build(write=not args.print_only)
    report(drawing, None if args.print_only else os.path.join(ROOT, "build/layout/konlad_string.wires"))


if __name__ == "__main__":
    main()
