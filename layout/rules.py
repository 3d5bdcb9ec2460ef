"""Latch-up tie distance and wide-line spacing measured on a GDS, as figures of record."""
import argparse
import sys

import klayout.db as db
import numpy as np

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)

# name, layer, wider than (um), parallel run above (um), kit space (um)
WIDE_RULES = [
    ("m1_wide", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("m1_huge", "Metal1", (8, 0), 10.0, 10.0, 0.6),
] + [
    (f"m{n}_{kind}", f"Metal{n}", layer, width, run, space)
    for n, layer in [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]
    for kind, width, run, space in [("wide", 0.39, 1.0, 0.24), ("huge", 10.0, 10.0, 0.6)]
] + [
    ("tm2_wide", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# A space at or beyond twice the kit's is reported as that bound.
SEARCH = 2.0

# LU.b samples N+ on this grid, so the distance is low by at most half its diagonal.
GRID_UM = 0.1


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"rules: cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"rules: {path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def manhattan_boxes(area, dbu):
    """The area as boxes in um; anything but right angles is refused."""
    boxes = []
    for piece in area.decompose_trapezoids_to_region().each():
        if not piece.is_box():
            raise SystemExit(f"rules: N+ or tie shape with a slanted edge near {piece.bbox()}")
        box = piece.bbox()
        boxes.append([box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu])
    return np.array(boxes)


def tie_distance(layout, top):
    """Largest distance in um from a point of N+ Activ outside NWell to a pSD tie outside NWell."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        raise SystemExit("rules: no N+ area outside a well, so LU.b has nothing to measure")
    if ties.is_empty():
        raise SystemExit("rules: N+ area outside a well but no substrate tie anywhere")

    dbu = layout.dbu
    boxes = manhattan_boxes(ties, dbu)

    points = []
    for x1, y1, x2, y2 in manhattan_boxes(nplus, dbu):
        xs = np.append(np.arange(x1, x2, GRID_UM), x2)
        ys = np.append(np.arange(y1, y2, GRID_UM), y2)
        gx, gy = np.meshgrid(xs, ys)
        points.append(np.column_stack([gx.ravel(), gy.ravel()]))
    points = np.concatenate(points)

    worst = 0.0
    for chunk in np.array_split(points, max(1, len(points) // 20000)):
        dx = np.maximum(np.maximum(boxes[None, :, 0] - chunk[:, None, 0], chunk[:, None, 0] - boxes[None, :, 2]), 0)
        dy = np.maximum(np.maximum(boxes[None, :, 1] - chunk[:, None, 1], chunk[:, None, 1] - boxes[None, :, 3]), 0)
        worst = max(worst, float(np.hypot(dx, dy).min(axis=1).max()))
    return worst


def wide_space(layout, top, layer, width, run, space):
    """Smallest space beside parts wider than width with a parallel run above run, capped at SEARCH times space.

    The check is unshielded, because a shielded one skips two wide lines facing each other.
    """
    metal = region(layout, top, layer)
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    bound = SEARCH * space
    if wide.is_empty():
        return bound, 0
    pairs = metal.separation_check(
        wide, int(round(bound / layout.dbu)), False, db.Metrics.Euclidian, None,
        int(round(run / layout.dbu)) + 1, None, False)
    distances = [pair.distance() * layout.dbu for pair in pairs.each()]
    return (min(distances) if distances else bound), wide.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    layout, top = load(args.gds)

    print(f"lub_tie_distance_um = {tie_distance(layout, top):.2f}")
    for name, layer_name, layer, width, run, space in WIDE_RULES:
        value, count = wide_space(layout, top, layer, width, run, space)
        print(f"{name}_space_um = {value:.3f}")
        if count == 0:
            print(f"note: no {layer_name} line wider than {width} um, so {name} reads its bound {value:.3f}")
        elif value >= SEARCH * space:
            print(f"note: no {layer_name} space under {value:.3f} um beside a line wider than {width} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
