#!/usr/bin/env python3
"""Rectangle of metal under each port label of a drawn cell, in the schematic's port order."""
import argparse
import re
import sys

import klayout.db as db

# drawing layer of each metal; a port label is a text on its pin (2) or text (25) datatype
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
          126: "TopMetal1", 134: "TopMetal2"}
LABEL_DATATYPES = (2, 25)


class PortError(Exception):
    pass


def subckt_ports(path, cell):
    try:
        text = open(path).read()
    except OSError as error:
        raise PortError(f"cannot read {path} ({error.strerror})")
    # continuation lines start with +
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise PortError(f"{path}: .subckt {cell} has no ports")
            return ports
    raise PortError(f"{path}: no .subckt {cell}")


def port_labels(layout, top):
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS or info.datatype not in LABEL_DATATYPES:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.setdefault(shape.text_string, []).append((info.layer, shape.text.trans.disp))
    return labels


def largest_rectangle(metal, point):
    """The larger of the widest row and the tallest column of metal through point."""
    frame = metal.bbox()
    best = None
    for horizontal in (True, False):
        if horizontal:
            line = db.Box(frame.left, point.y, frame.right, point.y + 1)
        else:
            line = db.Box(point.x, frame.bottom, point.x + 1, frame.top)
        pieces = [piece.bbox() for piece in (metal & db.Region(line)).each()]
        pieces = [box for box in pieces if box.contains(point)]
        if not pieces:
            return None
        span = pieces[0]

        # grow across the line until a gap in the metal
        if horizontal:
            band = db.Box(span.left, frame.bottom, span.right, frame.top)
        else:
            band = db.Box(frame.left, span.bottom, frame.right, span.top)
        gaps = [gap.bbox() for gap in (db.Region(band) - metal).each()]
        if horizontal:
            low = max([gap.top for gap in gaps if gap.top <= point.y], default=frame.bottom)
            high = min([gap.bottom for gap in gaps if gap.bottom > point.y], default=frame.top)
            box = db.Box(span.left, low, span.right, high)
        else:
            low = max([gap.right for gap in gaps if gap.right <= point.x], default=frame.left)
            high = min([gap.left for gap in gaps if gap.left > point.x], default=frame.right)
            box = db.Box(low, span.bottom, high, span.top)
        if best is None or box.area() > best.area():
            best = box
    return best


def port_shapes(gds, schematic, cell):
    ports = subckt_ports(schematic, cell)
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as error:
        raise PortError(f"cannot read {gds} ({str(error).splitlines()[0]})")
    top = layout.cell(cell)
    if top is None:
        raise PortError(f"{gds} has no cell {cell}")
    labels = port_labels(layout, top)

    shapes = []
    for name in ports:
        found = labels.get(name, [])
        if len(found) != 1:
            raise PortError(f"port {name} has {len(found)} labels on metal in the top cell {cell}, not one")
        number, point = found[0]
        index = layout.find_layer(number, 0)
        metal = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        box = largest_rectangle(metal, point)
        if box is None:
            raise PortError(f"label {name} at {point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f} um "
                            f"is not on {METALS[number]}")
        shapes.append((name, METALS[number], box.to_dtype(layout.dbu)))
    return shapes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("cell")
    arguments = parser.parse_args()
    try:
        shapes = port_shapes(arguments.gds, arguments.schematic, arguments.cell)
    except PortError as error:
        print(f"port_shapes: {error}", file=sys.stderr)
        return 1
    for name, layer, box in shapes:
        print(f"{name} {layer} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
