"""Renders a placed block's GDS to a small PNG with KLayout in batch, each block named."""

import argparse
import struct
import sys
import zlib

import klayout
import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom first: GDS layer, datatype, name, colour, dither pattern (0 solid,
# 1 hollow, 2 and up KLayout's stipples).
LAYERS = {
    "sky130A": [
        (64, 20, "nwell", 0xF3E9B5, 0),
        (65, 20, "diff", 0x3FA34D, 0),
        (65, 44, "tap", 0x8FCB6B, 0),
        (66, 20, "poly", 0xD1453B, 0),
        (69, 20, "met2", 0x4169C8, 5),
        (70, 20, "met3", 0x8E5BC4, 9),
        (89, 44, "capm", 0xB07A3A, 0),
    ],
}
OUTLINE = 0x202020
TEXT = 0x000000
AXIS = 0x9A9A9A
BACKGROUND = "#ffffff"


def fail(message):
    print(f"render_gds: {message}", file=sys.stderr)
    sys.exit(1)


def blocks_of(layout, top):
    """(name, box in um) of every instance of TOP, named by its GDS instance name (property 61)
    where Magic wrote one, else by its cell."""
    out = []
    for inst in top.each_inst():
        name = inst.property(61) or inst.cell.name
        out.append((str(name), inst.dbbox()))
    return out


def text_region(layout, text, height_um, centre):
    """TEXT as polygons of KLayout's standard font, HEIGHT_UM tall, centred on CENTRE (um)."""
    generator = db.TextGenerator.default_generator()
    region = generator.text(text, layout.dbu, height_um)
    box = region.bbox()
    shift = db.Vector(round(centre.x / layout.dbu) - box.center().x,
                      round(centre.y / layout.dbu) - box.center().y)
    return region.moved(shift)


def label_place(name, box, largest, least):
    """Height (um) and centre of NAME's label: the tallest that fits BOX, at most LARGEST, or
    LEAST and above BOX, in the channel, where that would be smaller than LEAST."""
    height = min(largest, box.width() * 0.8 / (0.75 * len(name)), box.height() * 0.5)
    if height >= least:
        return height, box.center()
    return least, db.DPoint(box.center().x, box.top + 0.9 * least)


def add_png_text(path, entries):
    """Adds a tEXt chunk for each (keyword, text) of ENTRIES after the PNG's header chunk."""
    with open(path, "rb") as handle:
        data = handle.read()
    signature = b"\x89PNG\r\n\x1a\n"
    if not data.startswith(signature):
        fail(f"{path} is not a PNG")
    length = struct.unpack(">I", data[8:12])[0]
    header_end = 8 + 12 + length
    chunks = b""
    for keyword, text in entries:
        body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
        chunks += struct.pack(">I", len(body)) + b"tEXt" + body
        chunks += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    with open(path, "wb") as handle:
        handle.write(data[:header_end] + chunks + data[header_end:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--kit", default="sky130A", choices=sorted(LAYERS))
    parser.add_argument("--width", type=int, default=1400, help="pixels")
    parser.add_argument("--title", default="", help="a line written above the block")
    parser.add_argument("--source", default="", help="the run, for the PNG's metadata")
    args = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        fail(f"cannot read {args.gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{args.gds} has {len(tops)} top cells, not one")
    top = tops[0]
    blocks = blocks_of(layout, top)
    if not blocks:
        fail(f"the top cell {top.name} of {args.gds} places no block")
    drawn = [entry for entry in LAYERS[args.kit]
             if layout.find_layer(entry[0], entry[1]) is not None]
    if not drawn:
        fail(f"{args.gds} holds none of the layers of {args.kit}")

    # outlines and names
    extent = top.dbbox()
    outline = layout.layer(1000, 0)
    names = layout.layer(1001, 0)
    axis = layout.layer(1002, 0)
    largest = extent.height() / 24
    least = extent.height() / 45
    for name, box in blocks:
        frame = db.Region(db.Box(box.to_itype(layout.dbu)))
        top.shapes(outline).insert(frame - frame.sized(-round(0.4 / layout.dbu)))
        height, centre = label_place(name, box, largest, least)
        top.shapes(names).insert(text_region(layout, name, height, centre))
    # the block's vertical axis, dashed
    middle = round(extent.center().x / layout.dbu)
    dash = round(extent.height() / 40 / layout.dbu)
    half_width = round(0.25 / layout.dbu)
    y = round(extent.bottom / layout.dbu)
    while y < round(extent.top / layout.dbu):
        top.shapes(axis).insert(db.Box(middle - half_width, y, middle + half_width,
                                          min(y + dash, round(extent.top / layout.dbu))))
        y += 2 * dash
    if args.title:
        size = largest * 0.9
        top.shapes(names).insert(text_region(
            layout, args.title, size,
            db.DPoint(extent.center().x, extent.top + 1.2 * size)))

    # view
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.max_hier()
    # show_layout lists every layer of the layout; only the layers of the table are drawn.
    view.clear_layers()
    for gds_layer, datatype, name, colour, dither in [(1002, 0, "axis", AXIS, 0)] + drawn:
        props = lay.LayerProperties()
        props.source = f"{gds_layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    for source, colour in ((f"1000/0@{index + 1}", OUTLINE), (f"1001/0@{index + 1}", TEXT)):
        props = lay.LayerProperties()
        props.source = source
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)

    whole = top.dbbox().enlarged(2.0, 2.0)
    height = round(args.width * whole.height() / whole.width())
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, whole, False)
    add_png_text(args.png, [
        ("Software", f"tools/render_gds.py, KLayout {klayout.__version__}"),
        ("Comment", f"generated by tools/render_gds.py from {args.gds}"
         + (f"; {args.source}" if args.source else "")),
    ])
    print(f"render_gds: {args.png}, {args.width} x {height} px, {len(blocks)} blocks of {top.name},"
          f" GDS extent {extent.width():.3f} x {extent.height():.3f} um"
          f" ({extent.width() * extent.height():.1f} um2)")


if __name__ == "__main__":
    main()
