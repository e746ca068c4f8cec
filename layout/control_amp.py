# control_amp layout: A1 with interdigitated pair, folding sinks and loads, and the folded Rl strip
# Usage: control_amp.py OUT.gds

import math
import os
import sys

import klayout.db as db

import kit

# metal roles: Metal1 in the devices, Metal2 row tracks, Metal3 straps
TRACK = 0.38
TRACK_PITCH = 0.8
STRAP = 0.8
STRAP_SPACE = 0.6
UNIT_GAP = 0.6
GROUP_GAP = 2.0
BAR = 0.5
BAR_GAP = 0.4
ROW_GAP = 0.6
TIE = 0.8
TIE_GAP = 1.0
WELL_MARGIN = 1.0
WELL_SPACE = 2.5
LATCHUP_LIMIT = 20.0    # LU.b

# Rl: the PCell's l is the length of each of its b + 1 segments, as in the model
RL_W = 0.5
RL_L = 190.0
RL_BENDS = 15
RL_PITCH = 0.68         # segment pitch of the PCell
# The dummy strips sit 0.4 um off Rl rather than at the 0.18 um segment space,
# because Rl's salicide block reaches 0.2 um past its poly and must clear the
# dummies' heads (Rppd.a, Sal.d, Sal.e). One pSD and EXTBlock box over the
# band fills the notches that the PCells leave between them.
RL_DUMMY_GAP = 0.4
RL_TIE_GAP = 1.2

STRAP_ORDER = ["re", "setpoint", "gate", "vm", "ib", "vss", "drive", "x1", "f1", "f2", "tail", "nb", "vcn", "vdd"]
WIDE_STRAPS = {"vss": 1.6, "vdd": 1.6}
PORTS = ["re", "setpoint", "gate", "vm", "ib", "vdd", "vss"]


def nmos(w, l, ng=1):
    return ("nmos", {"w": kit.um(w), "l": kit.um(l), "ng": ng})


def pmos(w, l, ng=1):
    return ("pmos", {"w": kit.um(w), "l": kit.um(l), "ng": ng})


def unit(device, gate, nets, names=None):
    """A placed PCell: gate net (None for a dummy), a net for each strip (None for an inner
    node of a series stack) and the schematic device of each finger, for the centroids."""
    pcell, params = device
    return {"pcell": pcell, "params": params, "gate": gate, "nets": nets, "names": names}


def dummy(device):
    return unit(device, None, None)


class Block:
    """The top cell with the bookkeeping for straps, latch-up and centroids."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.strap_x = {}
        self.reach = {}
        self.n_plus = []
        self.ties = []
        self.cells = {}
        self.gate_tracks = {}
        self.fingers = []

    def device(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"control_amp: SG13_dev has no PCell {name}")
            self.cells[key] = cell
        return self.cells[key]

    def rect(self, name, x1, y1, x2, y2):
        kit.rect(self.top, name, kit.snap(x1), kit.snap(y1), kit.snap(x2), kit.snap(y2))

    def stack(self, x1, y1, x2, y2, bottom, top):
        kit.via_stack(self.top, kit.snap(x1), kit.snap(y1), kit.snap(x2), kit.snap(y2), bottom, top)

    def contacts(self, x1, y1, x2, y2):
        kit.cuts(self.top, "Cont", kit.snap(x1), kit.snap(y1), kit.snap(x2), kit.snap(y2))

    def to_strap(self, net, y, layer, x_from, half=TRACK / 2):
        """A horizontal run at y on layer, from x_from to the net's strap, dropped onto it."""
        x0, x1 = self.strap_x[net]
        self.rect(layer, min(x_from, x0), y - half, max(x_from, x1), y + half)
        self.stack(x0, y - half, x1, y + half, layer, "Metal3")
        low, high = self.reach.get(net, (math.inf, -math.inf))
        self.reach[net] = (min(low, y - half), max(high, y + half))

    def tie(self, x1, y1, x2, y2, kind):
        self.rect("Activ", x1, y1, x2, y2)
        if kind == "p":
            self.rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
            self.ties.append((x1, y1, x2, y2))
        self.rect("Metal1", x1, y1, x2, y2)
        self.contacts(x1, y1, x2, y2)


def layer_of(layout, name):
    return layout.layer(*kit.LAYERS[name])


def geometry(layout, cell):
    """Active box, poly fingers and Metal1 strip centres of a MOS PCell, in um."""
    dbu = layout.dbu
    active = cell.bbox_per_layer(layer_of(layout, "Activ"))
    fingers = sorted({(s.box.left * dbu, s.box.right * dbu, s.box.top * dbu)
                      for s in cell.shapes(layer_of(layout, "GatPoly")).each()})
    metal = list(cell.shapes(layer_of(layout, "Metal1")).each())
    strips = sorted({round(s.box.center().x * dbu, 3) for s in metal})
    return {
        "x0": active.left * dbu, "x1": active.right * dbu,
        "y0": active.bottom * dbu, "y1": active.top * dbu,
        "fingers": fingers, "strips": strips,
        "strip_bottom": min(s.box.bottom for s in metal) * dbu,
    }


def row(block, x, y0, groups, dummy_net, local=()):
    """One row of MOS units: S/D tracks below, gate bars and gate tracks above.

    Units in a group sit UNIT_GAP apart and share one implant box. A dummy's gate
    and strips all go to dummy_net. Nets in local join only their own strips and
    have no strap. Returns the row's top y and right edge.
    """
    lower, upper = [], []
    for group in groups:
        for part in group:
            if part["gate"] is not None:
                lower += [net for net in part["nets"] if net is not None and net not in lower]
                if part["gate"] not in upper:
                    upper.append(part["gate"])
    if any(part["gate"] is None for group in groups for part in group) and dummy_net not in lower:
        lower.insert(0, dummy_net)
    track_y = {net: y0 + (k + 0.5) * TRACK_PITCH for k, net in enumerate(lower)}
    active_y = y0 + len(lower) * TRACK_PITCH + ROW_GAP
    placed = []
    for group in groups:
        group_start = x
        for part in group:
            cell = block.device(part["pcell"], **part["params"])
            shape = geometry(block.layout, cell)
            ox = kit.snap(x - shape["x0"])
            oy = kit.snap(active_y - shape["y0"])
            kit.place(block.top, cell, ox, oy)
            placed.append((part, shape, ox, oy))
            if part["pcell"] == "nmos":
                block.n_plus.append((ox + shape["x0"], oy + shape["y0"], ox + shape["x1"], oy + shape["y1"]))
            x = ox + shape["x1"] + UNIT_GAP
        if group[0]["pcell"] == "pmos":
            tallest = max(geometry(block.layout, block.device(p["pcell"], **p["params"]))["y1"] for p in group)
            block.rect("pSD", group_start - 0.18, active_y - 0.3, x - UNIT_GAP + 0.18, active_y + tallest + 0.3)
        x += GROUP_GAP - UNIT_GAP

    top_active = max(oy + shape["y1"] for _, shape, _, oy in placed)
    poly_top = max(oy + f[2] for _, shape, _, oy in placed for f in shape["fingers"])
    bar0 = max(top_active + BAR_GAP, poly_top + 0.1)
    bar1 = bar0 + BAR
    upper_y = {net: bar1 + ROW_GAP + (k + 0.5) * TRACK_PITCH for k, net in enumerate(upper)}
    ends = {}
    block.gate_tracks = upper_y

    def reach(net, xv):
        low, high = ends.get(net, (math.inf, -math.inf))
        ends[net] = (min(low, xv), max(high, xv))

    for part, shape, ox, oy in placed:
        # gate fingers up to a bar
        fingers = shape["fingers"]
        for left, right, _ in fingers:
            block.rect("GatPoly", ox + left, oy + shape["y1"], ox + right, bar1)
        g0, g1 = ox + fingers[0][0], ox + fingers[-1][1]
        block.rect("GatPoly", g0, bar0, g1, bar1)
        block.contacts(g0, bar0, g1, bar1)
        strips = shape["strips"]
        nets = part["nets"]
        if part["gate"] is None:
            # dummy: gate bar over to the first strip, which rises to meet it
            nets = [dummy_net] * len(strips)
            first = ox + strips[0]
            block.rect("Metal1", first - 0.08, bar0, g1, bar1)
            block.rect("Metal1", first - 0.08, oy + shape["y1"] - 0.1, first + 0.08, bar1)
        else:
            block.rect("Metal1", g0, bar0, g1, bar1)
            xc = (g0 + g1) / 2
            yt = upper_y[part["gate"]]
            block.rect("Metal1", xc - 0.15, bar1 - 0.1, xc + 0.15, yt)
            block.stack(xc - 0.145, yt - 0.19, xc + 0.145, yt + 0.19, "Metal1", "Metal2")
            reach(part["gate"], xc)
            for k, name in enumerate(part["names"] or []):
                left, right, _ = fingers[k]
                block.fingers.append((name, ox + (left + right) / 2, oy + (shape["y0"] + shape["y1"]) / 2))

        # source and drain strips down to their tracks
        assert len(nets) == len(strips), f"{part['pcell']} needs {len(strips)} strip nets"
        for strip, net in zip(strips, nets):
            if net is None:
                continue
            xs = ox + strip
            yt = track_y[net]
            block.rect("Metal1", xs - 0.08, yt, xs + 0.08, oy + shape["strip_bottom"] + 0.1)
            block.stack(xs - 0.145, yt - 0.19, xs + 0.145, yt + 0.19, "Metal1", "Metal2")
            reach(net, xs)

    for net, yt in list(track_y.items()) + list(upper_y.items()):
        if net not in ends:
            continue
        low, high = ends[net]
        if net in local:
            block.rect("Metal2", low - 0.145, yt - TRACK / 2, high + 0.145, yt + TRACK / 2)
        else:
            block.to_strap(net, yt, "Metal2", x_from=high + 0.145)
    right = max(ox + shape["x1"] for _, shape, ox, _ in placed)
    return (max(upper_y.values()) + TRACK_PITCH / 2) if upper else bar1, right


def well(block, x0, y0, net, rows):
    """An n-well with tie rows on net below and above its rows of pMOS units.

    rows is a list of (groups, dummy net). Returns the well's top y and right edge."""
    y = y0 + WELL_MARGIN
    tie_y = [y]
    y += TIE + TIE_GAP
    right = x0
    for groups in rows:
        y, row_right = row(block, x0 + TIE + TIE_GAP, y, groups, net)
        right = max(right, row_right)
        y += 0.6
    tie_y.append(y + TIE_GAP - 0.6)
    y1 = tie_y[1] + TIE + WELL_MARGIN
    block.rect("NWell", x0, y0, right + TIE_GAP + WELL_MARGIN, y1)
    for yt in tie_y:
        block.tie(x0 + WELL_MARGIN, yt, right, yt + TIE, "n")
        block.to_strap(net, yt + TIE / 2, "Metal1", x_from=x0 + WELL_MARGIN, half=0.2)
    return y1, right + TIE_GAP + WELL_MARGIN


def interleave(pattern, a, b):
    return [a if letter == "A" else b for letter in pattern]


def resistor(block, x0, y0):
    """Rl as one PCell with its bends, laid along x with both heads on the left, a dummy
    strip on each side and substrate ties around three sides. Returns the band's top y and right edge."""
    rl = block.device("rppd", w=kit.um(RL_W), l=kit.um(RL_L), b=RL_BENDS)
    strip = block.device("rppd", w=kit.um(RL_W), l=kit.um(RL_L), b=0)
    body = (RL_BENDS + 1) * RL_PITCH - (RL_PITCH - RL_W)

    # turned by 270 degrees: the PCell's x becomes -y, its heads at y < 0 land at x < 0
    head_x = x0 + TIE + RL_TIE_GAP + 0.7
    base = y0 + TIE + RL_TIE_GAP + RL_DUMMY_GAP + RL_W + body
    kit.place(block.top, rl, head_x, kit.snap(base), angle=270)
    dummies = (kit.snap(base + RL_DUMMY_GAP + RL_W), kit.snap(base - body - RL_DUMMY_GAP))
    for yd in dummies:
        kit.place(block.top, strip, head_x, yd, angle=270)

    lowest = dummies[1] - RL_W - 0.2
    highest = dummies[0] + 0.2
    for name in ("pSD", "EXTBlock"):
        block.rect(name, head_x - 0.61, lowest, head_x + RL_L + 1.31, highest)

    # ties at both ends, joined by a tie row below
    tie_left = x0
    tie_right = head_x + RL_L + 1.2 + RL_TIE_GAP
    block.tie(tie_left, y0, tie_right + TIE, y0 + TIE, "p")
    block.to_strap("vss", y0 + TIE / 2, "Metal1", x_from=tie_left + TIE / 2, half=0.2)
    for xt in (tie_left, tie_right):
        block.rect("Activ", xt, y0 + TIE, xt + TIE, highest)
        block.rect("pSD", xt - 0.03, y0 + TIE, xt + TIE + 0.03, highest + 0.03)
        block.rect("Metal1", xt, y0 + TIE, xt + TIE, highest)
        block.contacts(xt, y0 + TIE + 0.1, xt + TIE, highest)
        block.ties.append((xt, y0, xt + TIE, highest))

    # dummy heads out to the end ties
    for yd in dummies:
        yc = yd - RL_W / 2
        block.rect("Metal1", tie_left + TIE / 2, yc - 0.23, head_x - 0.13, yc + 0.23)
        block.rect("Metal1", head_x + RL_L + 0.13, yc - 0.23, tie_right + TIE / 2, yc + 0.23)

    # heads: drive at the top, vm at the bottom, each on a Metal2 pad left of the head
    for net, yc in (("drive", base - RL_W / 2), ("vm", base - body + RL_W / 2)):
        block.rect("Metal1", head_x - 1.2, yc - 0.23, head_x - 0.13, yc + 0.23)
        block.stack(head_x - 1.2, yc - 0.23, head_x - 0.6, yc + 0.23, "Metal1", "Metal2")
        block.to_strap(net, yc, "Metal2", x_from=head_x - 0.6)
    return highest, tie_right + TIE


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("control_amp")
    block = Block(layout, top)

    # strap channel
    x = 0.0
    for net in STRAP_ORDER:
        width = WIDE_STRAPS.get(net, STRAP)
        block.strap_x[net] = (x, x + width)
        x += width + STRAP_SPACE
    device_x = x + 1.0

    # Rl along the bottom
    band_top, band_right = resistor(block, device_x, 0.2)

    # nMOS region in a substrate ring: folding sinks, then the cascodes, bias and replica diode
    ring_x0 = device_x
    ring_y0 = band_top + 1.5
    row_x = ring_x0 + TIE + TIE_GAP
    sink_a = unit(nmos(4, 8, 2), "nb", ["f1", "n1b", "vss"], ["xn1a", "xn1b"])
    sink_b = unit(nmos(4, 8, 2), "nb", ["f2", "n2b", "vss"], ["xn2a", "xn2b"])
    sinks = [dummy(nmos(4, 8, 2)), *interleave("ABBABAAB", sink_a, sink_b), dummy(nmos(4, 8, 2))]
    sink_top, sink_right = row(block, row_x, ring_y0 + TIE + TIE_GAP, [sinks], "vss", local=("n1b", "n2b"))

    cascodes = [dummy(nmos(4, 1)), unit(nmos(4, 1), "vcn", ["x1", "f1"], ["xnc1"]),
                unit(nmos(4, 1), "vcn", ["f2", "drive"], ["xnc2"]), dummy(nmos(4, 1))]
    bias = [unit(nmos(2.66, 8, 2), "nb", ["nb", None, "vss"]), unit(nmos(0.25, 10), "vcn", ["vss", "vcn"])]
    replica = [unit(nmos(18, 8.66, 3), "gate", ["gate", None, None, "vss"])]
    middle_y = sink_top + TIE_GAP
    misc_top, misc_right = row(block, row_x, middle_y + TIE + TIE_GAP, [cascodes, bias, replica], "vss")
    ring_x1 = max(sink_right, misc_right) + TIE_GAP + TIE
    ring_y1 = misc_top + TIE_GAP + TIE
    for y0, y1 in ((ring_y0, ring_y0 + TIE), (middle_y, middle_y + TIE), (ring_y1 - TIE, ring_y1)):
        block.tie(ring_x0, y0, ring_x1, y1, "p")
        block.to_strap("vss", (y0 + y1) / 2, "Metal1", x_from=ring_x0 + TIE / 2, half=0.2)
    for x0 in (ring_x0, ring_x1 - TIE):
        for y0, y1 in ((ring_y0 + TIE, middle_y), (middle_y + TIE, ring_y1 - TIE)):
            block.rect("Activ", x0, y0, x0 + TIE, y1)
            block.rect("pSD", x0 - 0.03, y0, x0 + TIE + 0.03, y1)
            block.rect("Metal1", x0, y0, x0 + TIE, y1)
            block.contacts(x0, y0 + 0.1, x0 + TIE, y1 - 0.1)
            block.ties.append((x0, y0, x0 + TIE, y1))

    # input pair in its own well on tail
    pair_a = unit(pmos(16, 8, 2), "setpoint", ["tail", "f1", "tail"], ["xp1"] * 2)
    pair_b = unit(pmos(16, 8, 2), "re", ["tail", "f2", "tail"], ["xp2"] * 2)
    pair_dummy = dummy(pmos(16, 8, 2))
    pair_row = [pair_dummy, *interleave("ABBABAAB", pair_a, pair_b), pair_dummy]
    pair_top, _ = well(block, device_x, ring_y1 + WELL_SPACE, "tail", [[pair_row]])

    # vdd well: load pair, tail source and the bias units
    load_a = unit(pmos(8, 8, 2), "x1", ["vdd", "x1", "vdd"], ["xpl1"] * 2)
    load_b = unit(pmos(8, 8, 2), "x1", ["vdd", "drive", "vdd"], ["xpl2"] * 2)
    load_dummy = dummy(pmos(8, 8, 2))
    loads = [load_dummy, *interleave("ABBA", load_a, load_b), load_dummy]
    tail_source = [unit(pmos(16, 4, 8), "ib", ["vdd", "tail"] * 4 + ["vdd"])]
    small = pmos(2, 4)
    units = [dummy(small), unit(small, "ib", ["vdd", "ib"]), unit(small, "ib", ["vdd", "nb"]),
             unit(small, "ib", ["vdd", "vcn"]), unit(pmos(1, 4), "drive", ["vdd", "gate"]), dummy(small)]
    well(block, device_x, pair_top + WELL_SPACE, "vdd", [[loads, tail_source, units]])

    # straps and ports
    for net, (x0, x1) in block.strap_x.items():
        low, high = block.reach.get(net, (None, None))
        if low is None:
            continue
        block.rect("Metal3", x0, low, x1, high)
    for net in PORTS:
        x0, x1 = block.strap_x[net]
        low, high = block.reach[net]
        kit.pin(top, "Metal3", x0, low, x1, min(high, low + 2.0), net)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    report(block, top)


def box_distance(x, y, box):
    x0, y0, x1, y1 = box
    return math.hypot(max(x0 - x, 0, x - x1), max(y0 - y, 0, y - y1))


def worst_tie_distance(n_plus, ties, step=0.25):
    worst = 0.0
    for x0, y0, x1, y1 in n_plus:
        nx = max(1, int(math.ceil((x1 - x0) / step)))
        ny = max(1, int(math.ceil((y1 - y0) / step)))
        for i in range(nx + 1):
            for j in range(ny + 1):
                px, py = x0 + (x1 - x0) * i / nx, y0 + (y1 - y0) * j / ny
                worst = max(worst, min(box_distance(px, py, tie) for tie in ties))
    return worst


def report(block, top):
    box = top.dbbox()
    print(f"control_amp: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")

    # matched pairs: gate centroids, and the offset between the two halves of each pair
    centroids = {}
    for name, x, y in block.fingers:
        points = centroids.setdefault(name, [])
        points.append((x, y))
    print("gate centroids, um (x, y), and offsets within the matched pairs:")
    for first, second in (("xp1", "xp2"), ("xn1a", "xn2a"), ("xn1b", "xn2b"), ("xpl1", "xpl2"), ("xnc1", "xnc2")):
        found = []
        for name in (first, second):
            points = centroids[name]
            found.append((sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points)))
            print(f"  {name:5s} {len(points):2d} fingers  ({found[-1][0]:8.3f}, {found[-1][1]:8.3f})")
        dx, dy = found[0][0] - found[1][0], found[0][1] - found[1][1]
        print(f"  {first}-{second} offset ({dx + 0.0:+.4f}, {dy + 0.0:+.4f})")

    worst = worst_tie_distance(block.n_plus, block.ties)
    print(f"worst N+ to substrate tie: {worst:.2f} um, LU.b allows {LATCHUP_LIMIT:.0f}")
    if worst > LATCHUP_LIMIT:
        sys.exit("control_amp: N+ too far from a substrate tie")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: control_amp.py OUT.gds")
    main(sys.argv[1])
