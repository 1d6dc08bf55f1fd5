import os

import pya

source = globals().get("source", "build/gds/fold_core.gds")
output = globals().get("output", "doc/fold_core_layout.png")

view = pya.LayoutView()
view.load_layout(source, "sg13g2")
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(output, 1200, 500)
