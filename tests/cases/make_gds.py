#!/usr/bin/env python3
"""Small GDS cases for the LU.b measurement: make_gds.py CASE OUT.gds."""
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

# shapes in um as (layer, x1, y1, x2, y2); every tie is a 2 um square at the origin
TIE = [(ACTIV, 0, 0, 2, 2), (PSD, -0.2, -0.2, 2.2, 2.2)]
CASES = {
    "far_25": TIE + [(ACTIV, 7, 0, 27, 2)],
    "far_15": TIE + [(ACTIV, 7, 0, 17, 2)],
    "touching_57": TIE + [(ACTIV, 20, 0, 59, 2)],
    "corner_25": TIE + [(ACTIV, 12, 17, 17, 22)],
    "in_nwell": TIE + [(ACTIV, 4, 0, 7, 2), (ACTIV, 40, 0, 50, 2), (NWELL, 38, -2, 52, 4)],
    "ties_only": TIE,
    "no_tie": [(ACTIV, 7, 0, 27, 2)],
}


def main(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case.removesuffix("_twice"))
    for layer, x1, y1, x2, y2 in CASES[case.removesuffix("_twice")]:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    # a second, unrelated top cell
    if case.endswith("_twice"):
        layout.create_cell("spare").shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))

    layout.write(path)


if __name__ == "__main__":
    main(*sys.argv[1:])
