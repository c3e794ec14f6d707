import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
# lower left corner: the tails, four columns and four rows
view.zoom_box(pya.DBox(-7.0, -1.2, 17.8, 13.2))
view.save_image(png, 1240, 720)
