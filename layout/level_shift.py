# The level shifter: four channels side by side and a fifth slice with the detector and the bias_ok
# down-shifter, between dvdd's n-well below and vdd's above
import pya

from rows import Drawing, gate_contact, riser, strap, tap, tap_ring

SLICE = 12.0
DETECTOR = 4 * SLICE
LEFT, RIGHT = -1.6, DETECTOR + 17.6
BOTTOM, TOP = -0.3, 27.3

# rows, bottom to top: lower edge of each active
DVDD_RAIL = (0.0, 1.0)
LOGIC = 2.2
GUARD_LOW = (6.0, 7.0)
NMOS = 8.0
NMOS_DEFAULT = 14.8
GUARD_HIGH = (17.0, 18.0)
PMOS_DEFAULT = 19.3
CHAIN = (24.1, 22.5, 20.9, 19.3)
LATCH = 23.0
VDD_RAIL = (26.0, 27.0)

# Metal2 tracks
INPUT_TRACK, INVERTED_TRACK = 13.2, 13.9
ABSENT_TRACK, ABSENT_B_TRACK = 16.3, 20.9


class Device:
    """One kit MOS at (x, y): its strip centres, gate centres and active edges."""

    def __init__(self, draw, kind, width, length, fingers, x, y):
        params = {"w": f"{width * fingers:g}u", "l": f"{length:g}u", "ng": str(fingers)}
        draw.place(kind, params, pya.DTrans(pya.DVector(x, y)))
        step = length + 0.38
        self.draw, self.length = draw, length
        self.strips = [round(x + 0.15 + index * step, 3) for index in range(fingers + 1)]
        self.gates = [round(x + 0.34 + index * step + length / 2, 3) for index in range(fingers)]
        self.bottom, self.top = y, y + width
        self.middle = y + width / 2

    def gate_up(self, index, centre=None):
        """Contacted poly above the active; the contact's centre."""
        x = self.gates[index] if centre is None else centre
        half = min(self.length, 0.62) / 2
        gate_contact(self.draw, x - half, x + half, self.top)
        self.draw.box("metal1", x - 0.13, self.top + 0.29, x + 0.13, self.top + 0.69)
        return x, self.top + 0.49

    def gate_down(self, index):
        x = self.gates[index]
        half = self.length / 2
        self.draw.box("gatpoly", x - half, self.bottom - 0.80, x + half, self.bottom - 0.18)
        self.draw.square("cont", x, self.bottom - 0.49, size=0.16)
        self.draw.box("metal1", x - 0.13, self.bottom - 0.69, x + 0.13, self.bottom - 0.29)
        return x, self.bottom - 0.49

    def to_rail(self, index, rail):
        """A strip's Metal1 carried into a tap rail above or below."""
        x, rail = self.strips[index], sum(rail) / 2
        start = self.top if rail > self.top else self.bottom
        self.draw.box("metal1", x - 0.08, min(start, rail), x + 0.08, max(start, rail))


def via(draw, x, y, upper=False):
    """Via1 with its Metal1 and Metal2 pads, and Via2 on top when asked."""
    draw.box("metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
    draw.square("via1", x, y)
    draw.square("metal2", x, y, size=0.4)
    if upper:
        draw.square("via2", x, y)


def track(draw, y, x0, x1):
    """A horizontal Metal2 line, 0.3 um high, reaching 0.2 um past its end points."""
    draw.box("metal2", min(x0, x1) - 0.2, y - 0.15, max(x0, x1) + 0.2, y + 0.15)


def line(draw, x, y0, y1, width=0.3):
    """A vertical Metal3 line."""
    draw.box("metal3", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def channel(draw, x, name, wide):
    """One up-shifting channel: input inverter on dvdd, the cross-coupled pair, the two defaults."""
    high, low = f"{name}_h", f"{name}_b"

    # pair: true side in_i, complement side the input; pd's complement side drives twice the load
    fingers = 3 if wide else 2
    pair = Device(draw, "nmosHV", 4, 0.45, fingers, x + 0.6, NMOS)
    inverter = Device(draw, "nmosHV", 1, 0.45, 1, x + 4.4, NMOS)
    latch = Device(draw, "pmosHV", 1, 0.4, fingers, x + 0.6, LATCH)
    logic = Device(draw, "pmosHV", 2, 0.4, 1, x + 4.4, LOGIC)
    pull_down = Device(draw, "nmosHV", 0.3, 10, 1, x + 0.6, NMOS_DEFAULT)
    pull_up = Device(draw, "pmosHV", 0.3, 10, 1, x + 0.6, PMOS_DEFAULT)
    high_x, low_x = pair.strips[0], (pair.strips[2] + latch.strips[2]) / 2

    # supplies
    for index in range(1, fingers + 1, 2):
        pair.to_rail(index, GUARD_LOW)
        latch.to_rail(index, VDD_RAIL)
    inverter.to_rail(0, GUARD_LOW)
    logic.to_rail(0, DVDD_RAIL)
    pull_down.to_rail(1, GUARD_HIGH)
    pull_up.to_rail(1, VDD_RAIL)

    # outputs: drains on Metal3 lines to the top edge, cross-coupled gates below the PMOS
    for device in (pair, latch):
        via(draw, device.strips[0], device.middle, upper=True)
        via(draw, device.strips[2], device.middle, upper=True)
    via(draw, pull_down.strips[0], pull_down.middle, upper=True)
    via(draw, pull_up.strips[0], pull_up.middle)
    track(draw, pull_up.middle, pull_up.strips[0], low_x)
    draw.square("via2", low_x, pull_up.middle)

    gate, y = latch.gate_down(0)
    via(draw, gate, y)
    track(draw, y, gate, low_x)
    draw.square("via2", low_x, y)
    cross = latch.top - 2.3
    for index in range(1, fingers):
        gate, y = latch.gate_down(index)
        riser(draw, gate, y, cross)
    track(draw, cross, high_x, latch.gates[-1])
    draw.square("via2", high_x, cross)
    line(draw, high_x, pair.middle - 0.2, TOP)
    line(draw, low_x, pair.middle - 0.2, TOP, width=0.4)

    # input: a Metal3 line from the bottom edge to the input track
    input_x = x + 6.3
    gate, y = logic.gate_up(0)
    via(draw, gate, y)
    track(draw, y, gate, input_x)
    draw.square("via2", input_x, y)
    for index in range(1, fingers):
        gate, y = pair.gate_up(index)
        riser(draw, gate, y, INPUT_TRACK)
    gate, y = inverter.gate_up(0)
    riser(draw, gate, y, INPUT_TRACK)
    track(draw, INPUT_TRACK, pair.gates[1], input_x)
    draw.square("via2", input_x, INPUT_TRACK)
    line(draw, input_x, BOTTOM, INPUT_TRACK + 0.2)

    # inverted input, from the dvdd inverter to the true side's gate
    inverted_x = x + 5.35
    via(draw, logic.strips[1], logic.middle, upper=True)
    via(draw, inverter.strips[1], inverter.middle, upper=True)
    gate, y = pair.gate_up(0)
    riser(draw, gate, y, INVERTED_TRACK)
    track(draw, INVERTED_TRACK, gate, inverted_x)
    draw.square("via2", inverted_x, INVERTED_TRACK)
    line(draw, inverted_x, logic.middle - 0.2, INVERTED_TRACK + 0.2)

    # defaults' gates onto the absent and absent_b tracks
    gate, y = pull_down.gate_up(0, centre=x + 8.0)
    riser(draw, gate, y, ABSENT_TRACK)
    gate, y = pull_up.gate_up(0, centre=x + 8.0)
    riser(draw, gate, y, ABSENT_B_TRACK)

    draw.label("metal3_label", name, input_x, BOTTOM + 0.2)
    draw.label("metal3_label", high, high_x, TOP - 0.2)
    draw.label("metal3_label", low, low_x, TOP - 0.2)


def detector(draw, x):
    """The detector of dvdd absent with its two inverters, and the bias_ok down-shifter."""
    dvdd_x, sensed_x, absent_b_x, absent_x = x + 10.44, x + 11.8, x + 13.155, x + 15.555

    # charge chain from vdd, gates on dvdd, the top device's source on the rail
    chain = [Device(draw, "pmosHV", 0.4, 10, 1, x + 0.6, y) for y in CHAIN]
    chain[0].to_rail(0, VDD_RAIL)
    for index, (upper, lower) in enumerate(zip(chain, chain[1:])):
        side = 1 if index % 2 == 0 else 0
        strip = upper.strips[side]
        draw.box("metal1", strip - 0.08, lower.bottom, strip + 0.08, upper.top)
    pads = [device.gate_up(0, centre=dvdd_x) for device in chain]
    draw.box("metal1", dvdd_x - 0.13, pads[-1][1] - 0.2, dvdd_x + 0.13, pads[0][1] + 0.2)
    via(draw, dvdd_x, pads[-1][1], upper=True)
    sensed_strip = chain[-1].strips[0]
    via(draw, sensed_strip, chain[-1].middle)
    track(draw, chain[-1].middle, sensed_strip, sensed_x)
    draw.square("via2", sensed_x, chain[-1].middle)

    # mdn and the inverters' NMOS
    sense = Device(draw, "nmosHV", 1, 1, 1, x + 9.6, NMOS)
    first_n = Device(draw, "nmosHV", 1, 0.45, 1, x + 12.2, NMOS)
    second_n = Device(draw, "nmosHV", 1, 0.45, 1, x + 14.6, NMOS)
    first_p = Device(draw, "pmosHV", 1, 0.4, 1, x + 12.2, LATCH)
    second_p = Device(draw, "pmosHV", 1, 0.4, 1, x + 14.6, LATCH)
    for device in (sense, first_n, second_n):
        device.to_rail(0, GUARD_LOW)
    for device in (first_p, second_p):
        device.to_rail(0, VDD_RAIL)

    gate, y = sense.gate_up(0, centre=dvdd_x)
    via(draw, gate, y, upper=True)
    line(draw, dvdd_x, DVDD_RAIL[0] + 0.3, pads[-1][1] + 0.2)
    draw.square("via2", dvdd_x, DVDD_RAIL[0] + 0.5)
    via(draw, sense.strips[1], sense.middle)
    track(draw, sense.middle, sense.strips[1], sensed_x)
    draw.square("via2", sensed_x, sense.middle)

    gate, y = first_n.gate_up(0)
    via(draw, gate, y)
    track(draw, y, gate, sensed_x)
    draw.square("via2", sensed_x, y)
    gate, y = first_p.gate_down(0)
    via(draw, gate, y)
    track(draw, y, gate, sensed_x)
    draw.square("via2", sensed_x, y)
    line(draw, sensed_x, sense.middle - 0.2, y + 0.2)

    for device in (first_n, first_p):
        via(draw, device.strips[1], device.middle, upper=True)
    line(draw, absent_b_x, first_n.middle - 0.2, first_p.middle + 0.2, width=0.4)
    draw.square("via2", absent_b_x, ABSENT_B_TRACK)
    gate, y = second_n.gate_up(0)
    riser(draw, gate, y, y + 0.71)
    track(draw, y + 0.71, gate, absent_b_x)
    draw.square("via2", absent_b_x, y + 0.71)
    gate, y = second_p.gate_down(0)
    riser(draw, gate, y, ABSENT_B_TRACK)
    track(draw, ABSENT_B_TRACK, x + 8.0 - 4 * SLICE, gate)

    for device in (second_n, second_p):
        via(draw, device.strips[1], device.middle, upper=True)
    line(draw, absent_x, second_n.middle - 0.2, second_p.middle + 0.2, width=0.4)
    draw.square("via2", absent_x, ABSENT_TRACK)
    track(draw, ABSENT_TRACK, x + 8.0 - 4 * SLICE, absent_x)

    # bias_ok down to dvdd: ok_h inverted on the right, then bias_ok on the left
    ok_h_x, ok_b_x, bias_ok_x = x + 5.0, x + 3.955, x + 1.555
    first_n = Device(draw, "nmosHV", 1, 0.45, 1, x + 3.0, NMOS)
    first_p = Device(draw, "pmosHV", 2, 0.4, 1, x + 3.0, LOGIC)
    second_n = Device(draw, "nmosHV", 1, 0.45, 1, x + 0.6, NMOS)
    second_p = Device(draw, "pmosHV", 2, 0.4, 1, x + 0.6, LOGIC)
    for device in (first_n, second_n):
        device.to_rail(0, GUARD_LOW)
    for device in (first_p, second_p):
        device.to_rail(0, DVDD_RAIL)

    for device in (first_n, first_p):
        gate, y = device.gate_up(0)
        via(draw, gate, y)
        track(draw, y, gate, ok_h_x)
        draw.square("via2", ok_h_x, y)
        via(draw, device.strips[1], device.middle, upper=True)
    line(draw, ok_h_x, first_p.top + 0.29, TOP)
    gate, y = second_n.gate_up(0)
    riser(draw, gate, y, y + 0.71)
    track(draw, y + 0.71, gate, ok_b_x)
    draw.square("via2", ok_b_x, y + 0.71)
    gate, y = second_p.gate_up(0)
    riser(draw, gate, y, y + 0.56)
    track(draw, y + 0.56, gate, ok_b_x)
    draw.square("via2", ok_b_x, y + 0.56)
    line(draw, ok_b_x, first_p.middle - 0.2, first_n.top + 1.4)

    for device in (second_n, second_p):
        via(draw, device.strips[1], device.middle, upper=True)
    line(draw, bias_ok_x, BOTTOM, second_n.middle + 0.2)

    draw.label("metal3_label", "ok_h", ok_h_x, TOP - 0.2)
    draw.label("metal3_label", "bias_ok", bias_ok_x, BOTTOM + 0.2)


def level_shift():
    draw = Drawing("level_shift")
    for index, name in enumerate(["pd", "shed0", "shed1", "shed2"]):
        channel(draw, index * SLICE, name, wide=index == 0)
    detector(draw, DETECTOR)

    # thick oxide over each device row
    right = DETECTOR + 15.73
    draw.box("thickgateox", 0.6 - 0.62, LOGIC - 0.62, DETECTOR + 4.08 + 0.62, LOGIC + 2.62)
    draw.box("thickgateox", 0.6 - 0.27, NMOS - 0.52, right + 0.27, NMOS_DEFAULT + 0.82)
    draw.box("thickgateox", 0.6 - 0.62, PMOS_DEFAULT - 0.62, right + 0.62, CHAIN[0] + 1.02)

    # wells, taps and straps: dvdd below, the vss ring round the NMOS, vdd above
    tap(draw, "ntap1", LEFT, DVDD_RAIL[0], RIGHT, DVDD_RAIL[1])
    draw.box("nwell", LEFT - 0.24, BOTTOM, RIGHT + 0.24, LOGIC + 2.65)
    strap(draw, LEFT, RIGHT, *DVDD_RAIL, sum(DVDD_RAIL) / 2)
    tap_ring(draw, "ptap1", LEFT, RIGHT, [GUARD_LOW, GUARD_HIGH])
    strap(draw, LEFT, RIGHT, *GUARD_LOW, sum(GUARD_LOW) / 2)
    strap(draw, LEFT, RIGHT, *GUARD_HIGH, sum(GUARD_HIGH) / 2)
    tap(draw, "ntap1", LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
    draw.box("nwell", LEFT - 0.24, PMOS_DEFAULT - 0.65, RIGHT + 0.24, TOP)
    strap(draw, LEFT, RIGHT, *VDD_RAIL, sum(VDD_RAIL) / 2)

    draw.label("metal2_label", "vdd", 20, sum(VDD_RAIL) / 2)
    draw.label("metal2_label", "vss", 20, sum(GUARD_LOW) / 2)
    draw.label("metal2_label", "dvdd", 20, sum(DVDD_RAIL) / 2)

    # lower left corner to the origin
    corner = draw.top.dbbox().p1
    draw.top.transform(pya.DTrans(-corner.x, -corner.y))
    return draw
