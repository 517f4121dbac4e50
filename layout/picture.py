# ============================================================================
# picture.py          Layout picture of a drawn block
# ============================================================================
# Each doc/CELL_layout.png is generated from the block's GDS by this script,
# through
#   klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG
# (make layout-png). Part names are written on a layer of the view only.
import os
import sys

import pya

# ----------------------------------------------------------------------------
# Layers shown: GDS layer, datatype, colour, dither pattern
# ----------------------------------------------------------------------------
LAYERS = [
    (64, 20, 0xc8e6c9, 1),   # n-well
    (65, 20, 0x43a047, 0),   # diffusion
    (65, 44, 0x1b5e20, 0),   # tap
    (66, 20, 0xe53935, 0),   # poly
    (67, 20, 0x8e24aa, 2),   # local interconnect
    (68, 20, 0x1e88e5, 2),   # metal 1
    (69, 20, 0xfb8c00, 2),   # metal 2
    (70, 20, 0x6d4c41, 2),   # metal 3
    (68, 44, 0x000000, 0),   # via 1
    (69, 44, 0x000000, 0),   # via 2
]
NOTES = (1000, 0)

# Part names at their places, in microns of each cell
PARTS = {
    "todiv_core": [
        ("latch 1", 9.2, 16.6), ("latch 2", 27.2, 16.6),
        ("latch 4", 8.8, -16.6), ("latch 3", 26.8, -16.6),
        ("clock pair A", 27.5, 4.96), ("clock pair B", 8.5, -4.96),
        ("tails  A B over B A", 18.0, 0.0),
    ],
    "todiv_bias": [
        ("iref array", 33.5, 25.0), ("cut switches, power-down", 20.4, 27.5),
        ("PMOS mirror", 35.0, 32.4), ("kick capacitor", 41.3, 13.0),
        ("vbn diode", 26.0, 17.5), ("drivers", 31.6, 40.2),
    ],
    "todiv_dual": [
        ("state", 42.0, -12.0), ("look-ahead mux", 108.0, -12.0),
        ("state", 151.0, -12.0), ("request", 48.0, 12.0),
        ("output mux", 102.0, 12.0), ("output buffer", 164.0, 12.0),
        ("lines on metal 4", 110.0, 0.0),
    ],
    "todiv_inbuf": [
        ("tail 4 x 22", 34.1, 6.2), ("input pair A B B A", 34.1, 14.3),
        ("loads", 34.1, 21.0), ("line resistors either side", 34.1, 35.8),
        ("input capacitor", 12.0, 11.2),
        ("input capacitor", 56.2, 11.2), ("line capacitor", 19.1, 31.3),
        ("line capacitor", 49.1, 31.3),
    ],
    "todiv_outbuf": [
        ("loads", 6.0, 22.0), ("input pair A BB A", 6.0, 8.5),
        ("tail 2 x 14", 6.0, 3.3),
    ],
}
LONG_SIDE = 1000   # pixels


def fail(text):
    print(f"picture.py: {text}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    fail("give the GDS and the picture as -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    fail(f"{gds}: no such GDS; run make layout first")

# ----------------------------------------------------------------------------
# View
# ----------------------------------------------------------------------------
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#000000")
view.set_config("text-font", "2")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
top = layout.top_cell()
if top is None or top.name not in PARTS:
    fail(f"{gds}: top cell is not one of {', '.join(sorted(PARTS))}")

box = top.dbbox()
scale = max(box.width(), box.height())
notes = layout.layer(*NOTES)
for text, x, y in PARTS[top.name]:
    note = pya.DText(text, pya.DTrans(pya.DVector(x, y)))
    note.size = min(scale / 40, min(box.width(), box.height()) / 20)
    note.halign = pya.HAlign.HAlignCenter
    note.valign = pya.VAlign.VAlignCenter
    top.shapes(notes).insert(note)
view.add_missing_layers()
view.max_hier()

shown = {(layer, datatype): (colour, dither) for layer, datatype, colour, dither in LAYERS}
entry = view.begin_layers()
while not entry.at_end():
    properties = entry.current()
    key = (properties.source_layer, properties.source_datatype)
    if key in shown:
        colour, dither = shown[key]
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        properties.visible = True
    elif key == NOTES:
        properties.frame_color = 0x000000
        properties.visible = True
    else:
        properties.visible = False
    view.set_layer_properties(entry, properties)
    entry.next()

view.zoom_fit()
size = (round(LONG_SIDE * box.width() / scale), round(LONG_SIDE * box.height() / scale))
view.save_image(png, *size)
print(f"wrote {png}")
