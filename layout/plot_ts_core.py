"""Picture of the drawn core for the design notes: $PYTHON_EXE layout/plot_ts_core.py GDS PNG"""
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH_PX = 700

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

# Only the layers that show the floorplan: wells, diffusion, poly, resistor marker, metals and the MIM
shown = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layers.next()

cell = view.active_cellview().cell
box = cell.dbbox()
view.save_image(png, WIDTH_PX, int(WIDTH_PX * box.height() / box.width()))
