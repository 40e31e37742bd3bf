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


# Lowest Metal2 track of the tail row, under OUTER, for the fourth tail drain net
LOWEST = 0.9


def tail_unit(drain):
    return Unit("nmosHV", 2, 24, "nbias", "vss", drain)


def error_amp():
    draw = Drawing("error_amp")
    inp = Unit("nmosHV", 2, 22, "inp", "tail", "mirror")
    inn = Unit("nmosHV", 2, 22, "inn", "tail", "out")
    diode = Unit("pmosHV", 1, 16, "mirror", "vdd", "mirror")
    output = Unit("pmosHV", 1, 16, "mirror", "vdd", "out")

    # The always-on unit in the middle, the group of two either side of it
    tail_units = [
        dummy("nmosHV", 2, gate="vss"),
        tail_unit("tail1"), tail_unit("tail0"), tail_unit("tail"), tail_unit("tail0"), tail_unit("tail2"),
        dummy("nmosHV", 2, gate="vss"),
    ]
    centre = row_width(tail_units) / 2 + 3
    tail_row = Row(draw, tail_units, y=3, centre=centre, flip=False,
        bus={"tail": INNER, "tail0": MIDDLE, "tail1": OUTER, "tail2": LOWEST}, gate={"nbias": NEAR},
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

    # Tail switches in the free corners beside the lower pair row, on1 and on2 on the left and
    # on0 on the right, each between the ptap1 rails round that row
    switches_left = Row(draw, [
        Unit("nmosHV", 0.45, 2, "on1", "tail1", "tail"),
        Unit("nmosHV", 0.45, 2, "on2", "tail2", "tail"),
    ], y=19, centre=centre - 134, flip=False, bus={"tail": INNER, "tail1": MIDDLE, "tail2": OUTER},
        gate={"on1": NEAR, "on2": FAR}, rails=("vss", "vss")).draw()
    switch_right = Row(draw, [
        Unit("nmosHV", 0.45, 4, "on0", "tail0", "tail"),
    ], y=19, centre=centre + 134, flip=False, bus={"tail": INNER, "tail0": MIDDLE},
        gate={"on0": NEAR}, rails=("vss", "vss")).draw()

    thick_oxide(draw, [switches_left], 0.27, 0.52)
    thick_oxide(draw, [switch_right], 0.27, 0.52)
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

    # switches to their tail drains and to the tail, down to the tail row's tracks
    left = centre - 134
    metal3(draw, left - 1.5, [tail_row.at(OUTER), switches_left.at(MIDDLE)])
    metal3(draw, left, [tail_row.at(LOWEST), switches_left.at(OUTER)])
    metal3(draw, left + 1.5, [tail_row.at(INNER), switches_left.at(INNER)])
    right = centre + 134
    metal3(draw, right - 0.9, [tail_row.at(MIDDLE), switch_right.at(MIDDLE)])
    metal3(draw, right + 0.9, [tail_row.at(INNER), switch_right.at(INNER)])

    # supplies and ports, in the schematic's order
    draw.label("metal2_label", "vdd", centre, 68.5)
    draw.label("metal2_label", "vss", centre, 1)
    draw.label("metal3_label", "inp", centre - 100, 34)
    draw.label("metal3_label", "inn", centre + 100, 33)
    draw.label("metal3_label", "out", centre + 40, 33)
    draw.label("metal3_label", "mirror", centre - 40, 33)
    draw.label("metal3_label", "tail", centre, 25)
    draw.label("metal2_label", "nbias", centre - 20, tail_row.at(NEAR))
    draw.label("metal2_label", "on0", right, switch_right.at(NEAR))
    draw.label("metal2_label", "on1", left - 1.5, switches_left.at(NEAR))
    draw.label("metal2_label", "on2", left + 1.5, switches_left.at(FAR))
    draw.label("metal3_label", "tail0", right - 0.9, 17)
    draw.label("metal3_label", "tail1", left - 1.5, 17)
    draw.label("metal3_label", "tail2", left, 17)
    return draw
