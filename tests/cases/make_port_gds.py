#!/usr/bin/env python3
"""Small cells with labelled ports for the LEF flow: make_port_gds.py CASE OUT.gds; the cell is named block."""
import sys

import klayout.db as db

METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# a T of Metal2 for vdd, a Metal3 strap crossed by a bar for out, and vss on Metal1 in a subcell
SHAPES = [(METAL2, 0, 40, 50, 42), (METAL2, 10, 20, 11, 40), (METAL3, 30, 10, 31, 30), (METAL3, 25, 19, 40, 21),
          (METAL1, 5, 5, 6, 30)]
RAIL = [(METAL1, 0, 0, 50, 2)]
LABELS = [("vdd", METAL2, 25, 41), ("vss", METAL1, 25, 1), ("out", METAL3, 30.5, 12)]
CASES = {
    "block": LABELS,
    "missing_label": LABELS[:2],
    "twice_labelled": LABELS + [("vdd", METAL2, 40, 41)],
    "off_metal": LABELS[:2] + [("out", METAL3, 35, 12)],
}


def main():
    case, path = sys.argv[1:]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    rail = layout.create_cell("rail")
    for cell, shapes in ((top, SHAPES), (rail, RAIL)):
        for layer, *box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(rail.cell_index(), db.DTrans()))
    for text, layer, x, y in CASES[case]:
        top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))
    layout.write(path)


if __name__ == "__main__":
    main()
