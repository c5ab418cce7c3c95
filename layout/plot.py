import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)

# drawing layers only, so that devices and wiring read
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) not in shown:
        node.visible = False

view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 500, 1600, 0, 0, 0, db.DBox(), False)
