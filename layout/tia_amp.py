# tia_amp layout: A2 with interdigitated input pair and folding sinks, the R1/R2 feedback with its range switches, and the Miller capacitor
# Usage: tia_amp.py OUT.gds

import sys

import kit
from kit import dummy, nmos, pmos, row, unit

# metal roles: Metal1 in the devices, Metal2 row tracks, Metal3 straps, Metal4 passives' runs
STRAP = 0.8
STRAP_SPACE = 0.6
TIE = 0.8
TIE_GAP = 1.0
WELL_MARGIN = 1.0

# long nMOS column: xsink, xfoldsum, xfoldref and xnbias, all on nbias, one
# row for each finger, each row three series segments
LONG_W = 2.73
LONG_L = 8.66
SEGMENTS = 3
LONG_GAP = 1.2
# Metal2 runs that join the inner nodes of a stack's two rows, placed from each inner strip
JOIN_OFFSETS = {"force": 0.0, "fold_sum": -1.0, "fold_ref": 1.0}

# feedback: R1 and R2 in equal rhigh halves, one row between two dummies, and
# the capacitors across them
STRIP_W = 3.0
R1_L = 107.3
R2_L = 107.4
ROW_L = max(R1_L, R2_L)
STRIP_PITCH = 4.5
HALVES = "BBBAABBB"     # A an R1 half, B an R2 half, so that R1 and R2 share one centroid
C1_SIDE = 25.6
C2_SIDE = 44.3
CC_SIDE = 48.3
# Metal4 runs over the row's top tie, up from its top edge
FAR_RISE = 1.0
JUNCTION_RISE = 3.8
FB_RISE = 6.6
# range switches: from C2's tabs to the switches, and from the switches to the channel
SWITCH_GAP = 5.0
CHANNEL_GAP = 3.0

# fb beside sum, because the macro joins them across the space between the two straps
STRAP_ORDER = ["sum", "fb", "vref_tia", "vss", "high_gain", "wide", "narrow", "junction", "far", "out", "force",
               "stage", "mirror", "fold_sum", "fold_ref", "tail", "nbias", "ncascode", "ib", "vdd"]
WIDE_STRAPS = {"vss": 1.6, "vdd": 1.6}


def long_column(block, x0, y0, order):
    """The long nMOS stacks one above the other, gates bridged in poly.

    Each row is one nMOS PCell whose fingers are the stack's segments in
    series, so the inner strips are the stack's inner nodes. The left strip is
    the drain and the right strip vss. Dummies at both ends have every terminal
    on vss. Returns the column's top y and the x of the vss strip.
    """
    cell = block.device("nmos", w=kit.um(LONG_W * SEGMENTS), l=kit.um(LONG_L), ng=SEGMENTS)
    shape = kit.mos_geometry(cell)
    pitch = (shape["y1"] - shape["y0"]) + LONG_GAP
    ox = x0 - shape["x0"]
    strips = [ox + strip for strip in shape["strips"]]
    fingers = [(ox + left, ox + right) for left, right, _ in shape["fingers"]]
    xl, xr = strips[0], strips[-1]
    px0, px1 = fingers[0][0], fingers[-1][1]
    units = []
    for k, drain in enumerate(order):
        oy = kit.snap(y0 + k * pitch - shape["y0"])
        kit.place(block.top, cell, ox, oy)
        box = (x0, oy + shape["y0"], x0 + shape["x1"] - shape["x0"], oy + shape["y1"])
        block.n_plus.append(box)
        units.append((drain, box))

    # vss strips joined on the right
    block.rect("Metal1", xr - 0.08, units[0][1][1] - 0.9, xr + 0.08, units[-1][1][3] + 0.9)

    # inner nodes of the two halves of each stack, joined on Metal2 over each inner strip
    inner_rows = {}
    for k, (drain, _) in enumerate(units):
        if drain not in (None, "nbias"):
            inner_rows.setdefault(drain, []).append(k)
    for drain, rows in inner_rows.items():
        for strip in strips[1:-1]:
            xj = strip + JOIN_OFFSETS[drain]
            ys = [(units[k][1][1] + units[k][1][3]) / 2 for k in rows]
            block.rect("Metal2", xj - 0.145, min(ys) - 0.19, xj + 0.145, max(ys) + 0.19)
            for ym in ys:
                block.rect("Metal1", min(strip, xj) - 0.08, ym - 0.19, max(strip, xj) + 0.08, ym + 0.19)
                block.stack(xj - 0.145, ym - 0.19, xj + 0.145, ym + 0.19, "Metal1", "Metal2")

    for k, (drain, (_, ay0, _, ay1)) in enumerate(units):
        ym = (ay0 + ay1) / 2
        if drain is None:
            # dummy: poly pad beyond the active, tied with every strip to vss
            if k == 0:
                pad0, pad1, strip0, strip1 = ay0 - 0.9, ay0 - 0.32, ay0 - 0.9, ay0 + 0.1
            else:
                pad0, pad1, strip0, strip1 = ay1 + 0.32, ay1 + 0.9, ay1 - 0.1, ay1 + 0.9
            for left, right in fingers:
                block.rect("GatPoly", left, min(pad0, ay1), right, max(pad1, ay0))
            block.rect("GatPoly", px0, pad0, px1, pad1)
            block.contacts(px0, pad0, px0 + 3.0, pad1)
            block.rect("Metal1", xl - 0.08, pad0, xr + 0.08, pad1)
            for strip in strips[:-1]:
                block.rect("Metal1", strip - 0.08, strip0, strip + 0.08, strip1)
            continue
        block.stack(xl - 0.145, ym - 0.19, xl + 0.145, ym + 0.19, "Metal1", "Metal2")
        block.to_strap(drain, ym, "Metal2", x_from=xl)

        # poly bridges to the next row, one a segment, and a bar across the segments
        if k + 1 < len(units) and units[k + 1][0] is not None:
            next_y0 = units[k + 1][1][1]
            for left, right in fingers:
                block.rect("GatPoly", left, ay1, right, next_y0)
            block.rect("GatPoly", px0, ay1 + 0.25, px1, next_y0 - 0.25)
            if "nbias" in (drain, units[k + 1][0]):
                yb = (ay1 + next_y0) / 2
                block.contacts(px0 + 1.0, yb - 0.15, px0 + 3.0, yb + 0.15)
                block.rect("Metal1", xl + 0.3, yb - 0.2, px0 + 3.0, yb + 0.2)
                block.stack(xl + 0.3, yb - 0.19, xl + 0.9, yb + 0.19, "Metal1", "Metal2")
                block.to_strap("nbias", yb, "Metal2", x_from=xl + 0.9)
    return units[-1][1][3] + 0.9, xr


def main(path):
    layout = kit.new_layout()
    block = kit.Block(layout, layout.create_cell("tia_amp"))

    # strap channel
    device_x = block.channel(STRAP_ORDER, STRAP, STRAP_SPACE, WIDE_STRAPS) + 1.0

    # nMOS region in a substrate ring
    ring_x0 = device_x
    ring_y0 = 0.0
    column_x = ring_x0 + TIE + TIE_GAP
    column_top, vss_strip_x = long_column(block, column_x, ring_y0 + TIE + TIE_GAP + 0.9,
                                          [None, "force", "fold_sum", "fold_ref", "nbias", "fold_ref",
                                           "fold_sum", "force", None])
    cascode = [
        [
            dummy(nmos(4, 1)), unit(nmos(4, 1), "ncascode", ["fold_sum", "mirror"]),
            unit(nmos(4, 1), "ncascode", ["fold_ref", "stage"]), dummy(nmos(4, 1)),
        ],
        [unit(nmos(0.25, 10), "ncascode", ["vss", "ncascode"])],
    ]
    n_row_y = column_top + TIE_GAP + TIE + TIE_GAP
    n_top, n_right = row(block, column_x, n_row_y, cascode, "vss",
                         lower=["vss", "fold_sum", "fold_ref", "mirror", "stage", "ncascode"], upper=["ncascode"])
    ring_x1 = max(vss_strip_x + 0.3, n_right) + TIE_GAP + TIE
    ring_y1 = n_top + TIE_GAP + TIE
    middle_y = column_top + TIE_GAP
    for x0, y0, x1, y1 in ((ring_x0, ring_y0, ring_x1, ring_y0 + TIE),
                           (ring_x0, ring_y1 - TIE, ring_x1, ring_y1),
                           (ring_x0, middle_y, ring_x1, middle_y + TIE)):
        block.tie(x0, y0, x1, y1, "p")
    for x0 in (ring_x0, ring_x1 - TIE):
        for y0, y1 in ((ring_y0 + TIE, middle_y), (middle_y + TIE, ring_y1 - TIE)):
            block.ring_side(x0, y0, x0 + TIE, y1)
    # the column's vss strip runs into the ring
    block.rect("Metal1", vss_strip_x - 0.08, ring_y0, vss_strip_x + 0.08, middle_y + TIE)
    for yv in (ring_y0 + TIE / 2, middle_y + TIE / 2, ring_y1 - TIE / 2):
        block.to_strap("vss", yv, "Metal1", x_from=ring_x0 + TIE / 2, half=0.2)

    # input pair in its own well on tail
    pair_a = unit(pmos(12, 4, 2), "sum", ["tail", "fold_sum", "tail"])
    pair_b = unit(pmos(12, 4, 2), "vref_tia", ["tail", "fold_ref", "tail"])
    pair_dummy = dummy(pmos(12, 4, 2))
    well_y0 = ring_y1 + 2.5
    y = well_y0 + WELL_MARGIN
    tail_ties = [y]
    y += TIE + TIE_GAP
    pair_x = device_x + TIE + TIE_GAP
    for pattern in ((pair_a, pair_b, pair_b, pair_a), (pair_b, pair_a, pair_a, pair_b)):
        y, pair_right = row(block, pair_x, y, [[pair_dummy, *pattern, pair_dummy]], "tail",
                            lower=["tail", "fold_sum", "fold_ref"], upper=["sum", "vref_tia"])
        y += 0.6
    tail_ties.append(y + TIE_GAP - 0.6)
    sum_y = block.gate_tracks["sum"]
    well_y1 = tail_ties[1] + TIE + WELL_MARGIN
    block.rect("NWell", device_x, well_y0, pair_right + TIE_GAP + WELL_MARGIN, well_y1)
    for yt in tail_ties:
        block.tie(device_x + WELL_MARGIN, yt, pair_right, yt + TIE, "n")
        block.to_strap("tail", yt + TIE / 2, "Metal1", x_from=device_x + WELL_MARGIN, half=0.2)

    # vdd well: bias units, then the top mirror and the output device
    vdd_y0 = well_y1 + 2.5
    y = vdd_y0 + WELL_MARGIN
    vdd_ties = [y]
    y += TIE + TIE_GAP
    small = pmos(1, 4)
    bias_units = [dummy(small), unit(small, "ib", ["vdd", "nbias"]), unit(small, "ib", ["vdd", "tail"]),
                  unit(small, "ib", ["vdd", "ib"]), unit(small, "ib", ["vdd", "tail"]),
                  unit(small, "ib", ["vdd", "ncascode"]), dummy(small)]
    y, bias_right = row(block, pair_x, y, [bias_units], "vdd",
                        lower=["vdd", "ib", "nbias", "tail", "ncascode"], upper=["ib"])
    y += 0.6
    top_a = unit(pmos(6, 8), "mirror", ["vdd", "mirror"])
    top_b = unit(pmos(6, 8), "mirror", ["vdd", "stage"])
    top_dummy = dummy(pmos(6, 8))
    drive = unit(pmos(60, 1, 6), "stage", ["vdd", "force"] * 3 + ["vdd"])
    y, top_right = row(block, pair_x, y, [[top_dummy, top_a, top_b, top_b, top_a, top_dummy], [drive]], "vdd",
                       lower=["vdd", "mirror", "stage", "force"], upper=["mirror", "stage"])
    vdd_ties.append(y + TIE_GAP)
    vdd_right = max(bias_right, top_right) + TIE_GAP
    vdd_y1 = vdd_ties[1] + TIE + WELL_MARGIN
    block.rect("NWell", device_x, vdd_y0, vdd_right + WELL_MARGIN, vdd_y1)
    for yt in vdd_ties:
        block.tie(device_x + WELL_MARGIN, yt, vdd_right, yt + TIE, "n")
        block.to_strap("vdd", yt + TIE / 2, "Metal1", x_from=device_x + WELL_MARGIN, half=0.2)

    passives(block, sum_y)
    block.finish(path, ["sum", "vref_tia", "out", "fb", "ib", "high_gain", "vdd", "vss"])


def passives(block, sum_y):
    """The feedback row, the range switches, C1, C2, the zero resistor and the Miller capacitor."""
    # fb's run is level with the input pair's gate track, the row below it
    res_y0 = kit.snap(sum_y - FB_RISE - 3.0 - ROW_L)
    tie_top = res_y0 + ROW_L + 3.0
    far_y, junction_y, fb_y = tie_top + FAR_RISE, tie_top + JUNCTION_RISE, tie_top + FB_RISE

    # from the channel leftwards: the switches over the fb run, then C2 over the row, then the
    # zero resistor, then C1 over Cc
    switch_right = block.strap_x[STRAP_ORDER[0]][0] - CHANNEL_GAP
    switch_x = switch_right - switches_width(block)
    c2_right = switch_x - SWITCH_GAP
    row_x = c2_right + 0.2 - (len(HALVES) + 1) * STRIP_PITCH - STRIP_W
    risers = feedback_row(block, row_x, res_y0)
    for net, y in (("fb", fb_y), ("junction", junction_y), ("far", far_y)):
        riser(block, risers[net], res_y0 + ROW_L + 0.45, y)
        block.to_strap(net, y, "Metal4", x_from=risers[net] - 0.3, half=0.35)
    range_switches(block, switch_x, fb_y + 1.0)

    # C2 over the row's top, its plates on the junction and far runs
    c2 = block.device("cmim", w=kit.um(C2_SIDE), l=kit.um(C2_SIDE))
    kit.place(block.top, c2, c2_right - C2_SIDE, tie_top - 1.4)
    cap_plates(block, c2_right, top_y=junction_y, bottom_y=far_y, top_to="junction", bottom_to="far")

    # zero resistor in two series halves, joined at the top
    zero = block.device("rppd", w="0.5u", l="70u", b=0)
    zero_y0 = res_y0 + ROW_L - 70.0
    za, zb = row_x - 5.5, row_x - 3.0
    for xz in (za, zb):
        kit.place(block.top, zero, xz, zero_y0)
    block.rect("Metal1", za + 0.02, zero_y0 + 70.13, zb + 0.48, zero_y0 + 70.43)
    zero_head = zero_y0 - 0.9
    for xz in (za, zb):
        block.rect("Metal1", xz - 0.1, zero_head - 0.35, xz + 0.6, zero_y0 - 0.13)
        block.stack(xz - 0.1, zero_head - 0.35, xz + 0.6, zero_head + 0.35, "Metal1", "Metal4")
    block.to_strap("stage", zero_head, "Metal4", x_from=zb + 0.25, half=0.35)

    # C1 on the fb and junction runs, Cc below it with force's run under the whole row
    # The column keeps 1.64 um of TopMetal1 space between C1's tab and C2's top plate.
    cap_right = min(za - 11.0, c2_right - C2_SIDE - 6.5)
    c1 = block.device("cmim", w=kit.um(C1_SIDE), l=kit.um(C1_SIDE))
    cc = block.device("cmim", w=kit.um(CC_SIDE), l=kit.um(CC_SIDE))
    force_y = zero_head - 2.8
    kit.place(block.top, c1, cap_right - C1_SIDE, fb_y + 1.8 - C1_SIDE)
    kit.place(block.top, cc, cap_right - CC_SIDE, force_y - 1.5)
    cap_plates(block, cap_right, top_y=fb_y, bottom_y=junction_y, top_to="fb", bottom_to="junction")
    cap_plates(block, cap_right, top_y=zero_head, bottom_y=force_y, top_to=za + 0.25, bottom_to="force")


def feedback_row(block, x0, y0):
    """R1's and R2's halves in one row between two dummies, joined in the netlist's order.

    Strips count from 0 (the left dummy). R1 runs from fb on top of strip 5, down 5 and up 4
    to the junction. R2 runs from the junction on top of 3 through 2 and 1, hops on Metal2
    under the row to 6, and goes through 7 and 8 to the far end on top of 8. Returns the x of
    the fb, junction and far risers.
    """
    lengths = {"A": R1_L, "B": R2_L}
    cells = {kind: block.device("rhigh", w=kit.um(STRIP_W), l=kit.um(length), b=0)
             for kind, length in lengths.items()}
    kinds = "B" + HALVES + "B"
    xs = [x0 + k * STRIP_PITCH for k in range(len(kinds))]
    ends = [y0 + lengths[kind] for kind in kinds]
    row_top = max(ends)
    for x, kind in zip(xs, kinds):
        kit.place(block.top, cells[kind], x, y0)

    # substrate ties above, below and on the left, the dummies' heads on them
    # The bottom tie reaches vss through the left side, because a run of its own
    # would land on the strap beside the ring's bottom run and clash with its vias.
    tie_x0, tie_x1 = x0 - 1.8, xs[-1] + STRIP_W + 1.0
    block.tie(tie_x0, y0 - 3.0, tie_x1, y0 - 2.2, "p")
    block.tie(tie_x0, row_top + 2.2, tie_x1, row_top + 3.0, "p")
    block.ring_side(tie_x0, y0 - 2.2, tie_x0 + TIE, row_top + 2.2)
    block.to_strap("vss", row_top + 2.6, "Metal1", x_from=tie_x0, half=0.2)
    for k in (0, -1):
        block.rect("Metal1", xs[k] + 0.02, y0 - 2.2, xs[k] + STRIP_W - 0.02, y0 - 0.15)
        block.rect("Metal1", xs[k] + 0.02, ends[k] + 0.15, xs[k] + STRIP_W - 0.02, row_top + 2.2)

    # series links between neighbours' heads
    for a, b in ((1, 2), (3, 4), (6, 7)):
        block.rect("Metal1", xs[a] + 0.02, min(ends[a], ends[b]) + 0.15, xs[b] + STRIP_W - 0.02,
                   max(ends[a], ends[b]) + 0.41)
    for a, b in ((2, 3), (4, 5), (7, 8)):
        block.rect("Metal1", xs[a] + 0.02, y0 - 0.41, xs[b] + STRIP_W - 0.02, y0 - 0.15)

    # hop from 1 to 6
    for k in (1, 6):
        block.rect("Metal1", xs[k] + 0.02, y0 - 0.9, xs[k] + STRIP_W - 0.02, y0 - 0.15)
        block.stack(xs[k] + 0.7, y0 - 0.9, xs[k] + 1.3, y0 - 0.5, "Metal1", "Metal2")
    block.rect("Metal2", xs[1] + 0.7, y0 - 0.9, xs[6] + 1.3, y0 - 0.5)

    # pads over the heads that leave the row, the junction's in the gap between 3 and 4
    risers = {"fb": xs[5] + STRIP_W / 2, "junction": xs[3] + (STRIP_W + STRIP_PITCH) / 2,
              "far": xs[8] + STRIP_W / 2}
    for net, k in (("fb", 5), ("junction", 3), ("far", 8)):
        x = risers[net]
        block.rect("Metal1", x - 0.3, min(ends) + 0.15, x + 0.3, row_top + 0.9)
    return risers


def riser(block, x, y0, y1):
    """Metal2 from a head's pad at y0 up to the Metal4 run at y1."""
    block.stack(x - 0.3, y0, x + 0.3, y0 + 0.45, "Metal1", "Metal2")
    block.rect("Metal2", x - 0.3, y0, x + 0.3, y1 + 0.35)
    block.stack(x - 0.3, y1 - 0.35, x + 0.3, y1 + 0.35, "Metal2", "Metal4")


# range switches, all at L = 0.13 um: the force and sense transmission gates and the two
# inverters, nMOS in one row and pMOS in the row above
def switch_rows():
    force_n, sense_n, logic_n = nmos(8, 0.13, 2), nmos(2, 0.13, 2), nmos(1, 0.13, 2)
    force_p, sense_p, logic_p = pmos(16, 0.13, 4), pmos(4, 0.13, 2), pmos(2, 0.13, 2)
    n_row = [
        [unit(force_n, "wide", ["junction", "force", "junction"]),
         unit(sense_n, "wide", ["junction", "out", "junction"]),
         unit(sense_n, "narrow", ["far", "out", "far"]),
         unit(force_n, "narrow", ["far", "force", "far"])],
        [unit(logic_n, "high_gain", ["vss", "wide", "vss"]), unit(logic_n, "wide", ["vss", "narrow", "vss"])],
    ]
    p_row = [
        [unit(force_p, "narrow", ["junction", "force", "junction", "force", "junction"]),
         unit(sense_p, "narrow", ["junction", "out", "junction"]),
         unit(sense_p, "wide", ["far", "out", "far"]),
         unit(force_p, "wide", ["far", "force", "far", "force", "far"])],
        [unit(logic_p, "high_gain", ["vdd", "wide", "vdd"]), unit(logic_p, "wide", ["vdd", "narrow", "vdd"])],
    ]
    return n_row, p_row


def switches_width(block):
    """Width of the wider switch row with the ties' margins, as kit.row places it."""
    widths = []
    for groups in switch_rows():
        width = 0.0
        for group in groups:
            for part in group:
                shape = kit.mos_geometry(block.device(part["pcell"], **part["params"]))
                width += shape["x1"] - shape["x0"] + kit.UNIT_GAP
            width += kit.GROUP_GAP - kit.UNIT_GAP
        widths.append(width - kit.GROUP_GAP)
    return max(widths) + 2 * WELL_MARGIN


def range_switches(block, x, y):
    """The switch rows from (x, y) up: a substrate tie, the nMOS row, and the pMOS row in its well.

    Every track reaches its strap on a Metal4 run, which passes over the passives' runs
    to the channel without meeting the device area's Metal2 tracks.
    """
    n_row, p_row = switch_rows()
    strip_nets = ["junction", "force", "out", "far", "wide", "narrow"]
    gates = ["wide", "narrow", "high_gain"]
    row_x = x + WELL_MARGIN
    right = x + switches_width(block) - WELL_MARGIN

    block.tie(row_x, y, right, y + TIE, "p")
    tie_run(block, "vss", right, y)
    y += TIE + TIE_GAP
    n_top, _ = row(block, row_x, y, n_row, "vss", lower=["vss"] + strip_nets, upper=gates, runs="Metal4")

    well_y0 = n_top + 1.0
    n_tie_y = well_y0 + WELL_MARGIN
    block.tie(row_x, n_tie_y, right, n_tie_y + TIE, "n")
    tie_run(block, "vdd", right, n_tie_y)
    p_top, _ = row(block, row_x, n_tie_y + TIE + TIE_GAP, p_row, "vdd", lower=["vdd"] + strip_nets, upper=gates,
                   runs="Metal4")
    block.rect("NWell", x, well_y0, right + WELL_MARGIN, p_top + WELL_MARGIN)


def tie_run(block, net, right, y):
    """A tie's right end up to a Metal4 run to its strap."""
    block.stack(right - 0.8, y + 0.1, right - 0.2, y + TIE - 0.1, "Metal1", "Metal4")
    block.to_strap(net, y + TIE / 2, "Metal4", x_from=right - 0.8, half=0.3)


def cap_plates(block, right, top_y, bottom_y, top_to, bottom_to):
    """Tabs off a MIM's right side, each down to a Metal4 run to a strap (a net) or to an x.

    The top plate leaves on TopMetal1 for a Metal5 landing clear of the bottom plate.
    """
    pad0, pad1 = right + 2.0, right + 4.0
    block.rect("TopMetal1", right - 2.0, top_y - 1.0, pad1 + 0.5, top_y + 1.0)
    block.rect("Metal5", pad0, top_y - 1.0, pad1, top_y + 1.0)
    # the cut box reaches past the pad because kit.cuts keeps TopMetal1's 0.42 um enclosure inside it
    kit.cuts(block.top, "TopVia1", kit.snap(pad0 - 0.3), kit.snap(top_y - 1.0), kit.snap(pad1 + 0.3),
             kit.snap(top_y + 1.0))
    block.stack(pad0, top_y - 1.0, pad1, top_y + 1.0, "Metal4", "Metal5")
    block.rect("Metal5", right, bottom_y - 1.0, pad1, bottom_y + 1.0)
    block.stack(pad0, bottom_y - 1.0, pad1, bottom_y + 1.0, "Metal4", "Metal5")
    for target, y in ((top_to, top_y), (bottom_to, bottom_y)):
        if isinstance(target, str):
            block.to_strap(target, y, "Metal4", x_from=pad0, half=0.35)
        else:
            block.rect("Metal4", pad0, y - 0.35, target, y + 0.35)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tia_amp.py OUT.gds")
    main(sys.argv[1])
