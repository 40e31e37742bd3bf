# The error amplifier: pair, mirror and tail rows in common centroid with dummies
from rows import (
    Drawing,
    Row,
    Unit,
    dummy,
    metal3,
    row_width,
    supplies,
    thick_oxide,
    NEAR,
    FAR,
    INNER,
    MIDDLE,
    OUTER,
)


def error_amp():
    draw = Drawing("error_amp")
    tail = Unit("nmosHV", 2, 24, "nbias", "vss", "tail")
    inp = Unit("nmosHV", 2, 22, "inp", "tail", "mirror")
    inn = Unit("nmosHV", 2, 22, "inn", "tail", "out")
    diode = Unit("pmosHV", 1, 16, "mirror", "vdd", "mirror")
    output = Unit("pmosHV", 1, 16, "mirror", "vdd", "out")

    tail_units = [
        dummy("nmosHV", 2, gate="vss"),
        tail, tail, tail, tail, tail,
        dummy("nmosHV", 2, gate="vss"),
    ]
    centre = row_width(tail_units) / 2 + 3
    tail_row = Row(draw, tail_units, y=3, centre=centre, flip=False, bus={"tail": INNER}, gate={"nbias": NEAR},
        rails=("vss", "vss")).draw()

    # The two pair rows face each other, so inp and inn swap tracks between them.
    lower = Row(draw, [
        dummy("nmosHV", 2, gate="vss"),
        inn, inp, inp, inn,
        dummy("nmosHV", 2, gate="vss"),
    ], y=19, centre=centre, flip=False, bus={"tail": INNER, "mirror": MIDDLE, "out": OUTER},
        gate={"inn": NEAR, "inp": FAR}, rails=("vss", "vss")).draw()
    upper = Row(draw, [
        dummy("nmosHV", 2, gate="vss"),
        inp, inn, inn, inp,
        dummy("nmosHV", 2, gate="vss"),
    ], y=38, centre=centre, flip=True, bus={"tail": INNER, "mirror": MIDDLE, "out": OUTER},
        gate={"inp": NEAR, "inn": FAR}, rails=("vss", "vss")).draw()

    mirror = Row(draw, [
        dummy("pmosHV", 1, gate="vdd"),
        diode, output, output, diode,
        dummy("pmosHV", 1, gate="vdd"),
    ], y=57, centre=centre, flip=True, bus={"mirror": MIDDLE, "out": OUTER},
        gate={"mirror": NEAR}, rails=("vdd", "vdd")).draw()

    thick_oxide(draw, [tail_row], 0.27, 0.52)
    thick_oxide(draw, [lower, upper], 0.27, 0.52)
    thick_oxide(draw, [mirror], 0.62, 0.62)

    # taps
    supplies(draw, tail_row, mirror)

    # wiring across the rows
    for x in (centre - 70, centre, centre + 70):
        metal3(draw, x, [tail_row.at(INNER), lower.at(INNER), upper.at(INNER)])
    metal3(draw, centre - 100, [lower.at(FAR), upper.at(NEAR)])
    metal3(draw, centre + 100, [lower.at(NEAR), upper.at(FAR)])
    metal3(draw, centre - 40, [lower.at(MIDDLE), upper.at(MIDDLE), mirror.at(NEAR), mirror.at(MIDDLE)])
    metal3(draw, centre + 40, [lower.at(OUTER), upper.at(OUTER), mirror.at(OUTER)])

    # supplies and ports, in the schematic's order
    draw.label("metal2_label", "vdd", centre, 68.5)
    draw.label("metal2_label", "vss", centre, 1)
    draw.label("metal3_label", "inp", centre - 100, 34)
    draw.label("metal3_label", "inn", centre + 100, 33)
    draw.label("metal3_label", "out", centre + 40, 33)
    draw.label("metal3_label", "mirror", centre - 40, 33)
    draw.label("metal3_label", "tail", centre, 25)
    draw.label("metal2_label", "nbias", centre - 20, tail_row.at(NEAR))
    return draw
