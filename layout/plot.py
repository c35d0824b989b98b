# Draws doc/comparator_array.png from the array's GDS for make layout-png. The PNG is generated, so edit this and not the picture.
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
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

cell = view.cellview(0).layout().top_cell()
box = cell.dbbox().enlarged(1.0, 1.0)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
