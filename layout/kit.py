# IHP SG13G2 PCells and small drawing functions for the block scripts

import math
import os
import sys

import klayout.db as db

_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [_PYTHON, os.path.join(_PYTHON, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "EXTBlock": (111, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut: (size, space, space in arrays wider than `crowded` both ways, crowded, margin to the box)
# The margin covers the enclosure of both layers, endcaps included.
CUTS = {
    "Cont": (0.16, 0.18, 0.20, 4, 0.07),
    "Via1": (0.19, 0.22, 0.29, 3, 0.05),
    "Via2": (0.19, 0.22, 0.29, 3, 0.05),
    "Via3": (0.19, 0.22, 0.29, 3, 0.05),
    "Via4": (0.19, 0.22, 0.29, 3, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0, 0.42),
}

_devices = {}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def um(value):
    """A length as the PCells take it, e.g. '8.66u'."""
    return f"{value:.4g}u"


def device(layout, name, **params):
    """One SG13_dev PCell, made once for each set of parameters."""
    key = (id(layout), name, tuple(sorted(params.items())))
    if key not in _devices:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise ValueError(f"SG13_dev has no PCell {name}")
        _devices[key] = cell
    return _devices[key]


def place(cell, child, x, y, mirror=False, angle=0):
    """Place child with its origin at (x, y) um; mirror flips it about the x axis before turning."""
    cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, angle, mirror, x, y)))


def layer(cell, name, purpose=None):
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype if purpose is None else purpose)


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def cuts(cell, name, x1, y1, x2, y2):
    """As many cuts as fit in the box, centred; returns how many."""
    size, space, crowded_space, crowded, margin = CUTS[name]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))

    def count(length, gap):
        return int(math.floor((length - 2 * margin + gap) / (size + gap) + 1e-6))

    nx, ny = count(x2 - x1, space), count(y2 - y1, space)
    if crowded and nx > crowded and ny > crowded:
        space = crowded_space
        nx, ny = count(x2 - x1, space), count(y2 - y1, space)
    if nx < 1 or ny < 1:
        raise ValueError(f"no {name} fits in ({x1:g}, {y1:g}; {x2:g}, {y2:g})")
    pitch = size + space
    grid = layer(cell, name)
    x0 = snap((x1 + x2 - (nx * pitch - space)) / 2)
    y0 = snap((y1 + y2 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            cell.shapes(grid).insert(db.DBox(x, y, x + size, y + size))
    return nx * ny


def via_stack(cell, x1, y1, x2, y2, bottom="Metal1", top="Metal2"):
    """Every metal from bottom to top over the box, with the vias between them."""
    first, last = METALS.index(bottom), METALS.index(top)
    for at in range(first, last + 1):
        rect(cell, METALS[at], x1, y1, x2, y2)
    for at in range(first, last):
        cuts(cell, VIAS[at], x1, y1, x2, y2)


def pin(cell, metal, x1, y1, x2, y2, name):
    """A port: pin shape and label on the metal, in this cell."""
    number, _ = LAYERS[metal]
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(cell.layout().layer(number, 2)).insert(box)
    cell.shapes(cell.layout().layer(number, 25)).insert(db.DText(name, box.center().x, box.center().y))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)
