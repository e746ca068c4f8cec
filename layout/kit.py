# IHP SG13G2 PCells, drawing functions and block bookkeeping shared by the block scripts

import atexit
import math
import os
import shutil
import sys
import tempfile

import klayout.db as db

# The kit's PCell library writes and deletes fixed file names in the temp
# folder while it loads, so two drawings at once race. Each process gets a
# folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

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


def write(layout, path):
    """Write the GDS without timestamps, so that an unchanged layout gives the same file."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)


# latch-up
LATCHUP_LIMIT = 20.0    # LU.b


def box_distance(x, y, box):
    x0, y0, x1, y1 = box
    return math.hypot(max(x0 - x, 0, x - x1), max(y0 - y, 0, y - y1))


def worst_tie_distance(n_plus, ties, step=0.25):
    """Largest distance from a point of an N+ box to its nearest substrate tie, and the first point at it."""
    worst, where = 0.0, None
    for x0, y0, x1, y1 in n_plus:
        nx = max(1, int(math.ceil((x1 - x0) / step)))
        ny = max(1, int(math.ceil((y1 - y0) / step)))
        for i in range(nx + 1):
            for j in range(ny + 1):
                px, py = x0 + (x1 - x0) * i / nx, y0 + (y1 - y0) * j / ny
                near = min(box_distance(px, py, tie) for tie in ties)
                if near > worst:
                    worst, where = near, (px, py)
    return worst, where


def check_latchup(name, worst):
    if worst > LATCHUP_LIMIT:
        sys.exit(f"{name}: N+ too far from a substrate tie")


# rows of MOS units: Metal2 tracks below, gate bars and gate tracks above
TRACK = 0.38
TRACK_PITCH = 0.8
UNIT_GAP = 0.6
GROUP_GAP = 2.0
BAR = 0.5
BAR_GAP = 0.4
ROW_GAP = 0.6


def nmos(w, l, ng=1):
    return ("nmos", {"w": um(w), "l": um(l), "ng": ng})


def pmos(w, l, ng=1):
    return ("pmos", {"w": um(w), "l": um(l), "ng": ng})


def unit(device, gate, nets, names=None):
    """A placed PCell: gate net (None for a dummy), a net for each strip (None for an inner
    node of a series stack) and the schematic device of each finger, for the centroids."""
    pcell, params = device
    return {"pcell": pcell, "params": params, "gate": gate, "nets": nets, "names": names}


def dummy(device):
    return unit(device, None, None)


def mos_geometry(cell):
    """Active box, poly fingers and Metal1 strip centres of a MOS PCell, in um."""
    dbu = cell.layout().dbu
    active = cell.bbox_per_layer(layer(cell, "Activ"))
    fingers = sorted({(s.box.left * dbu, s.box.right * dbu, s.box.top * dbu)
                      for s in cell.shapes(layer(cell, "GatPoly")).each()})
    metal = list(cell.shapes(layer(cell, "Metal1")).each())
    strips = sorted({round(s.box.center().x * dbu, 3) for s in metal})
    return {
        "x0": active.left * dbu, "x1": active.right * dbu,
        "y0": active.bottom * dbu, "y1": active.top * dbu,
        "fingers": fingers, "strips": strips,
        "strip_bottom": min(s.box.bottom for s in metal) * dbu,
    }


class Block:
    """The top cell with the bookkeeping for straps, latch-up and centroids."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.name = top.name
        self.strap_x = {}
        self.reach = {}
        self.n_plus = []
        self.ties = []
        self.gate_tracks = {}
        self.fingers = []

    def device(self, name, **params):
        try:
            return device(self.layout, name, **params)
        except ValueError as error:
            sys.exit(f"{self.name}: {error}")

    def rect(self, name, x1, y1, x2, y2):
        rect(self.top, name, snap(x1), snap(y1), snap(x2), snap(y2))

    def stack(self, x1, y1, x2, y2, bottom, top):
        via_stack(self.top, snap(x1), snap(y1), snap(x2), snap(y2), bottom, top)

    def contacts(self, x1, y1, x2, y2):
        cuts(self.top, "Cont", snap(x1), snap(y1), snap(x2), snap(y2))

    def channel(self, order, width, space, wide=None):
        """Metal3 straps from x = 0 in order; returns the x after the last strap and its space."""
        x = 0.0
        for net in order:
            strap = (wide or {}).get(net, width)
            self.strap_x[net] = (x, x + strap)
            x += strap + space
        return x

    def to_strap(self, net, y, layer, x_from, half=TRACK / 2):
        """A horizontal run at y on layer, from x_from to the net's strap, dropped onto it."""
        x0, x1 = self.strap_x[net]
        self.rect(layer, min(x_from, x0), y - half, max(x_from, x1), y + half)
        if layer == "Metal4":
            self.stack(x0, y - half, x1, y + half, "Metal3", "Metal4")
        else:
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

    def ring_side(self, x1, y1, x2, y2):
        """A substrate tie column between two tie rows, its contacts clear of the rows' own."""
        self.rect("Activ", x1, y1, x2, y2)
        self.rect("pSD", x1 - 0.03, y1, x2 + 0.03, y2)
        self.rect("Metal1", x1, y1, x2, y2)
        self.contacts(x1, y1 + 0.1, x2, y2 - 0.1)
        self.ties.append((x1, y1, x2, y2))

    def finish(self, path, ports):
        """Straps over the runs that reach them, pins on the ports' lower ends, the GDS and the report."""
        for net, (x0, x1) in self.strap_x.items():
            low, high = self.reach.get(net, (None, None))
            if low is None:
                continue
            self.rect("Metal3", x0, low, x1, high)
        for net in ports:
            x0, x1 = self.strap_x[net]
            low, high = self.reach[net]
            pin(self.top, "Metal3", x0, low, x1, min(high, low + 2.0), net)
        write(self.layout, path)
        self.report()

    def report(self):
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
        worst, _ = worst_tie_distance(self.n_plus, self.ties)
        print(f"  worst N+ to substrate tie distance: {worst:.2f} um (LU.b limit {LATCHUP_LIMIT:.0f} um)")
        check_latchup(self.name, worst)


def row(block, x, y0, groups, dummy_net, lower=None, upper=None, local=(), runs="Metal2"):
    """One row of MOS units: S/D tracks below, gate bars and gate tracks above.

    Units in a group sit UNIT_GAP apart and share one implant box. A dummy's gate
    and strips all go to dummy_net. The tracks below (lower) and above (upper) follow
    the units from the left unless given. Nets in local join only their own strips
    and have no strap. The other tracks reach their straps on Metal2, or with runs
    "Metal4" rise at their right end to a Metal4 run, for a row left of the channel.
    Returns the row's top y and right edge.
    """
    if lower is None:
        lower = []
        for group in groups:
            for part in group:
                if part["gate"] is not None:
                    lower += [net for net in part["nets"] if net is not None and net not in lower]
        if any(part["gate"] is None for group in groups for part in group) and dummy_net not in lower:
            lower.insert(0, dummy_net)
    if upper is None:
        upper = []
        for group in groups:
            for part in group:
                if part["gate"] is not None and part["gate"] not in upper:
                    upper.append(part["gate"])
    track_y = {net: y0 + (k + 0.5) * TRACK_PITCH for k, net in enumerate(lower)}
    active_y = y0 + len(lower) * TRACK_PITCH + ROW_GAP
    placed = []
    for group in groups:
        group_start = x
        for part in group:
            cell = block.device(part["pcell"], **part["params"])
            shape = mos_geometry(cell)
            ox = snap(x - shape["x0"])
            oy = snap(active_y - shape["y0"])
            place(block.top, cell, ox, oy)
            placed.append((part, shape, ox, oy))
            if part["pcell"] == "nmos":
                block.n_plus.append((ox + shape["x0"], oy + shape["y0"], ox + shape["x1"], oy + shape["y1"]))
            x = ox + shape["x1"] + UNIT_GAP
        if group[0]["pcell"] == "pmos":
            tallest = max(mos_geometry(block.device(p["pcell"], **p["params"]))["y1"] for p in group)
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
        elif runs == "Metal4":
            block.rect("Metal2", low - 0.145, yt - TRACK / 2, high + 0.3, yt + TRACK / 2)
            block.stack(high - 0.3, yt - TRACK / 2, high + 0.3, yt + TRACK / 2, "Metal2", "Metal4")
            block.to_strap(net, yt, "Metal4", x_from=high - 0.3)
        else:
            block.to_strap(net, yt, "Metal2", x_from=high + 0.145)
    right = max(ox + shape["x1"] for _, shape, ox, _ in placed)
    return (max(upper_y.values()) + TRACK_PITCH / 2) if upper else bar1, right
