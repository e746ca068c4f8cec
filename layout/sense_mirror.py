# sense_mirror layout: common-centroid sink and copy between matched cascode rows

import math
import sys

import klayout.db as db

import kit

# sizes, as in the schematic
SEGMENTS = 3              # series segments in each of M1 and M2
SEGMENT_FINGERS = 4
MIRROR_W = 12.0           # per finger
MIRROR_L = 8.66
CASCODE_FINGERS = 16      # in each of MC1 and MC2
CASCODE_W = 10.0          # per finger
CASCODE_L = 4.0

# floorplan
MIRROR_ROWS = 4           # even, in pairs that share a gate bar
CASCODE_ROWS = 2          # half below the mirror rows, half above
CASCODE_UNIT = 4          # fingers sharing one active
UNIT_GAP = 0.3            # active to active along a row
BAR_GAP = 0.3             # active to gate bar
BAR = 0.5
TIE_GAP = 0.7             # active or bar to substrate tie
TIE = 0.7
TRACK_INSET = 0.3
TRACK_SPACE = 0.5
VIA_PAD = 0.29            # Metal1 widening under Via1 on a 0.16 um contact strip
DUMMY_PAD = 0.47          # keeps the dummy gate contact 0.14 um off the active (Cnt.e)
STRAP = 0.8
STRAP_PITCH = 3.0


def chain(device):
    """Nodes of one series stack from drain to source, e.g. d1 m1b m1c vss."""
    side = device[-1]
    return [f"d{side}"] + [f"m{side}{'bcdefgh'[k]}" for k in range(SEGMENTS - 1)] + ["vss"]


def letters(rows, columns):
    """Checkerboard of A and B below the middle, point reflected above it."""
    if (rows + columns) % 2 or rows % 2:
        raise SystemExit("sense_mirror.py: the A/B pattern needs an even row count and rows + columns even")
    grid = [[None] * columns for _ in range(rows)]
    for r in range(rows // 2):
        for c in range(columns):
            grid[r][c] = grid[rows - 1 - r][columns - 1 - c] = "AB"[(r + c) % 2]
    return grid


def mirror_grid():
    """(device, segment, source, drain) for every finger of M1 and M2."""
    fingers = 2 * SEGMENTS * SEGMENT_FINGERS
    if SEGMENT_FINGERS % 2 or fingers % MIRROR_ROWS:
        raise SystemExit("sense_mirror.py: SEGMENT_FINGERS must be even and MIRROR_ROWS divide the fingers")
    columns = fingers // MIRROR_ROWS
    grid = letters(MIRROR_ROWS, columns)
    cells = [[None] * columns for _ in range(MIRROR_ROWS)]

    # an A finger below the middle, its point reflection and the x mirrors of both share a segment
    lower = [(r, c) for r in range(MIRROR_ROWS // 2) for c in range(columns) if grid[r][c] == "A"]
    for index, (r, c) in enumerate(lower):
        segment = index % SEGMENTS
        for row, column, device in ((r, c, "M1"), (MIRROR_ROWS - 1 - r, columns - 1 - c, "M1"),
                                    (r, columns - 1 - c, "M2"), (MIRROR_ROWS - 1 - r, c, "M2")):
            nodes = chain(device)
            cells[row][column] = (device, segment, nodes[segment + 1], nodes[segment])
    return cells


def cascode_grid():
    units = 2 * CASCODE_FINGERS // CASCODE_UNIT
    if CASCODE_FINGERS % CASCODE_UNIT or units % CASCODE_ROWS:
        raise SystemExit("sense_mirror.py: CASCODE_UNIT and CASCODE_ROWS must divide the cascode fingers")
    if (units // CASCODE_ROWS) % 2:
        raise SystemExit("sense_mirror.py: a cascode row needs an even number of units, so change CASCODE_UNIT")
    grid = letters(CASCODE_ROWS, units // CASCODE_ROWS)
    nets = {"A": ("MC1", 0, "d1", "ce"), "B": ("MC2", 0, "d2", "sum")}
    return [[nets[letter] for letter in row] for row in grid]


def geometry(cell):
    """Active width and height, gate spans and contact strip centres of a PCell, in um."""
    dbu = cell.layout().dbu
    active = cell.bbox_per_layer(kit.layer(cell, "Activ"))
    gates = sorted((shape.box.left * dbu, shape.box.right * dbu)
                   for shape in cell.shapes(kit.layer(cell, "GatPoly")).each() if shape.is_box())
    strips = sorted(shape.box.center().x * dbu for shape in cell.shapes(kit.layer(cell, "Metal1")).each())
    return {"width": active.width() * dbu, "height": active.height() * dbu, "gates": gates, "strips": strips}


def stack(bands):
    """Bottom edges of the rows, gate bars and tie rows, from the ring up.

    A band is one row or a pair; its gate bar sits above a lone lower band, below a lone
    upper band and between the rows of a pair."""
    y = TIE + TIE_GAP
    rows, bars, ties = [], [], []
    for index, (band, bar_first) in enumerate(bands):
        if index:
            ties.append(y)
            y += TIE + TIE_GAP
        if bar_first:
            bars.append(y)
            y += BAR + BAR_GAP
        for position, height in enumerate(band):
            rows.append(y)
            y += height
            if position == 0 and len(band) == 2:
                bars.append(y + BAR_GAP)
                y += 2 * BAR_GAP + BAR
        if len(band) == 1 and not bar_first:
            bars.append(y + BAR_GAP)
            y += BAR_GAP + BAR
        y += TIE_GAP
    return rows, bars, ties, y + TIE


def main(path):
    layout = kit.new_layout()
    top = layout.create_cell("sense_mirror")
    mirror_cell = kit.device(layout, "nmos", w=kit.um(MIRROR_W), l=kit.um(MIRROR_L), ng="1")
    cascode_cell = kit.device(layout, "nmos", w=kit.um(CASCODE_UNIT * CASCODE_W), l=kit.um(CASCODE_L),
                              ng=str(CASCODE_UNIT))
    cascode_dummy = kit.device(layout, "nmos", w=kit.um(CASCODE_W), l=kit.um(CASCODE_L), ng="1")
    shapes = {cell: geometry(cell) for cell in (mirror_cell, cascode_cell, cascode_dummy)}

    mirror = mirror_grid()
    cascode = cascode_grid()
    mirror_nets = chain("M1")[:-1] + ["vss"] + chain("M2")[-2::-1]
    cascode_nets = ["ce", "d1", "d2", "sum"]

    # rows bottom to top: (units, unit cell, dummy cell, track nets, gate net)
    half = CASCODE_ROWS // 2
    rows = [(cascode[r], cascode_cell, cascode_dummy, cascode_nets, "vcas") for r in range(half)]
    rows += [(mirror[r], mirror_cell, mirror_cell, mirror_nets, "gate") for r in range(MIRROR_ROWS)]
    rows += [(cascode[r], cascode_cell, cascode_dummy, cascode_nets, "vcas") for r in range(half, CASCODE_ROWS)]
    heights = [shapes[row[1]]["height"] for row in rows]

    # pairs from the ring inwards; a lone cascode row is placed next to the mirror rows
    lone = half % 2
    below, above = heights[:half], heights[half + MIRROR_ROWS:]
    bands = [(below[k:k + 2], False) for k in range(0, half - lone, 2)] + [(below[-1:], False)] * lone
    bands += [(heights[half + k:half + k + 2], False) for k in range(0, MIRROR_ROWS, 2)]
    bands += [(above[:1], True)] * lone + [(above[k:k + 2], False) for k in range(lone, half, 2)]
    row_y, bar_y, tie_y, height = stack(bands)

    # the bar of each row's band
    row_bar = [number for number, (band, _) in enumerate(bands) for _ in band]

    # widths about x = 0
    def row_width(units, cell, dummy):
        return len(units) * (shapes[cell]["width"] + UNIT_GAP) + 2 * (shapes[dummy]["width"] + UNIT_GAP) - UNIT_GAP

    inner = max(row_width(units, cell, dummy) for units, cell, dummy, _, _ in rows)
    ring_x = inner / 2 + TIE_GAP + TIE

    # Metal3 straps mirrored about the centre line, gate on it
    pairs = [("vcas", "vcas"), ("d1", "d2")] + list(zip(chain("M1")[1:-1], chain("M2")[1:-1])) + [("ce", "sum")]
    strap_x = {"gate": [0.0]}
    for k, (left, right) in enumerate(pairs, 1):
        strap_x.setdefault(left, []).append(kit.snap(-k * STRAP_PITCH))
        strap_x.setdefault(right, []).append(kit.snap(k * STRAP_PITCH))
    if len(pairs) * STRAP_PITCH + STRAP > inner / 2:
        raise SystemExit("sense_mirror.py: the straps are wider than the array")
    strap_span = {net: [math.inf, -math.inf] for net in strap_x}

    def strap_via(net, y0, y1, bottom):
        for x in strap_x[net]:
            kit.via_stack(top, x - STRAP / 2, y0, x + STRAP / 2, y1, bottom, "Metal3")
        strap_span[net] = [min(strap_span[net][0], y0), max(strap_span[net][1], y1)]

    fingers = []
    n_plus = []
    bars_drawn = set()
    for index, (units, cell, dummy, nets, gate_net) in enumerate(rows):
        y0 = row_y[index]
        unit = shapes[cell]
        row_height = unit["height"]
        bar0 = bar_y[row_bar[index]]
        bar1 = bar0 + BAR
        bar_above = bar0 > y0
        tie_edge = y0 if bar_above else y0 + row_height
        tie_sign = -1 if bar_above else 1
        bar_edge = y0 + row_height if bar_above else y0

        # Metal2 tracks, one for each net in the row
        used = [net for net in nets if any(net in (source, drain) for _, _, source, drain in units)]
        step = (row_height - 2 * TRACK_INSET + TRACK_SPACE) / len(used)
        track = {net: (kit.snap(y0 + TRACK_INSET + k * step), kit.snap(y0 + TRACK_INSET + k * step + step - TRACK_SPACE))
                 for k, net in enumerate(used)}
        if min(t1 - t0 for t0, t1 in track.values()) < 0.4:
            raise SystemExit("sense_mirror.py: too many tracks for the finger width")

        # units from left to right, a dummy at each end
        width = row_width(units, cell, dummy)
        x = -width / 2
        placed = [(dummy, None)] + [(cell, spec) for spec in units] + [(dummy, None)]
        strips_x = []
        gate_span = [math.inf, -math.inf]
        for part, spec in placed:
            x = kit.snap(x)
            shape = shapes[part]
            kit.place(top, part, x, y0)
            n_plus.append((x, y0, x + shape["width"], y0 + row_height))
            if spec is None:
                # dummy: gate, source and drain to the tie beside it
                for g0, g1 in shape["gates"]:
                    far = tie_edge + tie_sign * DUMMY_PAD
                    kit.rect(top, "GatPoly", x + g0, tie_edge, x + g1, far)
                    kit.cuts(top, "Cont", x + g0, far, x + g1, tie_edge + tie_sign * 0.07)
                kit.rect(top, "Metal1", x + shape["strips"][0] - 0.08, tie_edge,
                         x + shape["strips"][-1] + 0.08, tie_edge + tie_sign * TIE_GAP)
            else:
                device, segment, source, drain = spec
                for k, strip in enumerate(shape["strips"]):
                    net = source if k % 2 == 0 else drain
                    strips_x.append(x + strip)
                    t0, t1 = track[net]
                    kit.via_stack(top, x + strip - VIA_PAD / 2, t0, x + strip + VIA_PAD / 2, t1, "Metal1", "Metal2")
                for g0, g1 in shape["gates"]:
                    kit.rect(top, "GatPoly", x + g0, bar_edge, x + g1, bar0 if bar_above else bar1)
                    gate_span = [min(gate_span[0], x + g0), max(gate_span[1], x + g1)]
                    fingers.append((device, segment, x + (g0 + g1) / 2, y0 + row_height / 2))
            x += shape["width"] + UNIT_GAP

        # tracks along the row, vss out to the ring
        for net, (t0, t1) in track.items():
            if net == "vss":
                kit.rect(top, "Metal2", -ring_x + 0.1, t0, ring_x - 0.1, t1)
                for side in (-ring_x, ring_x - TIE):
                    kit.via_stack(top, side + 0.1, t0, side + TIE - 0.1, t1, "Metal1", "Metal2")
            else:
                kit.rect(top, "Metal2", min(strips_x) - VIA_PAD / 2, t0, max(strips_x) + VIA_PAD / 2, t1)
                strap_via(net, t0, t1, "Metal2")

        # gate bar, once for each band
        if row_bar[index] not in bars_drawn:
            bars_drawn.add(row_bar[index])
            g0, g1 = gate_span
            kit.rect(top, "GatPoly", g0, bar0, g1, bar1)
            kit.cuts(top, "Cont", g0, bar0, g1, bar1)
            kit.rect(top, "Metal1", g0, bar0, g1, bar1)
            strap_via(gate_net, bar0, bar1, "Metal1")

    # straps
    for net, places in strap_x.items():
        y0, y1 = strap_span[net]
        for x in places:
            kit.rect(top, "Metal3", x - STRAP / 2, y0, x + STRAP / 2, y1)

    # substrate ties: ring and rows between the bands
    ring = [(-ring_x, 0, ring_x, TIE), (-ring_x, height - TIE, ring_x, height),
            (-ring_x, 0, -ring_x + TIE, height), (ring_x - TIE, 0, ring_x, height)]
    rows_of_ties = [(-ring_x, y, ring_x, y + TIE) for y in tie_y]
    for x0, y0, x1, y1 in ring + rows_of_ties:
        kit.rect(top, "Activ", x0, y0, x1, y1)
        kit.rect(top, "pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        kit.rect(top, "Metal1", x0, y0, x1, y1)

    # contacts kept apart where the strips cross
    for x0, y0, x1, y1 in ring[:2]:
        kit.cuts(top, "Cont", x0, y0, x1, y1)
    crossings = sorted([0, height - TIE] + tie_y)
    for x0, _, x1, _ in ring[2:]:
        for lower, upper in zip(crossings, crossings[1:]):
            kit.cuts(top, "Cont", x0, lower + TIE + 0.1, x1, upper - 0.1)
    for x0, y0, x1, y1 in rows_of_ties:
        kit.cuts(top, "Cont", x0 + TIE + 0.1, y0, x1 - TIE - 0.1, y1)

    # ports on the straps' lower ends and on the ring
    for net in ("ce", "sum", "gate", "vcas"):
        x = strap_x[net][0]
        y0 = strap_span[net][0]
        kit.pin(top, "Metal3", x - STRAP / 2, y0, x + STRAP / 2, y0 + 2 * STRAP, net)
    kit.pin(top, "Metal1", -ring_x, 0, -ring_x + 4 * TIE, TIE, "vss")

    # origin at the lower left corner of the ring
    top.transform(db.DTrans(ring_x, 0))
    kit.write(layout, path)

    centre_y = (row_y[half] + row_y[half + MIRROR_ROWS - 1] + heights[half + MIRROR_ROWS - 1]) / 2
    outline = top.dbbox()
    report(outline, ring_x, centre_y, fingers, n_plus, ring + rows_of_ties)


def report(outline, shift, centre_y, fingers, n_plus, ties):
    print(f"sense_mirror: {outline.width():.2f} x {outline.height():.2f} um, {outline.width() * outline.height():.0f} um2")
    print(f"gate centroids from the middle of the mirror array at ({shift:.2f}, {centre_y:.2f}), um (x, y):")
    groups = {}
    for device, segment, x, y in fingers:
        groups.setdefault(device, []).append((x, y - centre_y))
        if device in ("M1", "M2"):
            groups.setdefault(f"{device}{'abcdefgh'[segment]}", []).append((x, y - centre_y))
    for name in sorted(groups):
        points = groups[name]
        x = round(sum(p[0] for p in points) / len(points), 4) + 0.0
        y = round(sum(p[1] for p in points) / len(points), 4) + 0.0
        print(f"  {name:4s} {len(points):3d} fingers  ({x:+.4f}, {y:+.4f})")

    worst, (x, y) = kit.worst_tie_distance(n_plus, ties)
    print(f"worst N+ to substrate tie: {worst:.2f} um at ({x + shift:.2f}, {y:.2f}), LU.b allows {kit.LATCHUP_LIMIT:.0f}")
    kit.check_latchup("sense_mirror.py", worst)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: sense_mirror.py OUT.gds")
    main(sys.argv[1])
