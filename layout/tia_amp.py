# tia_amp layout: A2 with interdigitated input pair and folding sinks, Rf, Cf and Miller capacitor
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
JOIN_OFFSETS = {"out": 0.0, "fold_sum": -1.0, "fold_ref": 1.0}

STRAP_ORDER = ["sum", "vref_tia", "fb", "vss", "stage", "out", "mirror", "fold_sum", "fold_ref",
               "tail", "nbias", "ncascode", "ib", "vdd"]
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
                                          [None, "out", "fold_sum", "fold_ref", "nbias", "fold_ref",
                                           "fold_sum", "out", None])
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
    drive = unit(pmos(60, 1, 6), "stage", ["vdd", "out"] * 3 + ["vdd"])
    y, top_right = row(block, pair_x, y, [[top_dummy, top_a, top_b, top_b, top_a, top_dummy], [drive]], "vdd",
                       lower=["vdd", "mirror", "stage", "out"], upper=["mirror", "stage"])
    vdd_ties.append(y + TIE_GAP)
    vdd_right = max(bias_right, top_right) + TIE_GAP
    vdd_y1 = vdd_ties[1] + TIE + WELL_MARGIN
    block.rect("NWell", device_x, vdd_y0, vdd_right + WELL_MARGIN, vdd_y1)
    for yt in vdd_ties:
        block.tie(device_x + WELL_MARGIN, yt, vdd_right, yt + TIE, "n")
        block.to_strap("vdd", yt + TIE / 2, "Metal1", x_from=device_x + WELL_MARGIN, half=0.2)

    passives(block, sum_y)
    block.finish(path, ["sum", "vref_tia", "out", "fb", "ib", "vdd", "vss"])


def passives(block, sum_y):
    """Rf with dummy strips, the two halves of the zero resistor, Cf and the Miller capacitor."""
    rf_l = 67.54
    x_right = block.strap_x[STRAP_ORDER[0]][0] - 3.0
    rf = block.device("rhigh", w="1u", l=kit.um(rf_l), b=0)
    zero = block.device("rppd", w="0.5u", l="70u", b=0)

    # resistor column, Rf in the middle of its dummies, sum end level with the input pair's gate track
    res_y0 = kit.snap(sum_y - rf_l - 0.9)
    rf_x = x_right - 3.0
    for k, xr in enumerate((rf_x - 2.5, rf_x, rf_x + 2.5)):
        kit.place(block.top, rf, xr, res_y0)
        if k != 1:
            # dummy strip: both heads to the vss tie rows
            block.rect("Metal1", xr + 0.02, res_y0 - 2.2, xr + 0.98, res_y0 - 0.15)
            block.rect("Metal1", xr + 0.02, res_y0 + rf_l + 0.15, xr + 0.98, res_y0 + rf_l + 2.2)
    tie_x0, tie_x1 = rf_x - 3.5, rf_x + 4.0
    block.tie(tie_x0, res_y0 - 3.0, tie_x1, res_y0 - 2.2, "p")
    block.tie(tie_x0, res_y0 + rf_l + 2.2, tie_x1, res_y0 + rf_l + 3.0, "p")
    block.to_strap("vss", res_y0 - 2.6, "Metal1", x_from=tie_x0, half=0.2)
    block.to_strap("vss", res_y0 + rf_l + 2.6, "Metal1", x_from=tie_x0, half=0.2)

    # Rf heads: sum at the top, fb at the bottom
    top_head = res_y0 + rf_l + 0.9
    bottom_head = res_y0 - 0.9
    block.rect("Metal1", rf_x + 0.02, res_y0 + rf_l + 0.15, rf_x + 0.98, top_head + 0.35)
    block.stack(rf_x + 0.02, top_head - 0.35, rf_x + 0.98, top_head + 0.35, "Metal1", "Metal4")
    block.to_strap("sum", top_head, "Metal4", x_from=rf_x + 0.5, half=0.35)
    block.rect("Metal1", rf_x + 0.02, bottom_head - 0.35, rf_x + 0.98, res_y0 - 0.15)
    block.stack(rf_x + 0.02, bottom_head - 0.35, rf_x + 0.98, bottom_head + 0.35, "Metal1", "Metal4")
    block.to_strap("fb", bottom_head, "Metal4", x_from=rf_x + 0.5, half=0.35)

    # zero resistor in two series halves, joined at the top
    zero_y0 = res_y0 + rf_l - 70.0
    za, zb = rf_x - 8.0, rf_x - 5.5
    for xz in (za, zb):
        kit.place(block.top, zero, xz, zero_y0)
    block.rect("Metal1", za + 0.02, zero_y0 + 70.13, zb + 0.48, zero_y0 + 70.43)
    zero_head = zero_y0 - 0.9
    for xz in (za, zb):
        block.rect("Metal1", xz - 0.1, zero_head - 0.35, xz + 0.6, zero_y0 - 0.13)
        block.stack(xz - 0.1, zero_head - 0.35, xz + 0.6, zero_head + 0.35, "Metal1", "Metal4")
    block.to_strap("stage", zero_head, "Metal4", x_from=zb + 0.25, half=0.35)

    # capacitors, top plate on TopMetal1 brought out to the right
    cf_side, cc_side = 25.6, 48.3
    cap_x1 = za - 6.0
    cf = block.device("cmim", w=kit.um(cf_side), l=kit.um(cf_side))
    cc = block.device("cmim", w=kit.um(cc_side), l=kit.um(cc_side))
    cf_y0 = top_head + 2.0 - cf_side
    cc_y0 = cf_y0 - 4.0 - cc_side
    cf_x0 = cap_x1 - cf_side - 5.0
    cc_x0 = cap_x1 - cc_side - 5.0
    kit.place(block.top, cf, cf_x0, cf_y0)
    kit.place(block.top, cc, cc_x0, cc_y0)
    cap_plates(block, cf_x0 + cf_side, top_y=top_head, bottom_y=cf_y0 + 3.0, top_to="sum", bottom_to="fb")
    cap_plates(block, cc_x0 + cc_side, top_y=zero_head, bottom_y=cc_y0 + 10.0, top_to=za + 0.25, bottom_to="out")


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
