#!/usr/bin/env python3
"""Largest distance from N+ active outside an n-well to the nearest substrate tie (LU.b), per drawn cell."""
import math
import sys

import klayout.db as db

# Rule LU.b (7.2 Latch-up): N+Activ inside PWell within 20 um of a pSD-PWell tie. The kit's deck
# only flags N+ that does not touch the grown tie, so a long shape passes. We measure every point.
# Layers and derivations follow libs.tech/klayout/tech/drc (layers_def.drc and ihp-sg13g2.drc).
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# error of the polygon pen against a true circle, and the bisection step
PEN_ERROR_UM = 0.01
STEP_UM = 0.005


class Unmeasurable(Exception):
    pass


def read_top_cell(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unmeasurable(f"cannot read the GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unmeasurable(f"expected one top cell, found {len(tops)}")
    top = tops[0]
    if top.bbox().empty():
        raise Unmeasurable(f"top cell {top.name} is empty")
    top.flatten(True)
    return layout, top


def n_active_and_ties(layout, top):
    def drawn(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.shapes(index)).merged()

    # LU.b derivations: nact_fet and ptap
    digisub = drawn(DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = db.Region(top.bbox()) - drawn(PWELL_BLOCK) - drawn(NWELL) - digisub_gap
    activ = drawn(ACTIV)
    psd = drawn(PSD)
    n_active = (activ - (psd + drawn(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return n_active.merged(), ties.merged()


def pen(radius, sides):
    # Vertices sit on the circle and are truncated toward the centre, so the pen lies inside
    # the true circle and the distance found is never below the true one.
    return db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * k / sides)), int(radius * math.sin(2 * math.pi * k / sides)))
        for k in range(sides)
    ])


def largest_distance(n_active, ties, dbu):
    box = n_active.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height())) + round(PEN_ERROR_UM / dbu) + 2

    # an inscribed n-gon reaches radius * cos(pi / n) between vertices
    sides = 4 * math.ceil(math.pi / math.acos(1 - PEN_ERROR_UM / (high * dbu)) / 4)

    def covered(radius):
        return (n_active - ties.minkowski_sum(pen(radius, sides))).is_empty()

    # smallest radius whose tie zone covers every N+ point
    low = 0
    step = max(1, round(STEP_UM / dbu))
    for _ in range(64):
        if high - low <= step:
            break
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * dbu


def measure(path):
    layout, top = read_top_cell(path)
    n_active, ties = n_active_and_ties(layout, top)
    if n_active.is_empty():
        print(f"latchup.py: {path}: {top.name} has no N+ active outside an n-well, reading 0", file=sys.stderr)
        return top.name, 0.0
    if ties.is_empty():
        raise Unmeasurable(f"{top.name} has N+ active outside an n-well but no substrate tie")
    return top.name, largest_distance(n_active, ties, layout.dbu)


def extracted_cells(netlist):
    try:
        with open(netlist) as lines:
            return {line.split()[1] for line in lines if line.lower().startswith(".subckt ")}
    except OSError as error:
        raise Unmeasurable(f"cannot read the netlist {netlist} ({error.strerror})")


def each_cell(arguments, program, measure, report):
    """Measures each GDS named in ARGUMENTS; a cell that cannot be measured fails the run."""
    # --netlist: the run's extracted netlist; each measured cell must be one of its subcircuits
    usage = f"usage: {program} [--netlist CELLS.spice] CELL.gds ..."
    netlist = None
    if arguments[:1] == ["--netlist"]:
        if len(arguments) < 2:
            sys.exit(usage)
        netlist, arguments = arguments[1], arguments[2:]
    if not arguments:
        sys.exit(usage)
    failed = False
    for path in arguments:
        try:
            name, *figures = measure(path)
            if netlist is not None and name not in extracted_cells(netlist):
                raise Unmeasurable(f"{name} is not a subcircuit of {netlist}")
        except Unmeasurable as reason:
            print(f"{program}: {path}: {reason}", file=sys.stderr)
            failed = True
            continue
        report(path, name, *figures)
    return 1 if failed else 0


def report(path, name, distance):
    print(f"{name}_um = {distance:.2f}")


def main(arguments):
    return each_cell(arguments, "latchup.py", measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
