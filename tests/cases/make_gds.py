#!/usr/bin/env python3
"""Small GDS cases for the layout measurements: make_gds.py CASE OUT.gds."""
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0), "topmetal2": (134, 0)}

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
    "empty": [],
}


def beside(layer, width, gap, run, narrow):
    """A wide line with a narrow one above it, the two running side by side for run um."""
    return [(layer, 0, 0, run + 4, width), (layer, 2, width + gap, 2 + run, width + gap + narrow)]


def pair(layer, width, gap, run):
    """Two 20 um long lines of one width, shifted along so they run side by side for run um."""
    return [(layer, 0, 0, 20, width), (layer, 20 - run, width + gap, 40 - run, 2 * width + gap)]


# wide metal spacing
METAL1, METAL2, TOPMETAL2 = METALS["metal1"], METALS["metal2"], METALS["topmetal2"]
CASES |= {
    "metal1_gap_200": beside(METAL1, 1, 0.2, 2, 0.2),
    "metal1_gap_250": beside(METAL1, 1, 0.25, 2, 0.2),
    "metal1_gap_200_short_run": beside(METAL1, 1, 0.2, 0.8, 0.2),
    "metal1_gap_200_run_1": beside(METAL1, 1, 0.2, 1, 0.2),
    "metal1_width_300": beside(METAL1, 0.3, 0.2, 2, 0.2),
    "metal1_width_500": beside(METAL1, 0.5, 0.2, 2, 0.2),
    "metal1_slot": [(METAL1, 0, 0, 5, 1), (METAL1, 0, 1.2, 5, 2.2), (METAL1, 5, 0, 6, 2.2)],
    "metal1_narrow_ends": [(METAL1, 0, 0, 5, 1), (METAL1, 5, 0.4, 10, 0.6), (METAL1, 2, 1, 2.2, 5), (METAL1, -5, 0, 0, 0.2)],
    **{f"{name}_gap_230": beside(layer, 0.5, 0.23, 2, 0.2) for name, layer in METALS.items() if name != "topmetal2"},
    "metal2_gap_250": beside(METAL2, 0.5, 0.25, 2, 0.2),
    "metal2_gap_230_short_run": beside(METAL2, 0.5, 0.23, 0.8, 0.2),
    "topmetal2_run_60": beside(TOPMETAL2, 6, 4, 60, 2),
    "topmetal2_run_40": beside(TOPMETAL2, 6, 4, 40, 2),
    "topmetal2_gap_6": beside(TOPMETAL2, 6, 6, 60, 2),
    "topmetal2_width_5": beside(TOPMETAL2, 5, 4, 60, 2),
}
for name in ("metal1", "metal3"):
    CASES |= {
        f"{name}_width_12_run_12": pair(METALS[name], 12, 0.5, 12),
        f"{name}_width_12_run_8": pair(METALS[name], 12, 0.5, 8),
        f"{name}_width_8_run_12": pair(METALS[name], 8, 0.5, 12),
        f"{name}_width_12_gap_700": pair(METALS[name], 12, 0.7, 12),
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
