# Own measurement of two SG13G2 rules on a drawn block: LU.b and the wide-line spacing
#
# LU.b. N+ is Activ outside pSD, the nSD block (7/21) and NWell, gates included, as the
# kit's deck derives it. A substrate tie is Activ under pSD outside NWell that carries at
# least one Cont, as the kit's ptap1 draws it. The worst distance is found by bisection on
# d: the ties are grown by a disc of radius d (a 256-gon inscribed in the circle) and the
# check asks whether any N+ is left outside. The inscribed polygon covers a little less
# than the true disc, so the figure is never below the true one and lies within 0.01 um
# of it. A violation is an N+ area that is not covered at 20 um.
#
# Wide-line spacing. A wide part is what survives an opening of the merged layer by half
# the width bound, so a line exactly as wide as the bound is not wide. Gaps are found per
# axis by a closing along that axis alone, so every gap is measured between facing edges
# and through free space only. A gap counts when it lies beside a wide part for a length
# above the run bound. The figure is the smallest spacing that holds along such a run,
# found by bisection to the database unit, and the rule is broken when it is below the
# limit. Coordinates are doubled first, so every half width and half gap is a whole unit.
# Only Manhattan shapes are measured, and any other shape on a checked layer fails.
#
# The kit's deck opens the layer the same way, but its separation check is shielded by the
# wide part's own edges, so it misses the gap between two wide lines. With KLayout 0.30 it
# passed two 0.40 um Metal2 lines 0.22 um apart over 5 um, which this check fails (M2.e).

import math
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD_block": (7, 21), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Metal3": (30, 0), "NWell": (31, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_LIMIT = 20.0
LATCHUP_STEP = 0.005
DISC_POINTS = 256

# rule, layer, width above, run above, space
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{letter}", f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

REQUIRED = ["Activ", "Metal1"]
SHOWN = 10


class CannotRun(Exception):
    pass


def figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def key(rule):
    return rule.lower().replace(".", "_")


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CannotRun(f"cannot read {path}: {error}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise CannotRun(f"{path} has no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise CannotRun(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None or index < 0:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


# LU.b

def disc(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / DISC_POINTS))) for k in range(DISC_POINTS)]
    return db.Polygon(points)


def grown(ties, radius):
    """The ties and every point within radius of them, built from convex pieces.

    Region.minkowski_sum took about a second for the mirror's tie ring, so the sum is
    put together by hand: each piece, a disc on each corner and a strip along each edge.
    """
    circle = disc(radius)
    cover = db.Region()
    for piece in ties.decompose_convex_to_region().each():
        cover.insert(piece)
        points = list(piece.each_point_hull())
        for start, end in zip(points, points[1:] + points[:1]):
            cover.insert(circle.moved(start.x, start.y))
            length = start.distance(end)
            normal = db.Vector(round((start.y - end.y) * radius / length), round((end.x - start.x) * radius / length))
            cover.insert(db.Polygon([start + normal, end + normal, end - normal, start - normal]))
    return cover


def uncovered(n_plus, ties, radius):
    if radius <= 0:
        return n_plus - ties
    return n_plus - grown(ties, radius)


def latchup(layers, dbu):
    print(f"LU.b: every part of N+ outside a well within {LATCHUP_LIMIT:g} um of a substrate tie")
    n_plus = layers["Activ"] - layers["pSD"] - layers["nSD_block"] - layers["NWell"]
    ties = (layers["Activ"] & layers["pSD"]) - layers["NWell"]
    ties = ties.interacting(layers["Cont"])
    figure("lu_b_n_plus_areas", n_plus.count(), 0)
    figure("lu_b_ties", ties.count(), 0)
    if n_plus.is_empty():
        figure("lu_b_worst_um", 0.0)
        figure("lu_b_violations", 0, 0)
        return 0

    limit = round(LATCHUP_LIMIT / dbu)
    beyond = uncovered(n_plus, ties, limit)
    violations = n_plus.interacting(beyond)
    if ties.is_empty():
        print("lu_b: no substrate tie, so no N+ is within reach of one")
        figure("lu_b_violations", violations.count(), 0)
        return violations.count()

    # bisection on the disc radius, N+ left uncovered at low and covered at high
    step = round(LATCHUP_STEP / dbu)
    far = uncovered(n_plus, ties, 0)
    low, high = 0, 0 if far.is_empty() else limit
    if not beyond.is_empty():
        box = n_plus.bbox() + ties.bbox()
        low, far = limit, beyond
        high = round(1.001 * math.hypot(box.width(), box.height())) + step
        if not uncovered(n_plus, ties, high).is_empty():
            raise CannotRun("LU.b bisection found no radius that covers the N+")
    while high - low > step:
        middle = (low + high) // 2
        left = uncovered(n_plus, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, far = middle, left

    figure("lu_b_worst_um", high * dbu)
    if not far.is_empty():
        centre = far.bbox().center()
        figure("lu_b_worst_x_um", centre.x * dbu)
        figure("lu_b_worst_y_um", centre.y * dbu)
    figure("lu_b_violations", violations.count(), 0)
    for polygon in list(violations.each())[:SHOWN]:
        box = polygon.bbox()
        print(f"  N+ at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) "
              f"reaches beyond {LATCHUP_LIMIT:g} um")
    return violations.count()


# wide-line spacing, all lengths in doubled database units

def manhattan(metal):
    for polygon in metal.each():
        for edge in polygon.each_edge():
            if edge.dx() and edge.dy():
                return False
    return True


def gaps_beside(metal, wide, gap, run, axis):
    """Gaps of at most `gap` along the axis that lie beside a wide part for more than `run`."""
    if axis == "x":
        grow, shrink, side = (gap, 0, 2), (-gap, 0, 2), (1, 0, 2)
    else:
        grow, shrink, side = (0, gap, 2), (0, -gap, 2), (0, 1, 2)
    closed = metal.sized(*grow).merged().sized(*shrink)
    gaps = closed - metal
    if gaps.is_empty():
        return gaps
    rims = (wide.sized(*side) - wide) & gaps
    if axis == "x":
        long_rims = rims.with_bbox_height(run + 1, None, False)
    else:
        long_rims = rims.with_bbox_width(run + 1, None, False)
    return gaps.interacting(long_rims)


def narrowest(metal, wide, run, probe):
    """The smallest gap that holds beside a wide part over a long enough run, or None."""
    def found(gap):
        return any(not gaps_beside(metal, wide, gap, run, axis).is_empty() for axis in "xy")

    if not found(probe):
        return None
    low, high = 0, probe
    while high - low > 1:
        middle = (low + high) // 2
        if found(middle):
            high = middle
        else:
            low = middle
    return high


def spacing(rule, metal, dbu):
    name, layer, width, run, space = rule
    label = key(name)
    print(f"{name}: {space:g} um beside {layer} wider than {width:g} um over a run above {run:g} um")
    if metal.is_empty():
        print(f"{label}: no {layer} in the layout")
        figure(f"{label}_violations", 0, 0)
        return 0
    if not manhattan(metal):
        raise CannotRun(f"{layer} holds shapes that are not Manhattan")

    # In doubled units a closing by h fills the gaps of at most h original units, so a
    # gap one unit below the limit is told apart from one on it.
    doubled = metal.transformed(db.ICplxTrans(2, 0, False, 0, 0))
    half_width = round(width / dbu)
    wide = doubled.sized(-half_width).sized(half_width).merged()
    figure(f"{label}_wide_parts", wide.count(), 0)
    if wide.is_empty():
        figure(f"{label}_violations", 0, 0)
        return 0

    limit = round(space / dbu)
    run_units = 2 * round(run / dbu)
    probe = max(round(2.0 / dbu), 2 * limit)
    gap = narrowest(doubled, wide, run_units, probe)
    if gap is None:
        print(f"{label}: no wide part has a neighbour within {probe * dbu:g} um over the run")
    else:
        figure(f"{label}_min_space_um", gap * dbu)

    violations = db.Region()
    for axis in "xy":
        violations += gaps_beside(doubled, wide, limit - 1, run_units, axis)
    violations.merge()
    figure(f"{label}_violations", violations.count(), 0)
    for polygon in list(violations.each())[:SHOWN]:
        box = polygon.bbox()
        across = min(box.width(), box.height())
        print(f"  gap of {across * dbu / 2:.3f} um at ({box.left * dbu / 2:.3f}, {box.bottom * dbu / 2:.3f}; "
              f"{box.right * dbu / 2:.3f}, {box.top * dbu / 2:.3f})")
    return violations.count()


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rule_check.py LAYOUT.gds [CELL]", file=sys.stderr)
        return 2
    path = arguments[0]
    try:
        layout, top = load(path, arguments[1] if len(arguments) == 2 else None)
        dbu = layout.dbu
        print(f"layout {path}, cell {top.name}, database unit {dbu:g} um")
        layers = {name: region(layout, top, name) for name in LAYERS}
        missing = [name for name in REQUIRED if layers[name].is_empty()]
        if missing:
            raise CannotRun(f"{path} has no {' or '.join(missing)}, so the rules cannot be measured")

        failed = []
        if latchup(layers, dbu):
            failed.append("LU.b")
        for rule in SPACING_RULES:
            if spacing(rule, layers[rule[1]], dbu):
                failed.append(rule[0])
    except CannotRun as error:
        print(f"rule_check: {error}", file=sys.stderr)
        print("rule_check: CANNOT RUN")
        return 2

    if failed:
        print(f"rule_check: FAIL ({', '.join(failed)})")
        return 1
    print("rule_check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
