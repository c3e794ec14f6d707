import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GDS = "build/layout"

# GROUPS
# Each leaf at (x, y) in um, mirrored in x where the macro mirrors it; the bitslice stacks the sense
# amplifier, write driver, column mux, four column drivers and four precharges as a column would.
GROUPS = {
    "rowdec": [("predec", 0.0, 0.0, False), ("rowdrv", 0.0, 5.0, False), ("rowdrv", 0.0, 5.0, "y")],
    "bitslice": [("sa", 0.0, 0.0, False), ("wrdrv", 0.0, 33.0, False), ("colmux", 0.0, 44.0, False)]
    + [("coldrv", 4.4 * c + (4.4 if c % 2 else 0.0), 55.0, c % 2 == 1) for c in range(4)]
    + [("colpre", 4.4 * c + (4.4 if c % 2 else 0.0), 85.0, c % 2 == 1) for c in range(4)],
}


def build(group):
    layout = pya.Layout()
    for name in sorted({leaf for leaf, *_ in GROUPS[group]}):
        layout.read(os.path.join(GDS, f"{name}.gds"))
    top = layout.create_cell(group)
    for name, x, y, mirror in GROUPS[group]:
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"plot_leaves: no cell {name} in {GDS}/{name}.gds")
        if mirror == "y":
            # the next row, mirrored about the shared rail
            trans = pya.DCplxTrans(1.0, 0.0, True, x, y + 2 * 3.37)
        else:
            trans = pya.DCplxTrans(1.0, 180.0 if mirror else 0.0, bool(mirror), x, y)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return layout, top


def main(group, png):
    layout, top = build(group)
    path = os.path.join(GDS, f"{group}.gds")
    layout.write(path)
    view = pya.LayoutView()
    view.load_layout(path, 0)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    width, height = (900, 420) if group == "rowdec" else (480, 1000)
    view.save_image(png, width, height)


# klayout -zz -rd group=GROUP -rd png=FILE -r layout/plot_leaves.py
main(group, png)
