# Picture of a drawn cell

import argparse
import os

import pya

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
TECH = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 1600

parser = argparse.ArgumentParser(description="Render build/layout/CELL.gds to build/layout/CELL.png")
parser.add_argument("cell", help="drawn cell, for example jolmir_array")
parser.add_argument("--region", help="window x1,y1,x2,y2 in um, the whole cell by default")
options = parser.parse_args()
gds = os.path.join(ROOT, "build", "layout", f"{options.cell}.gds")
png = os.path.join(ROOT, "build", "layout", f"{options.cell}.png")
if not os.path.isfile(gds):
    raise SystemExit(f"picture: {gds} is missing, run make layout first")

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(TECH):
    view.load_layer_props(TECH)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Fit the window, the whole cell unless a region is given
if options.region:
    x1, y1, x2, y2 = (float(part) for part in options.region.split(","))
    box = pya.DBox(x1, y1, x2, y2)
else:
    box = view.cellview(0).cell.dbbox()
view.zoom_box(box)

# Hide the implant and marker layers, which cover the devices
hidden = {(14, 0), (40, 0), (51, 0), (52, 0), (63, 0), (111, 0), (28, 0), (32, 0)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layers.next()

view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))
print(f"picture: wrote {os.path.relpath(png)}")
