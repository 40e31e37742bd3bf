#!/usr/bin/env python3
"""Space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), counted per drawn cell."""
import sys

import klayout.db as db

from latchup import each_cell, read_top_cell

# Rules M1.e and M1.f (5.16 Metal1), Mn.e and Mn.f (5.17 Metaln) and TM2.bR (5.25 TopMetal2), in um:
# (rule, layer name, layer, line wider than, space, parallel run longer than).
# TopMetal2 over an inductor counts as wide here, where the kit's deck leaves it out.
RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 0.22, 1.0),
    ("M1.f", "Metal1", (8, 0), 10.0, 0.6, 10.0),
    *[(f"M{number}.{letter}", f"Metal{number}", layer, width, space, run)
      for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
      for letter, width, space, run in (("e", 0.39, 0.24, 1.0), ("f", 10.0, 0.6, 10.0))],
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]


def check(metal, width, space, run, dbu):
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    narrow = metal - wide

    # Wide against wide also sees a slot inside one polygon, which the kit's metal.sep(wide) misses,
    # and a narrow continuation only touches the wide part, so it is never flagged.
    distance = round(space / dbu)
    shortest = round(run / dbu) + 1
    projection = db.Region.Projection
    pairs = wide.space_check(distance, False, projection, None, shortest, None)
    pairs += wide.separation_check(narrow, distance, False, projection, None, shortest, None)
    return pairs, wide.edges().count()


def measure(path):
    layout, top = read_top_cell(path)
    places = []
    wide_edges = 0
    for rule, name, layer, width, space, run in RULES:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        metal = db.Region(top.shapes(index)).merged()
        pairs, edges = check(metal, width, space, run, layout.dbu)
        wide_edges += edges

        # places, in the cell's um
        for pair in pairs.each():
            box = pair.bbox().to_dtype(layout.dbu)
            places.append(f"{rule} ({name} wider than {width} um, {space} um over a run above {run} um) broken"
                          f" from ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})")
    return top.name, places, wide_edges


def report(path, name, places, wide_edges):
    for place in places:
        print(f"wide_metal.py: {path}: {place}", file=sys.stderr)
    print(f"{name}_violations = {len(places)}")
    print(f"{name}_wide_edges = {wide_edges}")


def main(arguments):
    return each_cell(arguments, "wide_metal.py", measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
