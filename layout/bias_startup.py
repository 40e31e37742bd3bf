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
    tap,
    tap_ring,
    NEAR,
    FAR,
    INNER,
    MIDDLE,
    OUTER,
)


def pair(draw, device, length, x, y):
    """Two 1 um fingers of one PCell with their gates apart: the centres of the three strips and
    the two gates' ends. Magic extracts a device for each finger, so the gates can take two nets."""
    draw.place(device, {"w": "2u", "l": f"{length:g}u", "ng": "2"}, pya.DTrans(pya.DVector(x, y)))
    pitch = length + 0.38
    strips = [x + 0.15 + step * pitch for step in range(3)]
    gates = [(x + 0.34 + step * pitch, x + 0.34 + step * pitch + length) for step in range(2)]
    return strips, gates


def gate_contact_below(draw, x0, x1, bottom):
    """Contacted poly under a gate whose poly ends 0.18 um below the active's bottom edge."""
    middle = (x0 + x1) / 2
    draw.box("gatpoly", x0, bottom - 0.80, x1, bottom - 0.18)
    draw.box("cont", middle - 0.08, bottom - 0.57, middle + 0.08, bottom - 0.41)
    draw.box("metal1", middle - 0.13, bottom - 0.62, middle + 0.13, bottom - 0.36)
    return middle


def bias_startup():
    draw = Drawing("bias_startup")
    sense_track, hold_track, gate_track, vss_pad = 31.5, 34.5, 28, 32.7
    top_track, pd_b_track, edge = 34.7, 35.4, 38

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

    # charge chain, stacked, with c1 to c3 joined at alternate ends; its top goes to the cut
    chain = [23, 25, 27, 29]
    for y in chain:
        left, right, gate = single(draw, "pmosHV", 0.4, 10, 19.5, y)
        chain_gate = gate_contact(draw, sum(gate) / 2 - 0.31, sum(gate) / 2 + 0.31, y + 0.4)
    chain_top = left
    riser(draw, chain_top, chain[0] + 0.3, 22.2, pad=True)
    for index, (bottom, top, x) in enumerate(zip(chain, chain[1:], (right, left, right)), start=1):
        strip(draw, x, bottom, top + 0.4)
        draw.label("metal1_label", f"c{index}", x, bottom + 1.2)
    riser(draw, left, chain[-1], sense_track)
    riser(draw, chain_gate, chain[0] + 0.76, vss_pad, pad=True)

    # inverter PMOS, and the hold and the power-down pull-up as two fingers on the pass gate
    source, drain, gate = single(draw, "pmosHV", 1, 1, 31.5, 23)
    strip(draw, source, 20.5, 23)
    riser(draw, drain, 23, hold_track)
    sense_end = gate_contact(draw, *gate, 24)
    riser(draw, sense_end, 24.36, sense_track)
    draw.box("metal2", left - 0.3, sense_track - 0.3, sense_end + 0.3, sense_track + 0.3)
    hold_start = drain

    x = 34.2
    draw.place("pmosHV", {"w": "20u", "l": "0.45u", "ng": "2"}, pya.DTrans(pya.DVector(x, 23)))
    first, drain, second = x + 0.15, x + 0.98, x + 1.81
    for x in (first, second):
        strip(draw, x, 20.5, 23)
    riser(draw, drain, gate_track, gate_track)
    riser(draw, gate_contact(draw, first + 0.19, first + 0.64, 33), 33.36, hold_track)
    pull_up = gate_contact(draw, drain + 0.19, drain + 0.64, 33)
    riser(draw, pull_up, 33.36, pd_b_track)
    draw.box("metal2", hold_start - 0.3, hold_track - 0.3, hold + 0.3, hold_track + 0.3)
    draw.box("metal2", drain - 0.3, gate_track - 0.3, 38.7, gate_track + 0.3)
    draw.box("thickgateox", 18.88, 22.38, 36.45, 33.62)

    # power-down and ok_h, left of the chain: NMOS over the vss rail, PMOS under the vdd strap,
    # each gate one Metal1 line from the NMOS to the PMOS above it
    nmos_y, pmos_y = 20, 31
    sense_off, ground_a, pd_h_gate = single(draw, "nmosHV", 1, 0.45, 1.5, nmos_y)
    ok_low, ground_b, okn_gate = single(draw, "nmosHV", 1, 0.45, 4.0, nmos_y)
    (okn_low, mid, low), (hold_gate, pd_b_gate) = pair(draw, "nmosHV", 0.45, 6.5, nmos_y)
    low_end, ground_c, nbias_gate = single(draw, "nmosHV", 1, 4, 10, nmos_y)
    top_drain, supply_a, _ = single(draw, "pmosHV", 1, 0.45, 1.5, pmos_y)
    ok_high, supply_b, _ = single(draw, "pmosHV", 1, 0.45, 4.0, pmos_y)
    (supply_c, okn_high, supply_d), _ = pair(draw, "pmosHV", 0.45, 6.5, pmos_y)
    draw.box("thickgateox", 0.88, nmos_y - 0.62, 15.3, nmos_y + 1.62)
    draw.box("thickgateox", 0.88, pmos_y - 0.62, 9.08, pmos_y + 1.62)

    lines = {}
    for name, ends in (("pd_h", pd_h_gate), ("okn", okn_gate), ("hold", hold_gate), ("pd_b", pd_b_gate)):
        x = gate_contact(draw, *ends, nmos_y + 1)
        gate_contact_below(draw, *ends, pmos_y)
        draw.box("metal1", x - 0.13, nmos_y + 1.36, x + 0.13, pmos_y - 0.36)
        lines[name] = x
    nbias_x = gate_contact(draw, *nbias_gate, nmos_y + 1)

    # sources to the rails, and the stack's middle joined under the row
    for x in (ground_a, ground_b, ground_c):
        strip(draw, x, 17.5, nmos_y + 0.3)
    for x in (supply_a, supply_b, supply_c, supply_d):
        strip(draw, x, pmos_y + 0.7, 36.8)
    for x in (low, low_end):
        strip(draw, x, 19.15, nmos_y + 0.3)
    draw.box("metal1", low - 0.08, 19.15, low_end + 0.08, 19.45)
    strip(draw, mid, nmos_y + 0.2, nmos_y + 0.8)

    # tracks of the left part: Metal3 up and down, Metal2 across
    ok_x, okn_x, pd_b_x, top_x = 4.15, 5.6, 9.2, 16
    riser(draw, sense_off, nmos_y + 0.3, 19.2)
    draw.box("metal2", sense_off - 0.3, row.at(FAR) - 0.3, row.x0 + 0.3, row.at(FAR) + 0.3)
    draw.box("metal2", sense_off - 0.3, row.at(FAR) - 0.3, sense_off + 0.3, 19.5)

    riser(draw, ok_low, nmos_y + 0.3, 19.2, pad=True)
    riser(draw, ok_high, pmos_y + 0.7, 33.6, pad=True)
    metal3(draw, ok_x, [19.2, 33.6])
    draw.box("metal3", ok_x - 0.3, 33.6, ok_x + 0.3, edge)

    riser(draw, okn_low, nmos_y + 0.3, 19.2)
    draw.box("metal2", okn_x - 0.3, 18.95, okn_low + 0.3, 19.45)
    riser(draw, lines["okn"], 25, 25)
    draw.box("metal2", lines["okn"] - 0.3, 24.75, okn_x + 0.3, 25.25)
    riser(draw, okn_high, pmos_y + 0.7, 33.6)
    draw.box("metal2", okn_x - 0.3, 33.35, okn_high + 0.3, 33.85)
    metal3(draw, okn_x, [19.2, 25, 33.6])

    riser(draw, lines["pd_h"], 23, 23, pad=True)
    metal3(draw, lines["pd_h"], [23])
    draw.box("metal3", lines["pd_h"] - 0.3, 23, lines["pd_h"] + 0.3, edge)

    riser(draw, lines["hold"], 23.5, 23.5)
    draw.box("metal2", lines["hold"] - 0.3, 23.3, hold + 0.3, 23.7)
    metal3(draw, hold, [6, 23.5, hold_track])

    riser(draw, lines["pd_b"], 27, 27)
    draw.box("metal2", lines["pd_b"] - 0.3, 26.75, pd_b_x + 0.3, 27.25)
    draw.box("metal2", pd_b_x - 0.3, pd_b_track - 0.2, pull_up + 0.3, pd_b_track + 0.2)
    metal3(draw, pd_b_x, [27, pd_b_track])
    draw.box("metal3", pd_b_x - 0.3, 16.5, pd_b_x + 0.3, edge)

    riser(draw, nbias_x, nmos_y + 1.36, 22.5, pad=True)
    metal3(draw, nbias_x, [row.at(NEAR), 22.5])

    riser(draw, top_drain, pmos_y + 0.7, top_track)
    draw.box("metal2", top_drain - 0.3, top_track - 0.2, top_x + 0.3, top_track + 0.2)
    draw.box("metal2", top_x - 0.3, 21.95, chain_top + 0.3, 22.45)
    metal3(draw, top_x, [22.2, top_track])

    # taps: vss rails round the NMOS, the n-well over the chain, the hold and the left PMOS
    tap_ring(draw, "ptap1", 0, 40, [(0, 2), (17, 18)])
    strap(draw, 0, 40, 0, 2, 1)
    tap_ring(draw, "ntap1", 17, 38.2, [(20, 21), (36.5, 37.5)])
    tap(draw, "ntap1", 1, 36.5, 16.6, 37.5)
    draw.box("metal1", 16.4, 36.7, 17.2, 37.3)
    draw.box("nwell", 16.5, 19.5, 38.7, edge)
    draw.box("nwell", 0.5, 28.5, 17, edge)
    strap(draw, 1, 38.2, 36, 38, 37)

    # ramp and wake-up coupling over the discharge device, top plate on pd_b
    sense_x = 21
    draw.place("cmim", {"w": "12u", "l": "12u"}, pya.DTrans(pya.DVector(4, 3)))
    draw.place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
               pya.DTrans(pya.DVector(pd_b_x, 16.8)))
    draw.box("topmetal1", pd_b_x - 0.82, 14, pd_b_x + 0.82, 17.62)
    draw.place("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
               pya.DTrans(pya.DVector(sense_x, row.at(INNER))))
    draw.box("metal5", 16, row.at(INNER) - 0.3, sense_x, row.at(INNER) + 0.3)

    # wiring between the two halves
    metal3(draw, 5, [row.at(MIDDLE), row.at(NEAR)])
    metal3(draw, 18, [row.at(OUTER), 37])
    metal3(draw, sense_x, [row.at(INNER), row.at(FAR), sense_track])
    metal3(draw, chain_gate, [1, vss_pad])

    # supplies and ports, in the schematic's order, then the nets that the decks read
    draw.label("metal2_label", "vdd", 27, 37)
    draw.label("metal2_label", "vss", 20, 1)
    draw.label("metal2_label", "nbias", 10, row.at(NEAR))
    draw.label("metal2_label", "gate", 38, gate_track)
    draw.label("metal3_label", "pd_h", lines["pd_h"], edge - 0.4)
    draw.label("metal3_label", "pd_b", pd_b_x, edge - 0.4)
    draw.label("metal3_label", "ok_h", ok_x, edge - 0.4)
    draw.label("metal2_label", "sense", 27, sense_track)
    draw.label("metal2_label", "hold", 36, hold_track)
    draw.label("metal3_label", "top", top_x, 28)
    draw.label("metal3_label", "okn", okn_x, 28)
    draw.label("metal1_label", "mid", mid, nmos_y + 0.5)
    draw.label("metal1_label", "low", (low + low_end) / 2, 19.3)
    return draw
