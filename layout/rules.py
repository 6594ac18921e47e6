"""Latch-up tie distance and wide-metal spacing, measured on a drawn GDS."""

import math
import os
import sys

import klayout.db as db

# GDS layers of the kit's DRC layer definitions
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b, um
TIE_REACH = 20.0

# Wide-line spacing: rule, layers, width above, parallel run above, minimum space (um)
SPACING_RULES = [
    ("m1_e", ["Metal1"], 0.3, 1.0, 0.22),
    ("m1_f", ["Metal1"], 10.0, 10.0, 0.6),
    ("mn_e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("mn_f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("tm2_br", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# Spaces up to this many times the rule's minimum are searched for the smallest one
SEARCH_FACTOR = 4

CIRCLE_POINTS = 512


class CannotRun(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise CannotRun(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"{path}: unreadable ({error})")
    top = layout.cell(top_name)
    if top is None:
        raise CannotRun(f"{path}: no cell {top_name}")
    return layout, top


def shapes(layout, top, gds):
    index = layout.find_layer(*gds)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    # The points sit on the circle, so the polygon falls short by at most 0.002 % of the radius.
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    return nplus - ties.minkowski_sum(circle(radius))


def latchup(layout, top):
    """LU.b: every part of N+ Activ in PWell within 20 um of a pSD-PWell tie."""
    activ = shapes(layout, top, ACTIV)
    if activ.is_empty():
        return None
    psd = shapes(layout, top, PSD)
    outside = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    nplus = ((activ - psd - shapes(layout, top, NSD_BLOCK)) - outside).merged()
    ties = ((activ & psd) - outside).merged()
    if nplus.is_empty():
        print("LU.b: no N+ Activ outside NWell", file=sys.stderr)
        return None

    figures = {"lu_b_nplus_areas": nplus.count()}
    if ties.is_empty():
        print("LU.b: no substrate tie, so no distance", file=sys.stderr)
        figures["lu_b_violations"] = nplus.count()
        return figures

    reach = round(TIE_REACH / layout.dbu)
    violations = nplus.interacting(beyond(nplus, ties, reach)).count()
    figures["lu_b_violations"] = violations

    # smallest radius that covers every N+ point, by bisection
    low, high = (reach, 2 * reach) if violations else (0, reach)
    while not beyond(nplus, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    figures["lu_b_worst_um"] = round(high * layout.dbu, 3)
    return figures


def spacing(layout, top, rule, layers, width, run, minimum):
    """M1.e, M1.f, Mn.e, Mn.f and TM2.bR: space beside the wide part of a line."""
    dbu = layout.dbu
    metals = [shapes(layout, top, METALS[layer]) for layer in layers]
    metals = [metal for metal in metals if not metal.is_empty()]
    if not metals:
        return None

    wide_lines = 0
    violations = 0
    smallest = None
    for metal in metals:
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        wide_lines += wide.count()
        if wide.is_empty():
            continue

        # Shielding is off because the wide part's own edges lie on its line's edges and would
        # hide the gap between two wide lines.
        pairs = metal.separation_check(
            wide, round(SEARCH_FACTOR * minimum / dbu), False, db.Region.Projection,
            None, round(run / dbu) + 1, None, False)
        if pairs.is_empty():
            continue
        closest = min(pair.distance() for pair in pairs) * dbu
        smallest = closest if smallest is None else min(smallest, closest)
        # One gap between two wide lines is seen from both sides, so count merged markers.
        markers = pairs.with_distance(0, round(minimum / dbu), False).polygons(1)
        violations += markers.merged().count()

    figures = {f"{rule}_wide_lines": wide_lines, f"{rule}_violations": violations}
    if smallest is not None:
        figures[f"{rule}_min_space_um"] = round(smallest, 3)
    return figures


def measure(path, top_name):
    layout, top = load(path, top_name)
    results = [latchup(layout, top)]
    for rule in SPACING_RULES:
        results.append(spacing(layout, top, *rule))
    figures = {}
    for result in results:
        figures.update(result or {})
    if not figures:
        raise CannotRun(f"{path}: cell {top_name} holds none of Activ, Metal1 to Metal5 and TopMetal2")
    return figures


def main(argv):
    if len(argv) != 3:
        print("usage: rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    try:
        figures = measure(argv[1], argv[2])
    except CannotRun as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value}")
    violated = sum(value for name, value in figures.items() if name.endswith("_violations"))
    return 1 if violated else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
