# PNG picture of a drawn block from its GDS
# Usage: picture.py LAYOUT.gds OUT.png [WIDTH]

import os
import struct
import sys
import zlib

import klayout.lay as lay

# drawing layers as (layer, datatype, fill, pattern), listed top first; cuts, pins and
# labels stay hidden to keep the metal readable
STYLES = [
    (126, 0, 0x8a6d00, 1), (36, 0, 0xc9a400, 5), (67, 0, 0x7a5cff, 9), (50, 0, 0x2aa198, 5),
    (30, 0, 0xd62728, 9), (10, 0, 0xb000b0, 5), (8, 0, 0x1f5fd0, 13), (5, 0, 0xe05000, 1),
    (24, 0, 0x808080, 1), (14, 0, 0xb08000, 1), (1, 0, 0x1a9a1a, 1), (31, 0, 0x6a8f6a, 1),
]
MARGIN = 0.03
SIZE_LIMIT = 200_000


def add_note(path, note):
    """Put a tEXt chunk after the PNG header, since KLayout writes none."""
    with open(path, "rb") as stream:
        data = stream.read()
    body = b"Comment\0" + note.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 4 + 4 + 13 + 4
    with open(path, "wb") as stream:
        stream.write(data[:header_end] + chunk + data[header_end:])


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: picture.py LAYOUT.gds OUT.png [WIDTH]", file=sys.stderr)
        return 2
    source, target = arguments[:2]
    width = int(arguments[2]) if len(arguments) == 3 else 1000
    if not os.path.isfile(source):
        print(f"picture.py: no layout {source}", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.max_hier()
    view.clear_layers()

    cell = view.active_cellview().cell
    box = cell.dbbox()
    if box.empty():
        print(f"picture.py: {source} is empty", file=sys.stderr)
        return 2

    for number, datatype, colour, pattern in STYLES:
        properties = lay.LayerProperties()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)

    box = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(target, width, height, 0, 2, 0, box, False)
    add_note(target, f"made by layout/picture.py from {source}")

    size = os.path.getsize(target)
    print(f"{target}: {width} x {height} pixels, {size} bytes")
    if size > SIZE_LIMIT:
        print(f"picture.py: {target} is over {SIZE_LIMIT} bytes, give a smaller width", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
