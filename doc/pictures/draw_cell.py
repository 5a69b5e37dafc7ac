import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, so that the picture shows devices, rings and routing and not every marker.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0), (36, 0), (67, 0), (126, 0), (134, 0)}

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=800)
parser.add_argument("--cell", help="cell to draw, by default the only top cell")
parser.add_argument("--span", type=float, nargs=2, metavar=("X0", "X1"), help="draw only from x0 to x1, in um")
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

# CELL
cellview = view.active_cellview()
layout = cellview.layout()
if arguments.cell:
    cell = layout.cell(arguments.cell)
    if cell is None:
        sys.exit(f"draw_cell: {arguments.gds} has no cell named {arguments.cell}")
else:
    tops = [layout.cell(index) for index in layout.each_top_cell()]
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops)
        sys.exit(f"draw_cell: {arguments.gds} has {len(tops)} top cells ({names}), name one with --cell")
    cell = tops[0]
cellview.cell = cell

# VISIBLE LAYERS
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(iterator, properties)
    iterator.next()

# Every level of the hierarchy is drawn, and the picture takes the proportions of the cell's
# bounding box, which covers its instances.
view.max_hier()
box = cell.dbbox()
if box.empty():
    sys.exit(f"draw_cell: cell {cell.name} is empty")
if arguments.span:
    low, high = arguments.span
    if not box.left <= low < high <= box.right:
        sys.exit(f"draw_cell: the span {low} to {high} um does not lie inside the cell's {box.left} to {box.right} um")
    box = db.DBox(low, box.bottom, high, box.top)
margin = 0.01 * max(box.width(), box.height())
box = box.enlarged(margin, margin)
height = round(arguments.width * box.height() / box.width())
view.save_image_with_options(arguments.png, arguments.width, height, 0, 0, 0, box, False)
print(f"wrote {arguments.png}, {arguments.width} x {height} pixels")
