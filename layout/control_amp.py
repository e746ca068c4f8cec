# control_amp layout: A1 with interdigitated pair, folding sinks and loads, and the folded Rl strip
# Usage: control_amp.py OUT.gds

import sys

import kit
from kit import dummy, nmos, pmos, row, unit

# metal roles: Metal1 in the devices, Metal2 row tracks, Metal3 straps
STRAP = 0.8
STRAP_SPACE = 0.6
TIE = 0.8
TIE_GAP = 1.0
WELL_MARGIN = 1.0
WELL_SPACE = 2.5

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


class Block(kit.Block):
    def report(self):
        box = self.top.dbbox()
        print(f"control_amp: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")

        # matched pairs: gate centroids, and the offset between the two halves of each pair
        centroids = {}
        for name, x, y in self.fingers:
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

        worst, _ = kit.worst_tie_distance(self.n_plus, self.ties)
        print(f"worst N+ to substrate tie: {worst:.2f} um, LU.b allows {kit.LATCHUP_LIMIT:.0f}")
        kit.check_latchup("control_amp", worst)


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
    layout = kit.new_layout()
    block = Block(layout, layout.create_cell("control_amp"))

    # strap channel
    device_x = block.channel(STRAP_ORDER, STRAP, STRAP_SPACE, WIDE_STRAPS) + 1.0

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
            block.ring_side(x0, y0, x0 + TIE, y1)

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

    block.finish(path, PORTS)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: control_amp.py OUT.gds")
    main(sys.argv[1])
