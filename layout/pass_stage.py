# The pass stage: the 4000 um PMOS and the Miller capacitor
import pya

from rows import (
    Drawing,
    Row,
    Unit,
    bar_vias,
    dummy,
    row_width,
    strap,
    tap_ring,
    thick_oxide,
    vias,
    NEAR,
    MIDDLE,
)


def pass_stage():
    draw = Drawing("pass_stage")
    unit = Unit("pmosHV", 0.45, 50, "gate", "vdd", "vout")
    units = [dummy("pmosHV", 0.45, gate="vdd"), unit, unit, dummy("pmosHV", 0.45, gate="vdd")]
    centre = row_width(units) / 2 + 6
    rows = [Row(draw, units, y=21 + 16 * level, centre=centre, flip=False, bus={"vout": MIDDLE},
                gate={"gate": NEAR}, rails=("vdd", "vdd")).draw() for level in range(4)]
    left, right = rows[0].x0, rows[0].x1
    ties = [row.y for row in rows] + [rows[-1].y + 16]

    # Wide Metal2 over each row: vout across the active, and the gate track widened down over
    # the bar, which gets a Via1 in every gap between fingers to keep the gate resistance low.
    for row in rows:
        thick_oxide(draw, [row], 0.62, 0.62)
        draw.box("metal2", left, row.y + 0.4, right, row.y + 9.6)
        draw.box("metal2", left, row.y + 10.2, right, row.y + 12)
        bar_vias(row, "gate")

    # n-well, ntap1 strips between the rows, vdd straps on them
    tap_ring(draw, "ntap1", left - 2.5, right + 2.5, [(y - 2, y - 1) for y in ties])
    draw.box("nwell", left - 3, ties[0] - 2.5, right + 3, ties[-1] - 0.5)
    for y in ties:
        strap(draw, left - 2.5, right + 2.5, y - 3.6, y, y - 1.5)

    # vdd bus below the rows, vout bus above, each on Metal3 to Metal5. The buses are 12 um and
    # the columns 3 um wide, so no wire carries over 1 mA per um at 10 mA, which the deck leaves unchecked.
    supply = (left - 2.5, 4, right + 2.5, 16)
    output = (left - 2.5, ties[-1] + 1, right + 2.5, ties[-1] + 13)
    for x0, y0, x1, y1 in (supply, output):
        for layer in ("metal3", "metal4", "metal5"):
            draw.box(layer, x0, y0, x1, y1)
        vias(draw, "via3", x0, y0, x1, y1, space=0.81)
        vias(draw, "via4", x0, y0, x1, y1, space=0.81)

    # Metal3 columns, vout and vdd in turn, with gate pads between them up to Metal4
    step = (right - left) / 12
    for index in range(12):
        x = round(left + step * (index + 0.5), 2)
        if index % 2:
            draw.box("metal3", x - 1.5, supply[1], x + 1.5, ties[-1])
            for y in ties:
                vias(draw, "via2", x - 1.5, y - 3.6, x + 1.5, y)
        else:
            draw.box("metal3", x - 1.5, rows[0].y + 0.4, x + 1.5, output[3])
            for row in rows:
                vias(draw, "via2", x - 1.5, row.y + 0.4, x + 1.5, row.y + 9.6)
    for index in range(1, 12):
        x = round(left + step * index, 2)
        for row in rows:
            draw.box("metal3", x - 0.7, row.y + 10.2, x + 0.7, row.y + 12)
            vias(draw, "via2", x - 0.7, row.y + 10.2, x + 0.7, row.y + 12)
            vias(draw, "via3", x - 0.7, row.y + 10.2, x + 0.7, row.y + 12)

    # gate: a Metal4 strap over each row, joined at the right edge and taken up to TopMetal1
    stack = right + 4
    for row in rows:
        draw.box("metal4", left, row.y + 2.6, stack + 4, row.y + 12.4)
    bottom, top = rows[0].y + 2.6, rows[-1].y + 12.4
    draw.box("metal4", stack, bottom, stack + 4, top)
    vias(draw, "via4", stack, bottom, stack + 4, top)
    draw.box("metal5", stack, bottom, stack + 4, top)
    vias(draw, "topvia1", stack, bottom, stack + 4, top, size=0.42, space=0.42, inset=0.5)

    # Cc, two rows of four cap_cmim units on one Metal5 plate joined to the vout bus
    first = stack + 6.6
    floor = output[3] - 78.2
    for column in range(4):
        for level in range(2):
            draw.place("cmim", {"w": "37.6u", "l": "37.6u"},
                       pya.DTrans(pya.DVector(first + 40 * column, floor + 40 * level)))
    plate = first + 158.2
    draw.box("metal5", first - 0.6, floor - 0.6, plate, output[3])
    draw.box("metal5", output[0], output[1], plate, output[3])

    # top plates joined on TopMetal1 to the gate stack
    draw.box("topmetal1", stack, bottom, stack + 4, floor + 61.8)
    for level in range(2):
        middle = floor + 18.8 + 40 * level
        draw.box("topmetal1", stack, middle - 3, first + 138.8, middle + 3)

    # substrate ring
    width, height = plate + 3, output[3] + 4
    tap_ring(draw, "ptap1", 0, width, [(0, 2), (height - 2, height)])

    # ports, in the schematic's order
    middle = (left + right) / 2
    draw.label("metal5_label", "vdd", middle, 10)
    draw.label("metal1_label", "vss", width / 2, 1)
    draw.label("metal4_label", "gate", stack + 2, (bottom + top) / 2)
    draw.label("metal5_label", "vout", middle, (output[1] + output[3]) / 2)
    return draw
