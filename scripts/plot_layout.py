import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description="Render a GDS file to a PNG with the PDK's layer colours.")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--height", type=int, default=1000)
arguments = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.load_layout(arguments.gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Implants and markers would cover the devices in a plan view.
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

box = view.active_cellview().cell.dbbox().enlarged(2, 2)
width = round(arguments.height * box.width() / box.height())
view.save_image_with_options(arguments.png, width, arguments.height, 0, 0, 0, box, False)
