# LEF abstract of a drawn macro, from its GDS: outline, labelled pins, and the core as obstruction
# Usage: lef.py LAYOUT.gds OUT.lef PIN_LENGTH PORT:DIRECTION...

import os
import sys

import klayout.db as db

# GDS layer number to the technology LEF's name
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
BOUNDARY = (189, 4)
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT", "power": "INOUT", "ground": "INOUT"}
USES = {"power": "POWER", "ground": "GROUND"}


def fail(message):
    print(f"lef.py: {message}", file=sys.stderr)
    sys.exit(1)


def main(arguments):
    if len(arguments) < 4:
        print("usage: lef.py LAYOUT.gds OUT.lef PIN_LENGTH PORT:DIRECTION...", file=sys.stderr)
        return 2
    source, target, pin_length, *ports = arguments
    if not os.path.isfile(source):
        fail(f"no layout {source}")
    try:
        pin_length = float(pin_length)
    except ValueError:
        fail(f"pin length '{pin_length}' is not a number")
    kinds = {}
    for port in ports:
        name, _, kind = port.partition(":")
        if kind not in DIRECTIONS:
            fail(f"port {port} needs one of {', '.join(DIRECTIONS)} after its name")
        kinds[name] = kind

    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    dbu = layout.dbu
    outline = db.Region(top.shapes(layout.layer(*BOUNDARY))).bbox()
    if outline.empty():
        fail(f"{top.name} has no outline on {BOUNDARY[0]}/{BOUNDARY[1]}")
    if outline.left != 0 or outline.bottom != 0:
        fail(f"{top.name}'s outline does not start at the origin")
    width, height = outline.width() * dbu, outline.height() * dbu

    # pins: each label on a metal's label purpose names the pin shape under it
    pins = {}
    for number, metal in METALS.items():
        shapes = list(top.shapes(layout.layer(number, 2)).each())
        for label in top.shapes(layout.layer(number, 25)).each():
            where = db.Point(label.text.x, label.text.y)
            boxes = [shape.box for shape in shapes if shape.box.contains(where)]
            if len(boxes) != 1:
                fail(f"label {label.text.string} on {metal} lies on {len(boxes)} pin shapes")
            box = boxes[0]
            inner = outline.enlarged(-round(pin_length / dbu), -round(pin_length / dbu))
            if (box & inner).area() > 0:
                fail(f"pin {label.text.string} reaches inside the obstruction, {pin_length} um from the edge")
            pins.setdefault(label.text.string, []).append((metal, box))
    missing = sorted(set(kinds) - set(pins))
    extra = sorted(set(pins) - set(kinds))
    if missing or extra:
        fail(f"ports without a pin: {missing}, pins not among the ports: {extra}")

    # every metal of the macro lies in the core, under the obstruction, or in a pin
    core = outline.enlarged(-round(pin_length / dbu), -round(pin_length / dbu))
    used = []
    for number, metal in METALS.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        if region.is_empty():
            continue
        used.append(metal)
        pin_region = db.Region([box for name in pins for pin_metal, box in pins[name] if pin_metal == metal])
        loose = region - db.Region(core) - pin_region
        if not loose.is_empty():
            fail(f"{metal} at {loose.bbox().to_dtype(dbu)} lies outside the core and outside every pin")

    def rect(box):
        b = box.to_dtype(dbu)
        return f"RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;"

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {top.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN 0 0 ;",
        f"  FOREIGN {top.name} 0 0 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    for name in ports:
        name = name.partition(":")[0]
        kind = kinds[name]
        lines += [f"  PIN {name}", f"    DIRECTION {DIRECTIONS[kind]} ;"]
        if kind in USES:
            lines.append(f"    USE {USES[kind]} ;")
        else:
            lines.append("    USE SIGNAL ;")
        lines.append("    PORT")
        for metal, box in pins[name]:
            lines += [f"      LAYER {metal} ;", f"        {rect(box)}"]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for metal in used:
        lines += [f"    LAYER {metal} ;", f"      {rect(core)}"]
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]

    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    with open(target, "w") as stream:
        stream.write("\n".join(lines))
    print(f"{target}: {top.name} {width:.2f} x {height:.2f} um, {len(ports)} pins, obstruction on {', '.join(used)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
