"""Latch-up tie distance (LU.b) and the space beside wide metal, measured on drawn GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_DISTANCE_UM = 20.0

# layer: (wider than, parallel run above, least space), all in um
WIDE_METAL = {
    "Metal1": ((8, 0), [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    "Metal2": ((10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    "Metal3": ((30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    "Metal4": ((50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    "Metal5": ((67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    "TopMetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}

CIRCLE_POINTS = 256


class LayoutError(ValueError):
    pass


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    if layout.top_cells() == []:
        raise LayoutError(f"{path}: no cell")
    return layout


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius_um, dbu):
    """A polygon inside the circle of this radius, so a covered point is truly within it."""
    radius = radius_um / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def covered(target, ties, radius_um, dbu):
    reach = db.Region()
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(disc(radius_um, dbu), False))
    return (target - reach.merged()).is_empty()


def tie_distance(layout, cell):
    """Farthest distance in um from N+ Activ outside NWell to a contacted pSD tie outside NWell.

    None when the cell has no N+ Activ in the substrate; infinity when it has no tie.
    """
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)
    gate = shapes(layout, cell, GATPOLY)
    contact = shapes(layout, cell, CONT)
    n_plus = activ - psd - nwell - gate
    if n_plus.is_empty():
        return None
    ties = ((activ & psd) - nwell).interacting(contact)
    if ties.is_empty():
        return math.inf
    dbu = layout.dbu
    box = n_plus.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu + 1.0
    if covered(n_plus, ties, low, dbu):
        return 0.0
    while high - low > 0.01:
        middle = (low + high) / 2
        if covered(n_plus, ties, middle, dbu):
            high = middle
        else:
            low = middle
    return high


def wide_spacing(layout, cell, layer, rules):
    """Per rule, the least space from a wide line to its own layer over a long enough run, and the violations.

    A rule's least space is None when no wide line of that layer has a neighbour within twice the rule.
    """
    metal = shapes(layout, cell, layer)
    found = []
    for wider, run, space in rules:
        half = round(wider / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            found.append((wider, run, space, None, 0))
            continue
        wide_edges = wide.edges() & metal.edges()
        near = metal.space_check(round(2 * space / layout.dbu), False, db.Metrics.Euclidian, 90,
                                 round(run / layout.dbu), None)
        least, violations = None, 0
        for pair in near.each():
            if not (db.Edges(pair.first).interacting(wide_edges).count()
                    or db.Edges(pair.second).interacting(wide_edges).count()):
                continue
            distance = pair.distance() * layout.dbu
            least = distance if least is None else min(least, distance)
            if distance < space - 1e-9:
                violations += 1
        found.append((wider, run, space, least, violations))
    return found


def measure(path):
    """Lines of 'name = value' for every top cell, and the number of rules missed."""
    layout = read_layout(path)
    lines, missed = [], 0
    for cell in layout.top_cells():
        name = cell.name
        distance = tie_distance(layout, cell)
        if distance is None:
            lines.append(f"{name}.lu_b_um = none (no N+ Activ in the substrate)")
        else:
            lines.append(f"{name}.lu_b_um = {distance:.2f}")
            if distance > TIE_DISTANCE_UM:
                missed += 1
                lines.append(f"{name}: LU.b missed, N+ Activ {distance:.2f} um from a substrate tie")
        for metal, (layer, rules) in WIDE_METAL.items():
            for wider, run, space, least, violations in wide_spacing(layout, cell, layer, rules):
                tag = f"{name}.{metal}_wider_{wider:g}_space_um"
                lines.append(f"{tag} = {'none' if least is None else f'{least:.3f}'}")
                if violations:
                    missed += 1
                    lines.append(f"{name}: {metal} wider than {wider:g} um has {violations} spaces under "
                                 f"{space:g} um over a run above {run:g} um")
    return lines, missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on drawn GDS")
    parser.add_argument("files", nargs="+", help="GDS files")
    args = parser.parse_args(argv)
    missed = 0
    for path in args.files:
        try:
            lines, count = measure(path)
        except LayoutError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        missed += count
    print(f"rules: {missed} missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
