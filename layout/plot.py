import os
import sys

import klayout.db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# diffusion, poly, the metals and the mim, the rest hidden
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layers.next()

view.zoom_fit()
view.save_image_with_options(target, 1400, 700, 0, 2, 0, klayout.db.DBox(), False)
