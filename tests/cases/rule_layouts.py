# Small layouts with known answers for layout/rule_check.py, written as GDS into a folder
# Usage: rule_layouts.py FOLDER

import os
import sys

import klayout.db as db

ACTIV, CONT, NSD_BLOCK, METAL1, METAL2, PSD, METAL3, NWELL, TOPMETAL2 = \
    (1, 0), (6, 0), (7, 21), (8, 0), (10, 0), (14, 0), (30, 0), (31, 0), (134, 0)


def tie(x0, y0, x1, y1):
    """A ptap as the kit draws it: Activ under pSD, with a contact and Metal1."""
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03),
            (CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08), (METAL1, x0, y0, x1, y1)]


def n_plus(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1)]


def lines(layer, width, run, gaps, x=0.0, y=0.0):
    """Parallel vertical lines of one width and run, left to right, with the gaps given."""
    shapes = []
    for gap in [None] + list(gaps):
        if gap is not None:
            x += width + gap
        shapes.append((layer, x, y, x + width, y + run))
    return shapes


# a tie at the origin and N+ to its right whose far corners are 13 um off it
BASE = tie(0, 0, 2, 2) + n_plus(5, 0, 15, 2)

CASES = {
    # nothing broken: worst LU.b 13 um, wide Metal1 and Metal2 lines 0.3 um apart
    "clean": BASE + lines(METAL1, 0.5, 5, [0.3], y=10) + lines(METAL2, 0.5, 5, [0.3], y=10),

    # LU.b, far corner (27, 2) is 25 um from the tie corner (2, 2)
    "lu_far": tie(0, 0, 2, 2) + n_plus(5, 0, 27, 2),

    # two N+ areas past the limit, 25 um right and 22 um left, then the other way round
    "lu_two_right_far": tie(0, 0, 2, 2) + n_plus(5, 0, 27, 2) + n_plus(-22, 0, -3, 2),
    "lu_two_left_far": tie(0, 0, 2, 2) + n_plus(5, 0, 24, 2) + n_plus(-25, 0, -3, 2),

    # a tie ring 40 um square and 2 um wide round a 1 um N+ square whose centre is 18 um off it
    "lu_ring": tie(0, 0, 40, 2) + tie(0, 38, 40, 40) + tie(0, 2, 2, 38) + tie(38, 2, 40, 38)
    + n_plus(19.5, 19.5, 20.5, 20.5),

    # p+ Activ without a contact is no tie, so the N+ has none within reach
    "lu_no_contact": [(ACTIV, 0, 0, 2, 2), (PSD, -0.03, -0.03, 2.03, 2.03), (METAL1, 0, 0, 2, 2)]
    + n_plus(5, 0, 15, 2),

    # N+ in an NWell is no N+ outside a well, and p+ in an NWell is no tie
    "lu_in_well": BASE + n_plus(40, 0, 50, 2) + [(NWELL, 39, -1, 51, 3)]
    + [(ACTIV, 60, 0, 62, 2), (PSD, 59.97, -0.03, 62.03, 2.03), (CONT, 60.9, 0.9, 61.1, 1.1), (NWELL, 59, -1, 63, 3)],

    # Metal2 lines 0.5 um wide over a 5 um run, 0.20 um apart
    "m2_close": BASE + lines(METAL2, 0.5, 5, [0.2], y=10),

    # gaps of 0.20 and 0.23 um, each order
    "m2_two_narrow_first": BASE + lines(METAL2, 0.5, 5, [0.2, 1.0, 0.23], y=10),
    "m2_two_narrow_last": BASE + lines(METAL2, 0.5, 5, [0.23, 1.0, 0.2], y=10),

    # Metal2 lines along x, 0.20 um apart, so the gap is measured along y
    "m2_across": BASE + [(METAL2, 0, 10, 5, 10.5), (METAL2, 0, 10.7, 5, 11.2)],

    # width and run on their bounds are not past them
    "m2_width_on_bound": BASE + lines(METAL2, 0.39, 5, [0.22], y=10),
    "m2_width_past_bound": BASE + lines(METAL2, 0.4, 5, [0.22], y=10),
    "m2_run_on_bound": BASE + lines(METAL2, 0.5, 1.0, [0.2], y=10),
    "m2_run_past_bound": BASE + lines(METAL2, 0.5, 1.01, [0.2], y=10),

    # a narrow line beside a wide one still counts, and a gap on the limit passes
    "m3_narrow_beside_wide": BASE + [(METAL3, 0, 10, 0.5, 15), (METAL3, 0.73, 10, 0.93, 15)],
    "m1_on_limit": BASE + lines(METAL1, 0.5, 5, [0.22], y=10),

    # Metal1 11 um wide and 30 um long, with an 11 um line 0.5 um off it over 12 um,
    # then over exactly 10 um
    "m1_wide_close": BASE + [(METAL1, 0, 10, 11, 40), (METAL1, 11.5, 20, 22.5, 32)],
    "m1_wide_short": BASE + [(METAL1, 0, 10, 11, 40), (METAL1, 11.5, 20, 22.5, 30)],

    # N+ whose far corner lies off the tie corner at (9, 12) um, 15 um along no axis
    "lu_diagonal": tie(0, 0, 2, 2) + n_plus(5, 5, 11, 14),

    # TopMetal2: 6 um lines over 60 um, 4 um apart
    "tm2_close": BASE + lines(TOPMETAL2, 6, 60, [4], y=10),

    # a Metal2 line at 45 degrees cannot be measured
    "m2_diagonal": BASE + lines(METAL2, 0.5, 5, [0.3], y=10),

    # metal only, with no Activ
    "no_activ": lines(METAL1, 0.5, 5, [0.3], y=10),
}


def write(path, shapes, extra_top=False, diagonal=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for (number, datatype), x0, y0, x1, y1 in shapes:
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x0, y0, x1, y1))
    if diagonal:
        points = [db.DPoint(20, 20), db.DPoint(25, 25), db.DPoint(25, 25.7), db.DPoint(20, 20.7)]
        top.shapes(layout.layer(*METAL2)).insert(db.DPolygon(points))
    if extra_top:
        other = layout.create_cell("other")
        other.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(path)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, shapes in CASES.items():
        write(os.path.join(folder, f"{name}.gds"), shapes, diagonal=name == "m2_diagonal")
    write(os.path.join(folder, "two_tops.gds"), CASES["clean"], extra_top=True)
    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(b"this is no GDS stream\n" * 8)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_layouts.py FOLDER")
    main(sys.argv[1])
