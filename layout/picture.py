#!/usr/bin/env python3
"""Pictures of the layout [GDS_DIR, default build/gds]: the drawn blocks side by side in
doc/core_layout.png, and the top cell ldo with its wiring in doc/ldo_layout.png."""
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
ROWS = [["error_amp", "ptat_bias"], ["pass_stage", "bias_startup", "level_shift"]]
OUTPUT = ROOT / "doc" / "core_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1200

# NWell, Activ, GatPoly, pSD, Metal1, Metal2, MIM, and our own layer for the titles
SHOWN = {(31, 0), (1, 0), (5, 0), (14, 0), (8, 0), (10, 0), (36, 0)}
TITLE = (1000, 0)


def fail(reason):
    sys.exit(f"picture.py: {reason}")


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        fail(f"cannot read {path} ({str(error).splitlines()[0]})")
    if len(layout.top_cells()) != 1 or layout.top_cell().bbox().empty():
        fail(f"{path} must hold exactly one top cell with shapes")
    return layout


def sheet(gds_dir):
    layout = db.Layout()
    layout.dbu = 0.001
    page = layout.create_cell("core_layout")
    title_layer = layout.layer(*TITLE)
    sources = {name: read(gds_dir / f"{name}.gds") for row in ROWS for name in row}
    spread = max(sum(sources[name].top_cell().dbbox().width() for name in row) for row in ROWS)
    letter = 0.03 * spread
    gap = 0.08 * spread

    # rows of cells from the top down, bottoms aligned in a row, each cell with its title above
    y = 0.0
    for row in ROWS:
        x = 0.0
        tallest = max(sources[name].top_cell().dbbox().height() for name in row)
        y -= tallest + 2 * letter
        for name in row:
            box = sources[name].top_cell().dbbox()
            title = f"{name}  {box.width():.1f} x {box.height():.1f} um"
            text = db.TextGenerator.default_generator().text(title, layout.dbu, letter)
            target = layout.create_cell(name)
            target.copy_tree(sources[name].top_cell())
            origin = db.DVector(x - box.left, y - box.bottom)
            page.insert(db.DCellInstArray(target.cell_index(), db.DTrans(origin)))
            lift = db.DVector(x, y + box.height() + 0.5 * letter)
            page.shapes(title_layer).insert(text, db.DCplxTrans(lift))
            x += max(box.width(), text.bbox().width() * layout.dbu) + gap
        y -= gap / 2
    return layout, page


def blank_view(layout):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    return view


def pixels(view, page):
    view.max_hier()
    box = page.dbbox().enlarged(0.03 * page.dbbox().width(), 0.03 * page.dbbox().width())
    height = round(WIDTH * box.height() / box.width())
    return view.get_pixels_with_options(WIDTH, height, 1, 1, 0, box), height


def render(layout, page):
    view = blank_view(layout)
    view.load_layer_props(str(LAYER_PROPERTIES))

    # main layers only, so the picture stays readable and small
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(layers, properties)
        layers.next()
    title = lay.LayerPropertiesNode()
    title.source = f"{TITLE[0]}/{TITLE[1]}"
    title.fill_color = title.frame_color = 0x000000
    title.dither_pattern = 0
    view.insert_layer(view.end_layers(), title)

    return pixels(view, page)


# the top's picture: each metal in its own colour, so the wiring between the blocks can be followed
TOP_OUTPUT = ROOT / "doc" / "ldo_layout.png"
TOP_LAYERS = [((31, 0), "NWell", 0xd8d8d8), ((36, 0), "MIM", 0xb0a080), ((8, 0), "Metal1", 0x4a7fd6),
              ((10, 0), "Metal2", 0x2e9e3e), ((30, 0), "Metal3", 0xe0a020), ((50, 0), "Metal4", 0x9a3fc0),
              ((67, 0), "Metal5", 0x00a5a5), ((126, 0), "TopMetal1", 0xd03030)]


def top_sheet(gds_dir):
    """The top cell with each block's name over it, the port names at the pins and a legend below."""
    layout = read(gds_dir / "ldo.gds")
    top = layout.top_cell()
    title_layer = layout.layer(*TITLE)
    frame = top.dbbox()
    letter = 0.025 * frame.width()
    generator = db.TextGenerator.default_generator()

    def write(text, x, y, size=letter, rotation=0):
        region = generator.text(text, layout.dbu, size)
        top.shapes(title_layer).insert(region, db.DCplxTrans(1, rotation, False, db.DVector(x, y)))
        return region.bbox().width() * layout.dbu

    for instance in top.each_inst():
        box = instance.dbbox()
        write(instance.cell.name, box.left + 0.5 * letter, box.top - 1.5 * letter)
    # Pins on the bottom edge stand 12 um apart, so their names run downwards below the edge.
    lowest = frame.bottom
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            point = shape.dtext.position()
            if point.y < frame.bottom + letter:
                length = write(shape.text_string, point.x + 0.25 * letter, frame.bottom - 0.3 * letter,
                               0.5 * letter, 270)
                lowest = min(lowest, frame.bottom - 0.3 * letter - length)
            else:
                write(shape.text_string, min(point.x, frame.right - 4 * letter), point.y + 0.3 * letter,
                      0.8 * letter)

    # legend: a square of each layer and its name
    x, y = frame.left, lowest - 3 * letter
    for (number, datatype), name, _ in TOP_LAYERS:
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x, y, x + letter, y + letter))
        write(name, x + 1.4 * letter, y, 0.8 * letter)
        x += frame.width() / len(TOP_LAYERS)
    return layout, top


def render_top(layout, page):
    view = blank_view(layout)
    view.clear_layers()
    for (number, datatype), _, colour in TOP_LAYERS + [(TITLE, "title", 0x000000)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 0 if (number, datatype) == TITLE else 5
        view.insert_layer(view.end_layers(), node)
    return pixels(view, page)


def with_note(png):
    # a tEXt chunk right after IHDR, so image viewers show where the file comes from
    note = b"Software\0generated by layout/picture.py"
    chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
    return png[:33] + chunk + png[33:]


def main():
    gds_dir = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds"
    for output, (pixels, height) in ((OUTPUT, render(*sheet(gds_dir))), (TOP_OUTPUT, render_top(*top_sheet(gds_dir)))):
        output.write_bytes(with_note(pixels.to_png_data()))
        size = output.stat().st_size // 1024
        print(f"{output.relative_to(ROOT)} ({WIDTH} x {height} px, {size} kB) generated by layout/picture.py "
              f"from {gds_dir}")


if __name__ == "__main__":
    main()
