# Latch-up and wide-line rules on a GDS

import argparse
import math
import os
import sys
from collections import namedtuple

import klayout.db as db

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
from measure import emit, run  # noqa: E402

# Layers and rule values as the IHP SG13G2 KLayout DRC deck defines them (its layer definitions, its common
# derivations of nactiv, pactiv, pwell, ptap and nact_fet, and its rule tables 5.16 Metal1, 5.17 Metaln,
# 5.25 TopMetal2 and 7.2 Latch-up with the default rule values). Only the drawing datatypes count, as there.
# The deck also cuts a 1 nm ring along DigiSub edges out of the p-well, which is left out here.
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD:block": (7, 21), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0), "PWell:block": (46, 21), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# LU.b and the resolution of its distance (um)
LU_B_UM = 20.0
RESOLUTION_UM = 0.01
DISK_SIDES = 512

# Wide-line classes (rule, layers, width above, run above, space, all in um)
Rule = namedtuple("Rule", "name kit layers width run space")
RULES = [
    Rule("metal1_wide", "M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    Rule("metal1_10um", "M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    Rule("metal2_5_wide", "Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    Rule("metal2_5_10um", "Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    Rule("topmetal2_wide", "TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# Neighbours are looked for up to ten times the rule's space
WINDOW = 10

FIGURES = """figures, one "name = number" line each:
  lu_b_nplus_areas          N+ areas outside an n-well
  lu_b_ties                 contacted substrate ties
  lu_b_distance_um          largest distance from N+ to its nearest tie, within +0.01 um (never below)
  lu_b_margin_um            20 um less that distance
""" + "".join(
    f"  {rule.name + '_lines':25} {rule.kit}: pieces of {'/'.join(rule.layers)} wider than {rule.width:g} um\n"
    f"  {rule.name + '_space_um':25} smallest space beside them over a run above {rule.run:g} um\n"
    f"  {rule.name + '_margin_um':25} that space less {rule.space:g} um\n" for rule in RULES) + """
A class with no wide line prints its count only, and so does one with no neighbour within ten times its
space. The distance and the spaces are printed only where there is something to measure.
The exit status is 1 on a violated rule, an unreadable GDS, a missing or empty top cell, or N+ with no tie."""


def progress(text):
    print(f"kit_rules: {text}", file=sys.stderr)


def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: file is missing")
    with open(path, "rb") as handle:
        header = handle.read(4)
    if not header:
        raise ValueError(f"{path}: file is empty")

    # Accept GDS only, because KLayout would also take a stray text file for another format
    if header != b"\x00\x06\x00\x02":
        raise ValueError(f"{path}: not a GDS stream (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable GDS: {error}") from None

    # Find the top cell and make sure it holds something
    cell = layout.cell(top_name)
    if cell is None:
        names = " ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise ValueError(f"{path}: no cell {top_name} (top cells: {names})")
    if cell.bbox().empty():
        raise ValueError(f"{path}: cell {top_name} is empty")
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def grown(ties, radius):
    # Grow by an inscribed polygon one grid step inside the circle, so that no rounded vertex falls outside
    inner = radius - 1
    if inner <= 0:
        return ties.dup()
    points = [db.Point(round(inner * math.cos(2 * math.pi * k / DISK_SIDES)),
                       round(inner * math.sin(2 * math.pi * k / DISK_SIDES))) for k in range(DISK_SIDES)]
    return ties.minkowski_sum(db.Polygon(points))


def latch_up(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, "Activ")
    substrate = region(layout, cell, "NWell") + region(layout, cell, "PWell:block")

    # Derive N+ and the ties outside the n-wells
    # A tie must hold a contact to count, which the deck's ptap does not ask for.
    nplus = activ - region(layout, cell, "pSD") - region(layout, cell, "nSD:block") - substrate
    ties = ((activ & region(layout, cell, "pSD")) - substrate).interacting(region(layout, cell, "Cont"))
    progress(f"LU.b: {nplus.count()} N+ areas outside an n-well, {ties.count()} contacted substrate ties")
    emit("lu_b_nplus_areas", nplus.count())
    emit("lu_b_ties", ties.count())
    if nplus.is_empty():
        return []
    if ties.is_empty():
        raise ValueError("LU.b: N+ outside an n-well with no substrate tie at all")

    # Bisect the growth of the ties until it covers every N+ area. The grown ties never reach beyond the
    # true distance, so the figure can only err high: by the last step, by the polygon's 1/cos(pi/512) and
    # by one grid step, 0.008 um in all at 20 um and under 0.01 um up to 100 um. The kit's deck instead grows
    # the ties in 0.5 um steps with octagon corners and only asks each N+ area to touch them somewhere.
    # A bounding box of both layers bounds every distance.
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_SIDES)) + 2
    if not (nplus - grown(ties, high)).is_empty():
        raise ValueError("LU.b: the ties grown past the layout's diagonal still leave N+ uncovered")
    step = round(RESOLUTION_UM / 2 / dbu)
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle

    # Locate the farthest N+ for the log
    spots = list((nplus - grown(ties, low)).each())
    far = spots[0].bbox().center()
    distance = high * dbu
    progress(f"LU.b: {distance:.3f} um from a tie at ({far.x * dbu:.2f}, {far.y * dbu:.2f}) um, "
             f"{len(spots)} such spots")
    emit("lu_b_distance_um", distance)
    emit("lu_b_margin_um", LU_B_UM - distance)
    if distance > LU_B_UM:
        return [f"LU.b: N+ lies {distance:.3f} um from its nearest substrate tie, over {LU_B_UM:g} um"]
    return []


def wide_space(layout, cell, rule):
    dbu = layout.dbu
    half = round(rule.width / 2 / dbu)
    window = round(WINDOW * rule.space / dbu)
    lines = 0
    nearest = None

    # Open each layer by half the width, as the deck does, and measure from what is left
    for name in rule.layers:
        metal = region(layout, cell, name)
        body = metal - region(layout, cell, "IND") if name == "TopMetal2" else metal
        wide = body.sized(-half).sized(half)
        lines += wide.count()
        if wide.is_empty():
            continue

        # Measure without shielding, because the wide part lies on its own metal and that copy shields every
        # pair of two wide lines, which the kit's deck misses so. A pair seen through other metal then counts
        # too, which can only make the figure smaller.
        pairs = metal.separation_check(wide, window, min_projection=round(rule.run / dbu) + 1, shielded=False)
        for pair in pairs.each():
            if nearest is None or pair.distance() < nearest[0]:
                nearest = (pair.distance(), name, pair.bbox().center())

    # Print the count and, where a neighbour was found, the space
    emit(f"{rule.name}_lines", lines)
    if nearest is None:
        reach = f", none has a neighbour within {WINDOW * rule.space:g} um" if lines else ""
        progress(f"{rule.kit}: {lines} wide lines{reach}")
        return []
    distance, name, where = nearest
    space = distance * dbu
    progress(f"{rule.kit}: {lines} wide lines, smallest space {space:.3f} um on {name} "
             f"near ({where.x * dbu:.2f}, {where.y * dbu:.2f}) um")
    emit(f"{rule.name}_space_um", space)
    emit(f"{rule.name}_margin_um", space - rule.space)
    if distance < round(rule.space / dbu):
        return [f"{rule.kit}: {space:.3f} um beside a wide line on {name}, under {rule.space:g} um"]
    return []


def main():
    parser = argparse.ArgumentParser(description="Measure the kit's LU.b and wide-line space rules on a GDS.",
                                     epilog=FIGURES, formatter_class=argparse.RawDescriptionHelpFormatter)
    default = os.path.normpath(os.path.join(ROOT, "build", "layout", "jolmir_array.gds"))
    parser.add_argument("gds", nargs="?", default=default, help="layout to read (default %(default)s)")
    parser.add_argument("top", nargs="?", default="jolmir_array", help="cell to measure (default %(default)s)")
    arguments = parser.parse_args()

    # Read the layout
    progress(f"reading {arguments.gds}, cell {arguments.top}")
    layout, cell = read_layout(arguments.gds, arguments.top)

    # Measure every rule before judging any
    violations = latch_up(layout, cell)
    for rule in RULES:
        violations += wide_space(layout, cell, rule)
    if violations:
        raise ValueError("; ".join(violations))
    progress("every rule met")


if __name__ == "__main__":
    run(main)
