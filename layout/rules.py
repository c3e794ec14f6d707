#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db
import numpy as np

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0
SAMPLE_UM = 0.05   # grid over the N+ areas; the worst distance is exact to about half of this

# (figure, layer, width above, run above, space at least), um
WIDE_RULES = [("m1_wide_space_um", "Metal1", 0.30, 1.0, 0.22)]
WIDE_RULES += [(f"m{n}_wide_space_um", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [(f"m{n}_10um_space_um", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(1, 6)]
WIDE_RULES += [("tm2_wide_space_um", "TopMetal2", 5.0, 50.0, 5.0)]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"can't read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boxes_um(reg, dbu):
    """Boxes (x0, y0, x1, y1) covering a region; exact for Manhattan shapes."""
    out = []
    for polygon in reg.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        out.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return np.array(out, dtype=float).reshape(-1, 4)


def samples(boxes):
    points = []
    for x0, y0, x1, y1 in boxes:
        xs = np.linspace(x0, x1, max(2, math.ceil((x1 - x0) / SAMPLE_UM) + 1))
        ys = np.linspace(y0, y1, max(2, math.ceil((y1 - y0) / SAMPLE_UM) + 1))
        grid_x, grid_y = np.meshgrid(xs, ys)
        points.append(np.column_stack([grid_x.ravel(), grid_y.ravel()]))
    return np.concatenate(points) if points else np.zeros((0, 2))


def lu_b_worst(layout, cell):
    """Largest distance (um) from any point of N+ Activ outside NWell to the nearest substrate tie."""
    dbu = layout.dbu
    activ, psd, nwell = region(layout, cell, ACTIV), region(layout, cell, PSD), region(layout, cell, NWELL)
    n_plus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))
    if n_plus.is_empty():
        raise LayoutError("no N+ Activ outside an NWell: nothing to check")
    if ties.is_empty():
        return math.inf
    tie_boxes = boxes_um(ties, dbu)
    points = samples(boxes_um(n_plus, dbu))
    worst = 0.0
    for start in range(0, len(points), 20000):
        chunk = points[start:start + 20000, None, :]
        dx = np.maximum(np.maximum(tie_boxes[None, :, 0] - chunk[..., 0], 0), chunk[..., 0] - tie_boxes[None, :, 2])
        dy = np.maximum(np.maximum(tie_boxes[None, :, 1] - chunk[..., 1], 0), chunk[..., 1] - tie_boxes[None, :, 3])
        worst = max(worst, float(np.hypot(dx, dy).min(axis=1).max()))
    return worst


def wide_space(layout, cell, layer, width_um, run_um, space_um):
    """Smallest space (um) beside metal wider than width_um over a run above run_um; None if there is
    no such pair within twice the rule."""
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer])
    half = int(round(width_um / 2 / dbu)) + 1
    wide = (metal.sized(-half).sized(half) & metal).merged()
    if wide.is_empty():
        return None
    search = int(round(2 * space_um / dbu))
    run = int(round(run_um / dbu)) + 1
    # Unshielded, because the wide part itself lies on its own metal and would shield every edge.
    pairs = wide.separation_check(metal, search, False, db.Region.Euclidian, None, run, None, False)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    return min(distances) if distances else None


def has_n_plus(layout, cell):
    activ, psd, nwell = region(layout, cell, ACTIV), region(layout, cell, PSD), region(layout, cell, NWELL)
    return not (activ - psd - nwell).is_empty()


def check(path, cell_name=None, well_only=False):
    """Returns (lines, failed). well_only: the cell is drawn with no N+ Activ outside an NWell, so
    LU.b has nothing to judge; any such N+ then fails."""
    layout, cell = load(path, cell_name)
    lines, failures = [], 0
    for figure, layer, width_um, run_um, space_um in WIDE_RULES:
        space = wide_space(layout, cell, layer, width_um, run_um, space_um)
        rule = f"at least {space_um:g} beside {layer} wider than {width_um:g} um, run above {run_um:g} um"
        if space is None:
            lines.append(f"{figure}: none ({rule})")
            continue
        bad = space < space_um - layout.dbu / 2
        failures += bad
        lines.append(f"{figure}: {space:.3f} ({rule}){' FAIL' if bad else ''}")
    if well_only:
        if has_n_plus(layout, cell):
            raise LayoutError("N+ Activ outside an NWell in a cell given as --well-only")
        lines.append("lu_b: no N+ Activ outside an NWell (--well-only)")
        worst = 0.0
    else:
        worst = lu_b_worst(layout, cell)
        lines.append(f"lu_b_worst_um = {worst:.2f}")
    lines.append(f"wide_space_failures = {failures}")
    if worst > LU_B_UM:
        lines.append(f"FAIL LU.b: N+ lies {worst:.2f} um from a substrate tie (at most {LU_B_UM:g})")
    if failures:
        lines.append(f"FAIL wide-metal spacing: {failures} rule(s)")
    return lines, failures > 0 or worst > LU_B_UM


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--well-only", action="store_true",
                        help="the cell has no N+ Activ outside an NWell (LU.b does not apply)")
    args = parser.parse_args(argv)
    try:
        lines, failed = check(args.gds, args.cell, args.well_only)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
