# Core layout picture
# Generates doc/core_layout.png from build/layout/core.gds. Run it from the project root with
# klayout -zz -r layout/render.py

import os
import sys

import pya

SOURCE = "build/layout/core.gds"
TARGET = "doc/core_layout.png"
WIDTH = 1000

# Drawn layers worth showing, bottom up, with fill colours and KLayout dither patterns
LAYERS = [
    ((64, 20), 0xb0b0b0, 1, "nwell"),
    ((65, 20), 0x2e8b57, 0, "diffusion"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((86, 20), 0xa0522d, 2, "high resistance poly"),
    ((67, 20), 0x6a5acd, 3, "local interconnect"),
    ((68, 20), 0x1e90ff, 5, "metal1"),
    ((69, 20), 0xff8c00, 9, "metal2"),
    ((70, 20), 0x228b22, 13, "metal3"),
    ((71, 20), 0xc71585, 0, "metal4"),
]

if not os.path.exists(SOURCE):
    print(f"render: {SOURCE} is missing, run make layout first")
    sys.exit(1)

# load the layout into a view
view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.clear_layers()
cellview = view.active_cellview()
layout = cellview.layout()
for (number, datatype), colour, pattern, name in LAYERS:
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    properties = pya.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)

# draw the whole hierarchy on white and write the picture
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
box = cellview.cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(TARGET, WIDTH, height)
print(f"render: wrote {TARGET}, {WIDTH} x {height} pixels")
