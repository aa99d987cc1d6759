# Small layouts for the kit rule tests

import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "IND": (27, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def tie(cell, x1, y1, x2, y2, contact=True):
    # Draw p+ active with its implant, contacted in the middle unless told otherwise
    box(cell, "Activ", x1, y1, x2, y2)
    box(cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    if contact:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def placed(cell, name):
    # Create a subcell at the origin, so that the script must read through the hierarchy
    child = cell.layout().create_cell(name)
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    return child


# Latch-up distance

def lu_strip(far):
    # Draw an N+ strip whose far end lies far um right of a 1 um tie
    def draw(cell):
        tie(placed(cell, "tap"), 0, 0, 1, 1)
        box(cell, "Activ", 1.5, 0, 1 + far, 1)
    return draw


def lu_diagonal(corner):
    # Draw an N+ square whose far corner lies corner um beyond the tie's corner in both axes
    def draw(cell):
        tie(cell, 0, 0, 1, 1)
        box(cell, "Activ", 10, 10, 1 + corner, 1 + corner)
    return draw


def lu_two_areas(right, left, right_first):
    def draw(cell):
        tie(cell, 0, 0, 1, 1)
        areas = [(2, 0, 1 + right, 1), (-left, 0, -1, 1)]
        for area in areas if right_first else areas[::-1]:
            box(cell, "Activ", *area)
    return draw


def lu_nwell(cell):
    # Far N+ inside an n-well is an n-well tie, not a latch-up source
    lu_strip(19.8)(cell)
    box(cell, "Activ", 50, 0, 60, 1)
    box(cell, "NWell", 49, -1, 61, 2)


def lu_uncontacted(cell):
    # P+ without a contact beside the far end is no tie
    lu_strip(19.8)(cell)
    tie(cell, 21, 0, 22, 1, contact=False)


def lu_no_tie(cell):
    box(cell, "Activ", 0, 0, 5, 1)
    tie(cell, 6, 0, 7, 1, contact=False)


# Space beside wide lines

def wide_line(layer, width, length, above, below, runs=(1.2, 1.2), widths=(0.16, 0.16), wide_first=True):
    # Draw a wide line along x from the origin, with a neighbour above and one below at the given spaces
    def draw(cell):
        shapes = [(0, 0, length, width)]
        if above is not None:
            shapes.append((1, width + above, 1 + runs[0], width + above + widths[0]))
        if below is not None:
            shapes.append((1, -below - widths[1], 1 + runs[1], -below))
        for index, shape in enumerate(shapes if wide_first else shapes[::-1]):
            box(placed(cell, f"piece{index}") if index == 1 else cell, layer, *shape)
    return draw


def two_wide(layer, width, space):
    def draw(cell):
        box(cell, layer, 0, 0, 5, width)
        box(cell, layer, 0, width + space, 5, 2 * width + space)
    return draw


def metal_pair(near, far):
    # Draw wide lines on two layers, the nearer neighbour on the first
    def draw(cell):
        wide_line(near[0], 0.4, 5, near[1], None, widths=(0.2, 0.2))(cell)
        wide_line(far[0], 0.4, 5, far[1], None, widths=(0.2, 0.2))(cell)
    return draw


def layers_apart(cell):
    # Draw a Metal3 line 0.1 um beside a wide Metal2 line
    box(cell, "Metal2", 0, 0, 5, 0.4)
    box(cell, "Metal3", 0, 0.5, 5, 0.7)


def inductor(cell):
    wide_line("TopMetal2", 5.2, 60, 4.8, None, runs=(52, 52), widths=(2, 2))(cell)
    box(cell, "IND", -1, -1, 61, 6.2)


def empty_top(cell):
    cell.layout().create_cell("spare")


CASES = {
    "lu_inside": lu_strip(19.8),
    "lu_outside": lu_strip(20.2),
    "lu_diagonal_inside": lu_diagonal(14.0),
    "lu_diagonal_outside": lu_diagonal(14.3),
    "lu_near_area_first": lu_two_areas(12, 18, True),
    "lu_far_area_first": lu_two_areas(18, 12, False),
    "lu_nwell": lu_nwell,
    "lu_uncontacted": lu_uncontacted,
    "lu_no_tie": lu_no_tie,
    "m1_inside": wide_line("Metal1", 0.31, 5, 0.23, None),
    "m1_outside": wide_line("Metal1", 0.31, 5, 0.21, None),
    "m1_at_rule": wide_line("Metal1", 0.31, 5, 0.22, None),
    "m1_narrow": wide_line("Metal1", 0.30, 5, 0.21, 0.21),
    "m1_short_run": wide_line("Metal1", 0.31, 5, 0.21, 0.25, runs=(1.0, 1.2)),
    "m1_nearer_above": wide_line("Metal1", 0.31, 5, 0.24, 0.26),
    "m1_nearer_below": wide_line("Metal1", 0.31, 5, 0.26, 0.24, wide_first=False),
    "m1_two_wide": two_wide("Metal1", 0.31, 0.21),
    "m1_10um_inside": wide_line("Metal1", 10.2, 12, 0.62, None, runs=(10.5, 10.5), widths=(0.3, 0.3)),
    "m1_10um_outside": wide_line("Metal1", 10.2, 12, 0.58, None, runs=(10.5, 10.5), widths=(0.3, 0.3)),
    "mn_narrow": wide_line("Metal2", 0.39, 5, 0.22, 0.22, widths=(0.2, 0.2)),
    "mn_short_run": wide_line("Metal3", 0.4, 5, 0.22, 0.26, runs=(1.0, 1.2), widths=(0.2, 0.2)),
    "mn_nearer_metal2": metal_pair(("Metal2", 0.25), ("Metal4", 0.27)),
    "mn_nearer_metal4": metal_pair(("Metal4", 0.25), ("Metal2", 0.27)),
    "mn_two_wide": two_wide("Metal4", 0.4, 0.23),
    "mn_layers_apart": layers_apart,
    "mn_10um_inside": wide_line("Metal3", 10.2, 12, 0.62, None, runs=(10.5, 10.5), widths=(0.3, 0.3)),
    "mn_10um_outside": wide_line("Metal3", 10.2, 12, 0.58, None, runs=(10.5, 10.5), widths=(0.3, 0.3)),
    "mn_10um_short_run": wide_line("Metal5", 10.2, 12, 0.5, 0.7, runs=(9.5, 10.5), widths=(0.3, 0.3)),
    "mn_10um_narrow": wide_line("Metal5", 9.9, 12, 0.5, None, runs=(10.5, 10.5), widths=(0.3, 0.3)),
    "tm2_inside": wide_line("TopMetal2", 5.2, 60, 5.2, None, runs=(52, 52), widths=(2, 2)),
    "tm2_outside": wide_line("TopMetal2", 5.2, 60, 4.8, None, runs=(52, 52), widths=(2, 2)),
    "tm2_short_run": wide_line("TopMetal2", 5.2, 60, 4.8, None, runs=(50, 50), widths=(2, 2)),
    "tm2_inductor": inductor,
    "empty_top": empty_top,
}
for layer in METALS:
    CASES[f"mn_inside_{layer}"] = wide_line(layer, 0.4, 5, 0.25, None, widths=(0.2, 0.2))
    CASES[f"mn_outside_{layer}"] = wide_line(layer, 0.4, 5, 0.23, None, widths=(0.2, 0.2))


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "."
    os.makedirs(folder, exist_ok=True)

    # Draw every case in a cell named top
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout.create_cell("top"))
        layout.write(os.path.join(folder, f"{name}.gds"))

    # Damage copies of a good case
    with open(os.path.join(folder, "lu_inside.gds"), "rb") as handle:
        good = handle.read()
    damaged = {"empty.gds": b"", "garbled.gds": b"layout of the array\n" * 20,
               "truncated.gds": good[:len(good) // 2], "zeroed.gds": good[:4] + bytes(len(good) - 4)}
    for name, data in damaged.items():
        with open(os.path.join(folder, name), "wb") as handle:
            handle.write(data)
    print(f"cases: wrote {len(CASES) + len(damaged)} layouts to {folder}", file=sys.stderr)


if __name__ == "__main__":
    main()
