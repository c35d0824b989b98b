# Draws a picture of one or more GDS files for make layout-png. The PNGs are generated, so edit this and not the pictures.
# Usage: plot.py PNG WIDTH GDS[@X,Y] ..., each GDS placed with its origin at X, Y um.
import os
import sys

import klayout.db as db
import klayout.lay as lay

png, width = sys.argv[1], int(sys.argv[2])

layout = db.Layout()
top = layout.create_cell("picture")
for argument in sys.argv[3:]:
    path, _, offset = argument.partition("@")
    x, y = (float(value) for value in offset.split(",")) if offset else (0.0, 0.0)
    source = db.Layout()
    source.read(path)
    if layout.dbu != source.dbu:
        layout.dbu = source.dbu
    block = layout.create_cell(source.top_cell().name)
    block.copy_tree(source.top_cell())
    top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(x, y)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# implants, markers and cut layers clutter a small picture
hidden = {(93, 44), (94, 20), (95, 20), (235, 4), (81, 4), (66, 44), (67, 44)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

box = top.dbbox().enlarged(1.0, 1.0)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
