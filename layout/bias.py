# bias layout: 250 nA units and the vcas branch in a substrate ring, vm and p3 mirrors in a well

import sys

import kit
from kit import BAR, BAR_GAP, ROW_GAP, TRACK, TRACK_PITCH, UNIT_GAP

# metal roles: Metal1 in the devices, Metal2 row tracks, Metal3 straps, Metal4 runs from the well
TRACK_INSET = 0.5       # tie to the lowest track's centre, less half a pitch
STRAP = 0.8
STRAP_SPACE = 0.6
TIE = 0.8
TIE_GAP = 1.0
WELL_SPACE = 1.5        # ring tie to the well's edge
WELL_MARGIN = 1.0
RUN_SPACE = 0.3         # between runs in the strap channel
RISE_OFFSET = 1.0       # a well track's rise to Metal4, left of its row

STRAP_ORDER = ["vss", "ibias", "ib_a1", "ib_a2", "vm", "gate", "vcas", "p3", "vdd"]
PORTS = ["ibias", "gate", "vcas", "vm", "ib_a1", "ib_a2", "vdd", "vss"]


class Block(kit.Block):
    """A kit block that also keeps the channel runs, to check them against each other."""

    def __init__(self, layout, top):
        super().__init__(layout, top)
        self.runs = []

    def device(self, name, w, l, ng=1):
        return super().device(name, w=kit.um(w), l=kit.um(l), ng=str(ng))

    def to_strap(self, net, y, layer, x_from, half=TRACK / 2):
        super().to_strap(net, y, layer, x_from, half)
        x0, x1 = self.strap_x[net]
        if layer == "Metal4":
            shapes = [(x0, x_from, "Metal4"), (x0, x1, "Metal3")]
        else:
            bottom = kit.METALS.index(layer)
            shapes = [(x0, x_from, layer)] + [(x0, x1, name) for name in kit.METALS[bottom + 1:3]]
        self.runs.append((net, y - half, y + half, shapes))

    def check_runs(self):
        """No two runs of different nets may meet on one layer in the channel."""
        for k, (net_a, a0, a1, shapes_a) in enumerate(self.runs):
            for net_b, b0, b1, shapes_b in self.runs[k + 1:]:
                if net_a == net_b or a1 + RUN_SPACE <= b0 or b1 + RUN_SPACE <= a0:
                    continue
                for xa0, xa1, layer_a in shapes_a:
                    for xb0, xb1, layer_b in shapes_b:
                        if layer_a == layer_b and min(xa1, xb1) > max(xa0, xb0) - RUN_SPACE:
                            sys.exit(f"bias: {net_a} and {net_b} meet on {layer_a} near y = {a0:.2f}")


def geometry(layout, cell):
    """Active box, poly fingers and Metal1 strip centres of a MOS PCell, in um."""
    dbu = layout.dbu
    active = cell.bbox_per_layer(layout.layer(*kit.LAYERS["Activ"]))
    fingers = sorted({(s.box.left * dbu, s.box.right * dbu)
                      for s in cell.shapes(layout.layer(*kit.LAYERS["GatPoly"])).each()})
    strips = sorted({round(s.box.center().x * dbu, 3)
                     for s in cell.shapes(layout.layer(*kit.LAYERS["Metal1"])).each()})
    return {"width": active.width() * dbu, "height": active.height() * dbu, "x0": active.left * dbu,
            "y0": active.bottom * dbu, "fingers": fingers, "strips": strips}


def pack(spans):
    """Levels for (net, x0, x1) spans, lowest first; spans that do not overlap may share one."""
    ends = []
    level = {}
    for net, x0, x1 in sorted(spans, key=lambda span: span[1]):
        for k, end in enumerate(ends):
            if end + TRACK_PITCH < x0:
                ends[k] = x1
                level[net] = k
                break
        else:
            level[net] = len(ends)
            ends.append(x1)
    return level, len(ends)


def row(block, x, tie_top, units, direct, run_layer="Metal2"):
    """One row of MOS units above a tie: S/D tracks below, gate bars above.

    A unit is (pcell, w, l, ng, gate, strip nets); gate None makes a dummy with every
    terminal on the direct net. Strips on the direct net run down in Metal1 to the tie.
    Neighbouring units of one height and gate net share a bar. A bar whose net is on
    one of its strips is tied to that strip; the others rise to a gate track over the
    bars. Nets listed in the strap channel run to their straps on run_layer.
    Returns the row's top y and right edge.
    """
    placed = []
    for pcell, w, l, ng, gate, nets in units:
        cell = block.device(pcell, w, l, ng)
        shape = geometry(block.layout, cell)
        if gate is None:
            gate, nets = direct, [direct] * len(shape["strips"])
        if len(nets) != len(shape["strips"]):
            sys.exit(f"bias: {pcell} {w}/{l} needs {len(shape['strips'])} strip nets")
        ox = kit.snap(x - shape["x0"])
        placed.append([cell, shape, ox, gate, nets])
        x = ox + shape["x0"] + shape["width"] + UNIT_GAP

    # lower tracks, packed, with every net of the channel reaching left
    strips = [(ox + strip, net) for _, shape, ox, _, nets in placed for strip, net in zip(shape["strips"], nets)]
    count = {}
    for _, net in strips:
        count[net] = count.get(net, 0) + 1
    spans = []
    for net in count:
        if net == direct or (count[net] < 2 and net not in block.strap_x):
            continue
        xs = [xs for xs, n in strips if n == net]
        left = block.strap_x[net][0] if net in block.strap_x else min(xs) - 0.145
        spans.append((net, left, max(xs) + 0.145))
    level, levels = pack(spans)
    track_y = {net: kit.snap(tie_top + TRACK_INSET + (k + 0.5) * TRACK_PITCH) for net, k in level.items()}
    active_y = kit.snap(tie_top + TRACK_INSET + levels * TRACK_PITCH + ROW_GAP)

    for cell, shape, ox, _, _ in placed:
        oy = kit.snap(active_y - shape["y0"])
        kit.place(block.top, cell, ox, oy)
        if cell.name.startswith("nmos"):
            block.n_plus.append((ox + shape["x0"], active_y, ox + shape["x0"] + shape["width"],
                                 active_y + shape["height"]))
    if any(cell.name.startswith("pmos") for cell, _, _, _, _ in placed):
        tallest = max(shape["height"] for _, shape, _, _, _ in placed)
        first, last = placed[0], placed[-1]
        block.rect("pSD", first[2] + first[1]["x0"] - 0.18, active_y - 0.3,
                   last[2] + last[1]["x0"] + last[1]["width"] + 0.18, active_y + tallest + BAR_GAP + BAR + 0.3)

    # strips down to their tracks, or to the tie
    for xs, net in strips:
        if net == direct:
            block.rect("Metal1", xs - 0.08, tie_top - 0.1, xs + 0.08, active_y + 0.1)
        elif net in track_y:
            yt = track_y[net]
            block.rect("Metal1", xs - 0.08, yt - 0.19, xs + 0.08, active_y + 0.1)
            block.stack(xs - 0.145, yt - 0.19, xs + 0.145, yt + 0.19, "Metal1", "Metal2")

    # tracks
    for net, x0, x1 in spans:
        yt = track_y[net]
        xs = [xs for xs, n in strips if n == net]
        if net not in block.strap_x:
            block.rect("Metal2", x0, yt - TRACK / 2, x1, yt + TRACK / 2)
        elif run_layer == "Metal2":
            block.to_strap(net, yt, "Metal2", x_from=x1)
        else:
            # up to the run layer just left of the row
            xv = placed[0][2] + placed[0][1]["x0"] - RISE_OFFSET
            block.rect("Metal2", xv - 0.3, yt - TRACK / 2, x1, yt + TRACK / 2)
            block.stack(xv - 0.3, yt - TRACK / 2, xv + 0.3, yt + TRACK / 2, "Metal2", run_layer)
            block.to_strap(net, yt, run_layer, x_from=xv + 0.3)

    # gate bars, one for each group of neighbours
    groups = []
    for unit in placed:
        _, shape, ox, gate, _ = unit
        if groups and groups[-1][0] == gate and groups[-1][1] == shape["height"]:
            groups[-1][2].append(unit)
        else:
            groups.append((gate, shape["height"], [unit]))
    risers = []
    for gate, height, members in groups:
        bar0 = kit.snap(active_y + height + BAR_GAP)
        bar1 = bar0 + BAR
        left = right = None
        for _, shape, ox, _, _ in members:
            for f0, f1 in shape["fingers"]:
                block.rect("GatPoly", ox + f0, active_y + height, ox + f1, bar1)
                left = ox + f0 if left is None else min(left, ox + f0)
                right = ox + f1 if right is None else max(right, ox + f1)
        block.rect("GatPoly", left, bar0, right, bar1)
        block.contacts(left, bar0, right, bar1)
        tied = [ox + strip for _, shape, ox, _, nets in members
                for strip, net in zip(shape["strips"], nets) if net == gate]
        for xs in tied:
            block.rect("Metal1", xs - 0.08, active_y + height - 0.1, xs + 0.08, bar1)
        block.rect("Metal1", min([left] + [xs - 0.08 for xs in tied]), bar0,
                   max([right] + [xs + 0.08 for xs in tied]), bar1)
        if not tied:
            risers.append((gate, (left + right) / 2, bar1))

    # gate tracks over the highest bar
    top = max(active_y + height + BAR_GAP + BAR for _, height, _ in groups)
    gate_nets = sorted({gate for gate, _, _ in risers}, key=STRAP_ORDER.index)
    for k, net in enumerate(gate_nets):
        yt = kit.snap(top + ROW_GAP + (k + 0.5) * TRACK_PITCH)
        ends = []
        for gate, xc, bar1 in risers:
            if gate == net:
                block.rect("Metal1", xc - 0.15, bar1 - 0.1, xc + 0.15, yt + 0.19)
                block.stack(xc - 0.15, yt - 0.19, xc + 0.15, yt + 0.19, "Metal1", "Metal2")
                ends.append(xc + 0.15)
        block.to_strap(net, yt, "Metal2", x_from=max(ends))
    if gate_nets:
        top += ROW_GAP + len(gate_nets) * TRACK_PITCH
    right = max(ox + shape["x0"] + shape["width"] for _, shape, ox, _, _ in placed)
    return top, right


def main(path):
    layout = kit.new_layout()
    block = Block(layout, layout.create_cell("bias"))

    # strap channel
    ring_x0 = block.channel(STRAP_ORDER, STRAP, STRAP_SPACE) - STRAP_SPACE + 1.0
    row_x = ring_x0 + TIE + TIE_GAP

    # vcas branch: xm3 (p3 to vss), xmc5 (three segments of three fingers) and xm4 (tri to vss).
    # The end dummies are short, because only their edge toward the row matters.
    m3 = ("nmos", 72, 8.66, 6, "gate", ["p3", "m31", "m32", "m33", "m34", "m35", "vss"])
    mc5 = ("nmos", 8.1, 4, 9, "vcas", ["vcas", "mc51", "vcas", "mc51", "mc52", "mc51", "mc52", "tri", "mc52", "tri"])
    m4 = ("nmos", 54, 8.66, 3, "gate", ["tri", "m4b", "m4c", "vss"])
    vcas_row = [("nmos", 12, 1, 1, None, None), m3, mc5, m4, ("nmos", 18, 1, 1, None, None)]
    vcas_top, vcas_right = row(block, row_x, TIE, vcas_row, "vss")
    ring_x1 = vcas_right + TIE_GAP + TIE
    middle_y = kit.snap(vcas_top + TIE_GAP)

    # 250 nA units, common centroid about the row's middle, the outputs beside the diode
    def unit(drain):
        return ("nmos", 1, 4, 1, "ibias", ["vss", drain])

    dummy = ("nmos", 1, 4, 1, None, None)
    order = ["vm", "ib_a1", "ibias", "ib_a2", "ib_a2", "ibias", "ib_a1", "vm"]
    units_top, units_right = row(block, row_x, middle_y + TIE, [dummy] + [unit(d) for d in order] + [dummy], "vss")
    units_x1 = units_right + TIE_GAP + TIE

    # pMOS in a vdd well right of the units: xpvm in four fingers about the p3 mirror
    def vm_finger():
        return ("pmos", 0.92, 4, 1, "vm", ["vm", "vdd"])

    p_dummy = ("pmos", 0.92, 4, 1, None, None)
    p_units = [p_dummy, vm_finger(), vm_finger(), ("pmos", 4, 4, 1, "p3", ["p3", "vdd"]),
               ("pmos", 4, 4, 1, "p3", ["vcas", "vdd"]), vm_finger(), vm_finger(), p_dummy]
    well_x0 = units_x1 + WELL_SPACE
    well_y0 = middle_y + TIE + WELL_SPACE
    n_tie_y = well_y0 + WELL_MARGIN
    p_x = well_x0 + WELL_MARGIN + RISE_OFFSET + 0.5
    p_top, p_right = row(block, p_x, n_tie_y + TIE, p_units, "vdd", run_layer="Metal4")
    well_x1 = max(p_right + TIE_GAP, ring_x1)
    well_y1 = p_top + WELL_MARGIN
    block.rect("NWell", well_x0, well_y0, well_x1, well_y1)
    block.tie(well_x0 + WELL_MARGIN, n_tie_y, well_x1 - WELL_MARGIN, n_tie_y + TIE, "n")
    tie_x = well_x0 + WELL_MARGIN + 0.4
    block.stack(tie_x - 0.3, n_tie_y + 0.2, tie_x + 0.3, n_tie_y + TIE - 0.2, "Metal1", "Metal4")
    block.to_strap("vdd", n_tie_y + TIE / 2, "Metal4", x_from=tie_x + 0.3, half=0.2)

    # substrate ring: the vcas row below, the units above it on the left
    ring_y1 = kit.snap(max(units_top + TIE_GAP, well_y1 - TIE))
    for x0, y0, x1, y1 in ((ring_x0, 0, ring_x1, TIE), (ring_x0, middle_y, ring_x1, middle_y + TIE),
                           (ring_x0, ring_y1, units_x1, ring_y1 + TIE)):
        block.tie(x0, y0, x1, y1, "p")
    for x0, y0, y1 in ((ring_x0, TIE, middle_y), (ring_x1 - TIE, TIE, middle_y),
                       (ring_x0, middle_y + TIE, ring_y1), (units_x1 - TIE, middle_y + TIE, ring_y1)):
        block.ring_side(x0, y0, x0 + TIE, y1)
    for y in (TIE / 2, middle_y + TIE / 2, ring_y1 + TIE / 2):
        block.to_strap("vss", y, "Metal1", x_from=ring_x0 + TIE / 2, half=0.2)
    block.check_runs()

    block.finish(path, PORTS)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bias.py OUT.gds")
    main(sys.argv[1])
