#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py  PNG view of a drawn cell with the kit's colours
# ==============================================================================
"""Run with the Python that has the klayout module: plot_layout.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# hide implants, wells and cuts, which cover the devices in the kit's colours
hidden = {(64, 20), (93, 44), (94, 20), (125, 44), (95, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) not in hidden
    view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
