# nantrode layout: the four drawn blocks about one routing channel, with the pins on the macro's edge
# Usage: nantrode.py OUT.gds GDS_FOLDER

import itertools
import os
import sys

import klayout.db as db

import kit

# A2 and A1 sit above the channel as drawn, the mirror below it turned by 180
# degrees so that its sum strap is its leftmost, and bias below it as drawn.
# Every block keeps its Metal3 straps in one column a net, clear of other
# Metal3 from the block's bottom to its top, so a strap can be carried straight
# out of its block on Metal3. The channel's tracks run on Metal2.
BLOCK_GAP = 6.0         # between blocks, wells and rings well apart
EDGE = 4.0              # block to the macro's edge
CLEAR = 3.0             # block to the nearest channel track
SIGNAL_WIDTH = 0.6
SIGNAL_SPACE = 1.4      # one quiet track of space between gate and its neighbours' edges
SUPPLY_WIDTH = 2.0      # about 12 uA flows in vdd and vss; 2 um of Metal2 carries mA
PIN_LENGTH = 2.0
RUN_SPACE = 0.3

# channel tracks from the top down. gate has bias lines on both sides, and
# vdd and vss keep to the channel's edges. sum is no track: it crosses the
# channel as one straight Metal3 line from A2 into the mirror, left of every
# track's start, so it runs beside neither out nor a supply.
TRACKS = ["vdd", "ib_a2", "vm", "gate", "vcas", "ib_a1", "vss"]

# block: (orientation, row, {strap label: channel net}, {strap label: pin on the top edge},
# {strap label: pin on the bottom edge})
BLOCKS = {
    "tia_amp": ("r0", "top", {"sum": "sum", "vss": "vss", "ib": "ib_a2", "vdd": "vdd"},
                {"out": "out", "vref_tia": "vref_tia", "high_gain": "high_gain"}, {}),
    "control_amp": ("r0", "top", {"gate": "gate", "vm": "vm", "ib": "ib_a1", "vss": "vss", "vdd": "vdd"},
                    {"re": "re", "setpoint": "setpoint"}, {}),
    "sense_mirror": ("r180", "bottom", {"sum": "sum", "gate": "gate", "vcas": "vcas"}, {}, {"ce": "ce"}),
    "bias": ("r0", "bottom", {"vss": "vss", "ib_a1": "ib_a1", "ib_a2": "ib_a2", "vm": "vm", "gate": "gate",
                              "vcas": "vcas", "vdd": "vdd"}, {}, {"ibias": "ibias"}),
}
RIGHT_PINS = ["vdd", "vss"]


def load(layout, folder, name):
    """Copy a block's GDS into its own cell, without its pins and labels, and return its straps.

    A strap is the Metal3 piece under a port's label, in the block's own coordinates.
    The mirror's vss is its Metal1 ring, given as the box of its pin.
    """
    path = os.path.join(folder, f"{name}.gds")
    if not os.path.isfile(path):
        sys.exit(f"nantrode: no layout {path}")
    source = db.Layout()
    source.read(path)
    top = source.cell(name)
    if top is None:
        sys.exit(f"nantrode: {path} has no cell {name}")

    straps = {}
    for number in (8, 30):
        # a Metal3 strap whole, a Metal1 ring only where its pin is drawn
        datatype = 0 if number == 30 else 2
        metal = db.Region(top.shapes(source.layer(number, datatype))).merged()
        for shape in top.shapes(source.layer(number, 25)).each():
            where = db.Point(shape.text.x, shape.text.y)
            pieces = [polygon.bbox() for polygon in metal.each() if polygon.inside(where)]
            if len(pieces) != 1:
                sys.exit(f"nantrode: label {shape.text.string} of {name} is on no single metal piece")
            straps[shape.text.string] = (number, pieces[0].to_dtype(source.dbu))
    for index in source.layer_indexes():
        if source.get_info(index).datatype in (2, 25):
            top.shapes(index).clear()

    cell = layout.create_cell(name)
    cell.copy_tree(top)
    return cell, top.dbbox(), straps


def turn(orientation, box):
    return box.transformed(db.DTrans(2, False, 0, 0)) if orientation == "r180" else box


class Macro:
    def __init__(self, layout):
        self.layout = layout
        self.top = layout.create_cell("nantrode")
        self.verticals = []

    def rect(self, name, x1, y1, x2, y2):
        kit.rect(self.top, name, kit.snap(x1), kit.snap(y1), kit.snap(x2), kit.snap(y2))

    def stack(self, x1, y1, x2, y2, bottom, top):
        kit.via_stack(self.top, kit.snap(x1), kit.snap(y1), kit.snap(x2), kit.snap(y2), bottom, top)

    def vertical(self, net, x1, x2, y1, y2):
        """A Metal3 run, kept for the spacing check."""
        y1, y2 = sorted((y1, y2))
        self.rect("Metal3", x1, y1, x2, y2)
        self.verticals.append((net, x1, x2, y1, y2))

    def check_verticals(self):
        for (net_a, ax0, ax1, ay0, ay1), (net_b, bx0, bx1, by0, by1) in itertools.combinations(self.verticals, 2):
            if net_a == net_b:
                continue
            if min(ax1, bx1) > max(ax0, bx0) - RUN_SPACE and min(ay1, by1) > max(ay0, by0) - RUN_SPACE:
                sys.exit(f"nantrode: the Metal3 runs of {net_a} and {net_b} meet near x = {ax0:.2f}")

    def pin(self, metal, x1, y1, x2, y2, net):
        kit.pin(self.top, metal, kit.snap(x1), kit.snap(y1), kit.snap(x2), kit.snap(y2), net)


def main(path, folder):
    layout = kit.new_layout()
    macro = Macro(layout)
    cells, boxes, straps = {}, {}, {}
    for name, (orientation, *_) in BLOCKS.items():
        cell, box, block_straps = load(layout, folder, name)
        cells[name] = cell
        boxes[name] = turn(orientation, box)
        straps[name] = {label: (metal, turn(orientation, strap)) for label, (metal, strap) in block_straps.items()}

    # rows: the bottom row's tops level at the channel's bottom edge
    bottom_height = max(boxes[name].height() for name in ("sense_mirror", "bias"))
    channel_bottom = EDGE + PIN_LENGTH + bottom_height
    widths = {net: SUPPLY_WIDTH if net in ("vdd", "vss") else SIGNAL_WIDTH for net in TRACKS}
    track_y = {}
    y = channel_bottom + CLEAR
    for net in reversed(TRACKS):
        track_y[net] = y + widths[net] / 2
        y += widths[net] + SIGNAL_SPACE
    channel_top = y - SIGNAL_SPACE + CLEAR

    # x: A2 at the left edge, the mirror's sum strap under A2's, A1 right of
    # A2 and bias right of the mirror
    origin = {}
    origin["tia_amp"] = (EDGE - boxes["tia_amp"].left, channel_top - boxes["tia_amp"].bottom)
    a2_sum = straps["tia_amp"]["sum"][1]
    mirror_sum = straps["sense_mirror"]["sum"][1]
    mirror_x = origin["tia_amp"][0] + a2_sum.left - mirror_sum.left
    origin["sense_mirror"] = (mirror_x, channel_bottom - boxes["sense_mirror"].top)
    origin["control_amp"] = (origin["tia_amp"][0] + boxes["tia_amp"].right + BLOCK_GAP - boxes["control_amp"].left,
                             channel_top - boxes["control_amp"].bottom)
    origin["bias"] = (mirror_x + boxes["sense_mirror"].right + BLOCK_GAP - boxes["bias"].left,
                      channel_bottom - boxes["bias"].top)
    placed = {}
    for name, (orientation, *_) in BLOCKS.items():
        dx, dy = origin[name]
        rotation = 2 if orientation == "r180" else 0
        trans = db.DTrans(rotation, False, dx, dy)
        macro.top.insert(db.DCellInstArray(cells[name].cell_index(), db.DCplxTrans(trans)))
        placed[name] = boxes[name].moved(dx, dy)
        straps[name] = {label: (metal, strap.moved(dx, dy)) for label, (metal, strap) in straps[name].items()}
        if placed[name].left < EDGE - 1e-6 or placed[name].bottom < EDGE + PIN_LENGTH - 1e-6:
            sys.exit(f"nantrode: {name} falls outside the macro")
    right = max(box.right for box in placed.values()) + EDGE
    top_edge = max(box.top for box in placed.values()) + EDGE + PIN_LENGTH

    # drops from the straps into the channel, each to its net's track
    spans = {}
    for name, (_, row, channel, _, _) in BLOCKS.items():
        for label, net in channel.items():
            metal, strap = straps[name][label]
            if metal != 30:
                continue
            if net == "sum":
                continue
            y_track = track_y[net]
            half = widths[net] / 2
            if row == "top":
                macro.vertical(net, strap.left, strap.right, y_track - half, strap.bottom)
            else:
                macro.vertical(net, strap.left, strap.right, strap.top, y_track + half)
            macro.stack(strap.left, y_track - half, strap.right, y_track + half, "Metal2", "Metal3")
            low, high = spans.get(net, (strap.left, strap.right))
            spans[net] = (min(low, strap.left), max(high, strap.right))

    # sum straight across, from A2's strap to the mirror's
    a2_sum = straps["tia_amp"]["sum"][1]
    mirror_sum = straps["sense_mirror"]["sum"][1]
    macro.vertical("sum", a2_sum.left, a2_sum.right, mirror_sum.top, a2_sum.bottom)
    leftmost = min(low for low, _ in spans.values())
    if leftmost < a2_sum.right + 2.0:
        sys.exit("nantrode: a channel track reaches the sum line")

    # the mirror's ring up to vss, from the corner where its label was
    _, ring = straps["sense_mirror"]["vss"]
    macro.stack(ring.left, ring.bottom, ring.right, ring.top, "Metal1", "Metal3")
    macro.vertical("vss", ring.left, ring.right, ring.top, track_y["vss"] + widths["vss"] / 2)
    macro.stack(ring.left, track_y["vss"] - widths["vss"] / 2, ring.right, track_y["vss"] + widths["vss"] / 2,
                "Metal2", "Metal3")
    low, high = spans["vss"]
    spans["vss"] = (min(low, ring.left), max(high, ring.right))

    # tracks, the supplies on to the right edge
    for net in TRACKS:
        low, high = spans[net]
        if net in RIGHT_PINS:
            high = right
        half = widths[net] / 2
        macro.rect("Metal2", low, track_y[net] - half, high, track_y[net] + half)
        if net in RIGHT_PINS:
            macro.pin("Metal2", right - PIN_LENGTH, track_y[net] - half, right, track_y[net] + half, net)

    # fb joined to sum inside A2, across the space between the two straps where both run
    fb = straps["tia_amp"]["fb"][1]
    low, high = max(a2_sum.bottom, fb.bottom), min(a2_sum.top, fb.top)
    if high - low < 0.2:
        sys.exit("nantrode: A2's sum and fb straps share no height for their bridge")
    macro.vertical("sum", min(a2_sum.left, fb.left), max(a2_sum.right, fb.right), low, high)

    # inputs and out straight up or down to the edge
    for name, (_, _, _, up, down) in BLOCKS.items():
        for label, port in up.items():
            strap = straps[name][label][1]
            macro.vertical(port, strap.left, strap.right, strap.top, top_edge)
            macro.pin("Metal3", strap.left, top_edge - PIN_LENGTH, strap.right, top_edge, port)
        for label, port in down.items():
            strap = straps[name][label][1]
            macro.vertical(port, strap.left, strap.right, 0.0, strap.bottom)
            macro.pin("Metal3", strap.left, 0.0, strap.right, PIN_LENGTH, port)
    macro.check_verticals()

    # the macro's outline
    outline = db.DBox(0.0, 0.0, kit.snap(right), kit.snap(top_edge))
    macro.top.shapes(layout.layer(189, 4)).insert(outline)

    kit.write(layout, path)
    print(f"nantrode: {outline.width():.2f} um x {outline.height():.2f} um, {outline.width() * outline.height():.0f} um2")
    for net in TRACKS:
        low, high = spans[net]
        print(f"  {net:6s} track at y = {track_y[net]:7.2f}, x {low:7.2f} to {high:7.2f}")
    print(f"  sum   line at x = {a2_sum.left:7.2f}, y {mirror_sum.top:7.2f} to {a2_sum.bottom:7.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: nantrode.py OUT.gds GDS_FOLDER")
    main(sys.argv[1], sys.argv[2])
