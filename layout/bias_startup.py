# The bias start-up with its charge chain, ramp capacitor and pass-gate hold
import pya

from rows import (
    Drawing,
    Row,
    Unit,
    gate_contact,
    metal3,
    riser,
    row_width,
    single,
    strap,
    strip,
    tap_ring,
    NEAR,
    FAR,
    INNER,
    MIDDLE,
    OUTER,
)


def bias_startup():
    draw = Drawing("bias_startup")
    sense_track, hold_track, gate_track, vss_pad = 31.5, 34.5, 28, 32.7

    # NMOS: discharge and injection in one row, the inverter's NMOS beside it
    discharge = Unit("nmosHV", 2, 12, "nbias", "vss", "sense")
    injection = Unit("nmosHV", 0.5, 1, "sense", "nbias", "vdd")
    units = [discharge, injection]
    row = Row(draw, units, y=3, centre=3 + row_width(units) / 2, flip=False,
              bus={"sense": INNER, "nbias": MIDDLE, "vdd": OUTER}, gate={"nbias": NEAR, "sense": FAR},
              rails=("vss", "vss")).draw()

    source, hold, gate = single(draw, "nmosHV", 1, 1, 35.5, 3)
    strip(draw, source, 1.5, 3)
    riser(draw, hold, 3, 6, pad=True)
    middle = gate_contact(draw, *gate, 4)
    riser(draw, middle, 4.36, row.at(FAR))
    draw.box("metal2", row.x1, row.at(FAR) - 0.3, middle + 0.3, row.at(FAR) + 0.3)
    draw.box("thickgateox", 2.73, 2.48, 37.45, 13.52)

    # charge chain, stacked, with c1 to c3 joined at alternate ends
    chain = [23, 25, 27, 29]
    for y in chain:
        left, right, gate = single(draw, "pmosHV", 0.4, 10, 19.5, y)
        chain_gate = gate_contact(draw, sum(gate) / 2 - 0.31, sum(gate) / 2 + 0.31, y + 0.4)
    strip(draw, left, 20.5, chain[0])
    for index, (bottom, top, x) in enumerate(zip(chain, chain[1:], (right, left, right)), start=1):
        strip(draw, x, bottom, top + 0.4)
        draw.label("metal1_label", f"c{index}", x, bottom + 1.2)
    riser(draw, left, chain[-1], sense_track)
    riser(draw, chain_gate, chain[0] + 0.76, vss_pad, pad=True)

    # inverter PMOS and the hold
    source, drain, gate = single(draw, "pmosHV", 1, 1, 31.5, 23)
    strip(draw, source, 20.5, 23)
    riser(draw, drain, 23, hold_track)
    sense_end = gate_contact(draw, *gate, 24)
    riser(draw, sense_end, 24.36, sense_track)
    draw.box("metal2", left - 0.3, sense_track - 0.3, sense_end + 0.3, sense_track + 0.3)
    hold_start = drain

    source, drain, gate = single(draw, "pmosHV", 10, 0.45, 34.5, 23)
    strip(draw, source, 20.5, 23)
    riser(draw, drain, gate_track, gate_track)
    riser(draw, gate_contact(draw, *gate, 33), 33.36, hold_track)
    draw.box("metal2", hold_start - 0.3, hold_track - 0.3, hold + 0.3, hold_track + 0.3)
    draw.box("metal2", drain - 0.3, gate_track - 0.3, 38.7, gate_track + 0.3)
    draw.box("thickgateox", 18.88, 22.38, 36.25, 33.62)

    # taps
    tap_ring(draw, "ptap1", 0, 40, [(0, 2), (17, 18)])
    strap(draw, 0, 40, 0, 2, 1)
    tap_ring(draw, "ntap1", 17, 38.2, [(20, 21), (36.5, 37.5)])
    draw.box("nwell", 16.5, 19.5, 38.7, 38)
    strap(draw, 17, 38.2, 36, 38, 37)

    # ramp coupling over the discharge device, top plate on vdd
    vdd_x, sense_x = 18, 21
    draw.place("cmim", {"w": "12u", "l": "12u"}, pya.DTrans(pya.DVector(4, 3)))
    draw.place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
               pya.DTrans(pya.DVector(vdd_x, row.at(OUTER))))
    draw.box("topmetal1", 15, row.at(OUTER) - 0.82, vdd_x, row.at(OUTER) + 0.82)
    draw.place("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
               pya.DTrans(pya.DVector(sense_x, row.at(INNER))))
    draw.box("metal5", 16, row.at(INNER) - 0.3, sense_x, row.at(INNER) + 0.3)

    # wiring between the two halves
    metal3(draw, 5, [row.at(MIDDLE), row.at(NEAR)])
    metal3(draw, vdd_x, [row.at(OUTER), 37])
    metal3(draw, sense_x, [row.at(INNER), row.at(FAR), sense_track])
    metal3(draw, chain_gate, [1, vss_pad])
    metal3(draw, hold, [6, hold_track])

    # supplies and ports, in the schematic's order, then the nets that the decks read
    draw.label("metal2_label", "vdd", 27, 37)
    draw.label("metal2_label", "vss", 20, 1)
    draw.label("metal2_label", "nbias", 10, row.at(NEAR))
    draw.label("metal2_label", "gate", 38, gate_track)
    draw.label("metal2_label", "sense", 27, sense_track)
    draw.label("metal2_label", "hold", 36, hold_track)
    return draw
