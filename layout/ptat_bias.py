# The PTAT beta-multiplier bias: M1, the K = 8 row, the mirror and the rppd string
from rows import (
    Drawing,
    Row,
    Unit,
    dummy,
    gate_contact,
    metal3,
    resistor,
    riser,
    row_width,
    single,
    strip,
    supplies,
    thick_oxide,
    NEAR,
    INNER,
    MIDDLE,
    OUTER,
)


def ptat_bias():
    draw = Drawing("ptat_bias")
    m1 = Unit("nmosHV", 2, 24, "nbias", "vss", "nbias")
    m2 = Unit("nmosHV", 2, 24, "nbias", "source", "pbias")
    m3 = Unit("pmosHV", 2, 2, "pbias", "vdd", "nbias")
    m4 = Unit("pmosHV", 2, 2, "pbias", "vdd", "pbias")

    edge_units = [
        dummy("nmosHV", 2, gate="vss"),
        m2, m2, m2,
        dummy("nmosHV", 2, gate="vss"),
    ]
    centre_units = [
        dummy("nmosHV", 2, gate="vss"),
        m2, m1, m2,
        dummy("nmosHV", 2, gate="vss"),
    ]
    centre = row_width(edge_units) / 2 + 3
    bus = {"source": INNER, "pbias": MIDDLE}
    rows = [
        Row(draw, edge_units, y=3, centre=centre, flip=False, bus=bus,
            gate={"nbias": NEAR}, rails=("vss", "vss")).draw(),
        Row(draw, centre_units, y=22, centre=centre, flip=True, bus=dict(bus, nbias=OUTER),
            gate={"nbias": NEAR}, rails=("vss", "vss")).draw(),
        Row(draw, edge_units, y=35, centre=centre, flip=False, bus=bus,
            gate={"nbias": NEAR}, rails=("vss", "vss")).draw(),
    ]
    bottom, middle, top = rows
    mirror = Row(draw, [
        dummy("pmosHV", 2, gate="vdd"),
        m3, m4,
        dummy("pmosHV", 2, gate="vdd"),
    ], y=57, centre=centre - 25, flip=True, bus={"nbias": MIDDLE, "pbias": OUTER},
        gate={"pbias": NEAR}, rails=("vdd", "vdd")).draw()

    thick_oxide(draw, rows, 0.27, 0.52)
    thick_oxide(draw, [mirror], 0.62, 0.62)

    # taps
    supplies(draw, bottom, mirror)

    # R in series from source to vss, a dummy segment at each end
    start = centre + 15
    resistor(draw, start, 53, [
        ("vss", "vss"), ("source", "r1"), ("r2", "r1"), ("r2", "r3"), ("vss", "r3"), ("vss", "vss"),
    ], rails=(49.5, 71.5))
    source = start + 2.5
    draw.square("via1", source, 52.72)
    draw.box("metal2", source - 0.3, 51.6, source + 0.3, 53.0)

    # wiring across the rows
    metal3(draw, source, [row.at(INNER) for row in rows] + [51.9])
    nbias = mirror.x0 + 3.5
    pbias = mirror.x1 - 3.5
    metal3(draw, nbias, [row.at(NEAR) for row in rows] + [middle.at(OUTER), mirror.at(MIDDLE)])
    metal3(draw, pbias, [row.at(MIDDLE) for row in rows] + [mirror.at(NEAR), mirror.at(OUTER)])

    # power-down: nbias to vss left of the mirror, pbias to vdd in the mirror's well widened to the right
    top = 72
    ground, drain, gate = single(draw, "nmosHV", 1, 0.45, 50, 57)
    strip(draw, ground, 49.5, 57.3)
    riser(draw, drain, 57.3, 56.2)
    draw.box("metal2", drain - 0.3, 55.95, nbias + 0.3, 56.45)
    draw.square("via2", nbias, 56.2)
    pd_h = gate_contact(draw, *gate, 58)
    riser(draw, pd_h, 58.62, 59.5, pad=True)
    metal3(draw, pd_h, [59.5])
    draw.box("metal3", pd_h - 0.3, 59.5, pd_h + 0.3, top)

    well = mirror.x1 + 2.5
    draw.box("nwell", well, 51.5, well + 6, 69.5)
    supply, drain, gate = single(draw, "pmosHV", 1, 0.4, well + 2.5, 60)
    strip(draw, supply, 58.6, 60.3)
    draw.box("metal1", well - 0.8, 58.6, supply + 0.08, 58.9)
    strip(draw, drain, 60.7, 62)
    riser(draw, drain, 62, mirror.at(OUTER))
    draw.box("metal2", mirror.x1 - 1, mirror.at(OUTER) - 0.4, drain + 0.3, mirror.at(OUTER) + 0.4)
    middle = gate_contact(draw, *gate, 61)
    pd_b = middle - 1.1
    draw.box("metal1", pd_b - 0.13, 61.36, middle + 0.13, 61.62)
    riser(draw, pd_b, 61.36, 63, pad=True)
    metal3(draw, pd_b, [63])
    draw.box("metal3", pd_b - 0.3, 63, pd_b + 0.3, top)

    # supplies and ports, in the schematic's order
    draw.label("metal2_label", "vdd", centre - 25, 68.5)
    draw.label("metal2_label", "vss", centre, 1)
    draw.label("metal3_label", "nbias", nbias, 30)
    draw.label("metal3_label", "pbias", pbias, 30)
    draw.label("metal3_label", "pd_h", pd_h, top - 0.5)
    draw.label("metal3_label", "pd_b", pd_b, top - 0.5)
    draw.label("metal3_label", "source", source, 30)
    return draw
