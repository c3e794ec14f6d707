import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAGE = "ihp-sg13g2/revtencell_seq/base"
GDS = globals().get("gds") or os.path.join(ROOT, "build/flow/results", STAGE, "6_final.gds")
PNG = globals().get("png") or os.path.join(ROOT, "doc/seq_flow.png")
LAYERS = os.path.join(os.environ["FLOW_HOME"], "platforms/ihp-sg13g2/sg13g2.lyp")
SIZE = 640

# Routing layers only: the top-metal ring and stripes would hide the cells.
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (19, 0), (29, 0), (49, 0), (66, 0), (1, 0), (5, 0), (6, 0)}

if not os.path.isfile(GDS):
    raise SystemExit(f"no layout {GDS}: run flow/seq_flow.py first")

view = pya.LayoutView(True)
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()

# Fill cells would cover every empty site.
layout = view.cellview(0).layout()
top = view.cellview(0).cell
fill = [instance for instance in top.each_inst() if instance.cell.name.startswith("sg13g2_fill")]
for instance in fill:
    instance.delete()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

layer = view.begin_layers()
while not layer.at_end():
    props = layer.current().dup()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(PNG, SIZE, SIZE)
print(f"wrote {PNG}")
