#!/usr/bin/env python3
# ============================================================================
# rule_check.py  Latch-up tie distance and wide-line space margins
# ============================================================================
import argparse
import math
import os
import sys

import klayout.db as db

USAGE = """\
Measures two rules of the specification on the flattened top cell of a GDS
and prints the worst margin of each as "name = number" in um (negative is a
violation):

  LU.b        every point of N+ active outside NWell lies within 20 um of a
              substrate tie (P+ active outside NWell)
  wide space  M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR

The layers Activ (1/0), pSD (14/0), NWell (31/0) and Metal1 (8/0) must hold
shapes, because without them the N+ area, the ties and the lines cannot be
told apart. Every other layer may be empty and is then reported as having
no shapes.

Exit status: 0 when both rules hold, 1 on a violation, 2 when the file or
its cell can't be read or a needed layer is missing."""

# ----------------------------------------------------------------------------
# Kit layers (sg13g2.lyp, DRC layers_def)
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "DigiSub":     (60, 0),
    "IND":         (27, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}
REQUIRED = ("Activ", "pSD", "NWell", "Metal1")

# ----------------------------------------------------------------------------
# Rule values (sg13g2_tech_default.json)
# ----------------------------------------------------------------------------
LU_B_DISTANCE = 20.0

# deck rule, layer, width above, parallel run above, space (um)
WIDE_RULES = [
    ("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
]
for number in range(2, 6):
    WIDE_RULES.append((f"M{number}.e", f"Metal{number}", 0.39, 1.0,  0.24))
    WIDE_RULES.append((f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# Neighbours are searched out to the space plus each of these in turn.
SEARCH_STEPS = (1.0, 4.0, 16.0, 64.0)

COARSE_SIDES = 32
FINE_SIDES = 1024


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def load(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    if not os.access(path, os.R_OK):
        raise CheckError(f"{path}: not readable")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS ({str(error).split(' in Layout.read')[0]})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), choose one with --cell")
    return layout, tops[0]


def flat_regions(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def lu_b_layers(regions, extent):
    """N+ active outside NWell and substrate ties, as derived in the kit's deck."""
    digisub = regions["DigiSub"]
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(extent) - regions["PWell.block"] - regions["NWell"] - digisub_gap
    activ = regions["Activ"]
    nactiv = activ - (regions["pSD"] + regions["nSD.block"])
    pactiv = activ & regions["pSD"]
    return nactiv & pwell, pactiv & pwell


def circle(radius, sides):
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(area, ties, radius, sides):
    if radius <= 0:
        return area - ties
    return area - ties.minkowski_sum(circle(radius, sides))


def smallest_cover(area, ties, low, high, sides):
    # smallest radius in (low, high] whose inscribed polygon reaches every point
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(area, ties, middle, sides).is_empty():
            high = middle
        else:
            low = middle
    return high


def farthest_from_ties(nplus, ties):
    """Largest distance (dbu) from a point of nplus to the nearest tie, and a box there.

    The distance is the smallest radius of a disk that, swept over the ties,
    covers every point of N+, which is the rule's own wording. Disks are
    polygons inscribed in the circle, coarse first to bracket the radius and
    fine near the answer, so the result is low by well under 1 nm.
    """
    box = nplus.bbox() + ties.bbox()
    reach = math.hypot(box.width(), box.height())
    high = smallest_cover(nplus, ties, 0, math.ceil(reach / math.cos(math.pi / COARSE_SIDES)) + 2, COARSE_SIDES)

    # only points beyond the coarse bracket, and ties within reach of them, matter
    floor = max(0, math.floor((high - 1) * math.cos(math.pi / COARSE_SIDES) ** 2) - 2)
    residue = uncovered(nplus, ties, floor, COARSE_SIDES)
    near = ties.interacting(residue.sized(high + 2))
    radius = smallest_cover(residue, near, floor, high, FINE_SIDES)
    worst = uncovered(residue, near, radius - 1, FINE_SIDES)
    return radius, worst.bbox()


def check_lu_b(regions, extent, dbu):
    """Margin (or None), a note, and the violation if there is one."""
    # The deck flags only N+ shapes with no tie within 20 um of any of their
    # points, so a long strip passes there. Every point is measured here.
    nplus, ties = lu_b_layers(regions, extent)
    if nplus.is_empty():
        return None, "lu_b: no N+ active outside NWell", None
    if ties.is_empty():
        return None, "lu_b: N+ active outside NWell but no substrate tie", "LU.b: no substrate tie for the N+ active"
    radius, where = farthest_from_ties(nplus, ties)
    distance = radius * dbu
    centre = where.center()
    note = (f"lu_b: farthest N+ point {distance:.3f} um from a tie,"
            f" near ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um")
    margin = LU_B_DISTANCE - distance
    failure = None
    if margin < 0:
        failure = f"LU.b: N+ active {-margin:.3f} um beyond {LU_B_DISTANCE:g} um from a tie"
    return margin, note, failure


# ----------------------------------------------------------------------------
# Wide-line space
# ----------------------------------------------------------------------------
def key(rule):
    return rule.lower().replace(".", "_")


def check_wide(regions, rule, dbu):
    rule_name, layer, width, run, space = rule
    name = key(rule_name)
    metal = regions[layer]
    if metal.is_empty():
        return None, f"{name}: {layer} has no shapes"
    # inductors are no wide line for TM2.bR
    source = metal - regions["IND"] if layer == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return None, f"{name}: no {layer} line wider than {width:g} um"

    # The deck's sep of the layer against its own wide part is shielded by the
    # coincident edges and reports nothing between separate lines, so unshielded
    # edge checks are used, on the wide edges that lie on the drawn outline.
    metal_edges = metal.edges()
    wide_edges = wide.edges() & metal_edges
    run_limit = round(run / dbu) + 1
    for step in SEARCH_STEPS:
        reach = round((space + step) / dbu)
        pairs = metal_edges.separation_check(wide_edges, reach, False, db.Metrics.Euclidian, None, run_limit, None,
                                             db.ZeroDistanceMode.NeverIncludeZeroDistance)
        if not pairs.is_empty():
            closest = min(pairs.each(), key=lambda pair: pair.distance())
            centre = closest.bbox().center()
            margin = closest.distance() * dbu - space
            note = (f"{name}: closest space {closest.distance() * dbu:.3f} um"
                    f" near ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um")
            return margin, note
    return None, (f"{name}: no neighbour within {space + SEARCH_STEPS[-1]:g} um of a {layer} line"
                  f" wider than {width:g} um over a run above {run:g} um")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(arguments):
    parser = argparse.ArgumentParser(prog="rule_check.py", description=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check when the file has several top cells")
    options = parser.parse_args(arguments)

    try:
        layout, cell = load(options.gds, options.cell)
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu
    regions = flat_regions(layout, cell)
    missing = [name for name in REQUIRED if regions[name].is_empty()]
    if missing:
        names = ", ".join(f"{name} ({LAYERS[name][0]}/{LAYERS[name][1]})" for name in missing)
        print(f"rule_check: {options.gds}: cell {cell.name} has no shapes on {names}, so the rules can't be decided",
              file=sys.stderr)
        return 2

    failures = []
    lu_b_margin, note, failure = check_lu_b(regions, cell.bbox(), dbu)
    print(note)
    if lu_b_margin is not None:
        print(f"lu_b_margin_um = {lu_b_margin:.3f}")
    if failure:
        failures.append(failure)

    margins = []
    for rule in WIDE_RULES:
        margin, note = check_wide(regions, rule, dbu)
        print(note)
        if margin is None:
            continue
        print(f"{key(rule[0])}_margin_um = {margin:.3f}")
        margins.append(margin)
        if margin < 0:
            failures.append(f"{rule[0]}: space {-margin:.3f} um short of {rule[4]:g} um")
    if margins:
        print(f"wide_space_margin_um = {min(margins):.3f}")
    else:
        print("wide_space: no wide line with a neighbour in reach")

    for failure in failures:
        print(f"rule_check: violation {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
