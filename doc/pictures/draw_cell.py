import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, so that the picture shows devices, rings and routing and not every marker.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0), (36, 0), (67, 0), (126, 0)}

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=800)
arguments = parser.parse_args()

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
for path in (arguments.gds, layers):
    if not os.path.isfile(path):
        sys.exit(f"draw_cell: {path} is missing")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(arguments.gds, True)
view.load_layer_props(layers)

# VISIBLE LAYERS
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(iterator, properties)
    iterator.next()

view.max_hier()
view.zoom_fit()
box = view.box()
height = round(arguments.width * box.height() / box.width())
view.save_image(arguments.png, arguments.width, height)
print(f"wrote {arguments.png}, {arguments.width} x {height} pixels")
