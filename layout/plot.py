import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, regions, png = sys.argv[1:4]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.load_layer_props(layers)
layout = view.cellview(index).layout()
top = layout.top_cell()

# reserved blocks as outlines on a spare layer
mark = layout.layer(255, 0)
with open(regions) as file:
    for line in file:
        name, x1, y1, x2, y2 = line.split()
        box = db.DBox(float(x1), float(y1), float(x2), float(y2))
        top.shapes(mark).insert(box)
        top.shapes(mark).insert(db.DText(name, db.DTrans(box.center())))
outline = lay.LayerPropertiesNode()
outline.source = "255/0@1"
outline.frame_color = 0x000000
outline.fill_color = 0xdddddd
outline.dither_pattern = 2
outline.width = 2
view.insert_layer(view.end_layers(), outline)

# drawing layers only, so that devices and wiring read
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (255, 0)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) not in shown:
        node.visible = False

view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 500, 1600, 0, 0, 0, db.DBox(), False)
