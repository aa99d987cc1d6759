# Kit PCells and drawing primitives

import fcntl
import os
import sys
import tempfile

import klayout.db as db

# Layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

KIT_LOCK = None

BUILD = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")


def load_kit(script, pcells=("nmos", "pmos", "cmim", "rppd", "ptap1", "ntap1")):
    # Hold a lock on the kit for the rest of the script
    # The kit's PCell library writes and removes a file of its own in the temporary folder while it
    # loads, so two scripts that draw at once, as parallel fault builds do, break each other.
    global KIT_LOCK
    KIT_LOCK = open(os.path.join(tempfile.gettempdir(), "sg13g2_pycell_lib.lock"), "w")
    fcntl.flock(KIT_LOCK, fcntl.LOCK_EX)

    pdk_root = os.environ.get("PDK_ROOT", "")
    python_dir = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(python_dir):
        sys.exit(f"{script}: no IHP SG13G2 PCells under PDK_ROOT ({python_dir})")
    sys.path.insert(0, python_dir)
    sys.path.insert(0, os.path.join(python_dir, "pycell4klayout-api", "source", "python"))
    import pya  # noqa: F401
    import sg13g2_pycell_lib  # noqa: F401
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        sys.exit(f"{script}: the PCell library SG13_dev did not load")
    for name in pcells:
        if library.layout().pcell_declaration(name) is None:
            sys.exit(f"{script}: SG13_dev has no PCell {name}")


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, layer, x1, x2, y, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def device(self, name, params, x, y, mirror=False, rotate=False):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        if variant is None:
            sys.exit(f"{self.cell.name}: PCell {name} {params} was not created")
        rotation = db.DTrans.M0 if mirror else db.DTrans.R90 if rotate else db.DTrans.R0
        self.cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(rotation, db.DVector(x, y))))

    def via(self, x, y, lower, upper, pad=0.5):
        first = METALS.index(lower)
        last = METALS.index(upper)
        for level in range(first, last + 1):
            self.box(METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        for level in range(first, last):
            self.box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def top_via(self, x, y):
        self.box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        self.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box("TopMetal1", x - 0.9, y - 0.9, x + 0.9, y + 0.9)

    def poly_contacts(self, x1, x2, y, inset=0.07):
        # Poly strap with one row of contacts and its Metal1
        self.box("GatPoly", x1, y - 0.225, x2, y + 0.225)
        count = int((x2 - x1 - 2 * inset - 0.16) / 0.34) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.34 / 2
        for index in range(count):
            cx = start + index * 0.34
            self.box("Cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
        self.box("Metal1", start - 0.14, y - 0.2, start + (count - 1) * 0.34 + 0.14, y + 0.2)

    def label(self, layer, name, x, y):
        number = LAYERS[layer][0]
        pin = self.layout.layer(number, 2)
        self.cell.shapes(pin).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.cell.shapes(pin).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
        text = self.layout.layer(number, 25)
        self.cell.shapes(text).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def strip(l, k):
    # Centre of source or drain strip k of a MOS PCell
    return 0.15 + k * (l + 0.38)


def gate_strap(canvas, x, y, l, fingers, side, y_strap):
    # Extend every gate to a poly strap at y_strap and contact it
    for k in range(fingers):
        left = x + 0.34 + k * (l + 0.38)
        canvas.box("GatPoly", left, y + side * 0.1, left + l, y_strap)
    canvas.poly_contacts(x + 0.34, x + 0.34 + (fingers - 1) * (l + 0.38) + l, y_strap)


def core_column(canvas, kind, x, row_a, row_b, width, length):
    # One column of a two-row core, a finger in each row, both gates contacted in the middle and joined
    finger = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": 1}
    canvas.device(kind, finger, x, row_a)
    canvas.device(kind, finger, x, row_b)
    for edge, side in ((row_a, -1), (row_b + width, 1)):
        y_contact = edge + side * 0.38
        canvas.box("GatPoly", x + 0.34, edge, x + 0.34 + length, y_contact + side * 0.225)
        canvas.poly_contacts(x + 0.34, x + 0.34 + length, y_contact, inset=0.2)
    canvas.vline("Metal1", x + 0.34 + length / 2, row_b + width + 0.18, row_a - 0.18, 1.68)


def substrate_ring(canvas, left, right, bottom, top, width=1.0):
    # Ring of ptap strips, its sides with pSD over their full height so that the corners merge
    canvas.device("ptap1", {"w": f"{right - left:.2f}u", "l": f"{width:g}u"}, left, bottom)
    canvas.device("ptap1", {"w": f"{right - left:.2f}u", "l": f"{width:g}u"}, left, top - width)
    side = top - bottom - 2 * width - 0.6
    for x in (left, right - width):
        canvas.device("ptap1", {"w": f"{width:g}u", "l": f"{side:.2f}u"}, x, bottom + width + 0.3)
        canvas.box("Metal1", x + 0.08, bottom + 0.5, x + width - 0.08, top - 0.5)
        canvas.box("pSD", x - 0.03, bottom, x + width + 0.03, top)
    canvas.box("Metal1", left + 0.08, bottom + 0.1, right - 0.08, bottom + width - 0.1)
    canvas.box("Metal1", left + 0.08, top - width + 0.1, right - 0.08, top - 0.1)


def new_cell(script):
    # Load the kit and open an empty layout whose top cell is named after the script
    load_kit(script)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(script)
    return layout, top, Canvas(layout, top)


def x_column(canvas, x, bottom, top, tracks, core_width, track_width):
    # A cascode's X up a Metal3 column to its stage, joined to each of its tracks across the core on Metal2
    canvas.vline("Metal3", x, bottom, top, 0.5)
    for track in tracks:
        canvas.via(x, track, "Metal2", "Metal3")
        canvas.hline("Metal2", min(x, 0.0), max(x, core_width), track, track_width)


def write(layout, top, script):
    # Write the GDS under build/layout and report the cell's size
    os.makedirs(BUILD, exist_ok=True)
    path = os.path.join(BUILD, f"{top.name}.gds")
    layout.write(path)
    box = top.dbbox()
    print(f"{script}: wrote {os.path.relpath(path)}, {box.width():.1f} x {box.height():.1f} um")
