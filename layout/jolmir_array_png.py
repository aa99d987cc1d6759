# Jolmir array picture

import os

import pya

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
TECH = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

gds = globals().get("gds") or os.path.join(ROOT, "build", "layout", "jolmir_array.gds")
png = globals().get("png") or os.path.join(ROOT, "build", "layout", "jolmir_array.png")
region = globals().get("region")
if not os.path.isfile(gds):
    raise SystemExit(f"jolmir_array_png: {gds} is missing, run make layout first")

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(TECH):
    view.load_layer_props(TECH)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Zoom to a window given as x1,y1,x2,y2 in um
if region:
    x1, y1, x2, y2 = (float(part) for part in region.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))

# Hide the implant and marker layers, which cover the devices
hidden = {(14, 0), (40, 0), (51, 0), (52, 0), (63, 0), (111, 0), (28, 0), (32, 0)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layers.next()

width, height = (1600, 1870) if not region else (1600, int(1600 * (y2 - y1) / (x2 - x1)))
view.save_image(png, width, height)
print(f"jolmir_array_png: wrote {png}")
