# Draws the LDO's blocks from the kit's PCells into build/gds
import os
import sys
import tempfile
from collections import namedtuple

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

# The kit's PCell library writes each preprocessed module to one fixed name in the temp folder
# and deletes it after loading, so two builds at once (the planted faults) break each other.
# Each build gets a temp folder of its own.
SCRATCH = tempfile.TemporaryDirectory(prefix="pycells-")
tempfile.tempdir = SCRATCH.name

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "metal2": (10, 0), "metal2_label": (10, 25), "via1": (19, 0),
    "via2": (29, 0), "metal3": (30, 0), "metal3_label": (30, 25), "nwell": (31, 0),
    "thickgateox": (44, 0),
    "metal1_label": (8, 25), "via3": (49, 0), "metal4": (50, 0), "metal4_label": (50, 25), "via4": (66, 0),
    "metal5": (67, 0), "metal5_label": (67, 25), "topvia1": (125, 0), "topmetal1": (126, 0),
}

# Row cross-section, in um from the bus-side edge of the 10 um fingers
FINGER = 10.0
BAR = (10.18, 10.80)
BAR_CONT = (10.41, 10.57)
BAR_METAL = (10.36, 10.62)
NEAR, FAR = 11.7, 12.9
GATE_RAIL = 14.5
INNER, MIDDLE, OUTER = 8.7, 5.5, 2.3
BUS_RAIL = -1.5
GAP = 1.0
SUPPLY = {"nmosHV": "vss", "pmosHV": "vdd"}

Unit = namedtuple("Unit", "device length fingers gate source drain")


def dummy(device, length, gate):
    supply = SUPPLY[device]
    return Unit(device, length, 2, gate, supply, supply)


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.layers = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1, trans=pya.DTrans()):
        shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layers[layer]).insert(shape.transformed(trans))

    def square(self, layer, x, y, size=0.19, trans=pya.DTrans()):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, trans)

    def place(self, device, params, trans):
        key = (device, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(device, "SG13_dev", params)
        index = self.pcells[key].cell_index()
        self.top.insert(pya.DCellInstArray(index, trans))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layers[layer]).insert(pya.DText(text, x, y))

    def write(self):
        os.makedirs("build/gds", exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(f"build/gds/{self.name}.gds", options)


class Row:
    """One row of units: active from y to y + 10, gate side up, or down when flipped."""

    def __init__(self, drawing, units, y, centre, flip, bus, gate, rails):
        self.drawing, self.units, self.bus, self.gate, self.rails = drawing, units, bus, gate, rails
        self.width = row_width(units)
        self.x0 = round(centre - self.width / 2, 2)
        self.x1 = self.x0 + self.width
        self.y, self.flip = y, flip
        if flip:
            self.trans = pya.DTrans(pya.DTrans.M0, pya.DVector(self.x0, y + FINGER))
        else:
            self.trans = pya.DTrans(pya.DVector(self.x0, y))

    def at(self, u):
        return self.y + FINGER - u if self.flip else self.y + u

    def draw(self):
        x = 0.0
        for unit in self.units:
            draw_unit(self, x, unit)
            x += width(unit) + GAP
        for u in self.bus.values():
            self.drawing.box("metal2", 0, u - 0.4, self.width, u + 0.4, self.trans)
        for u in self.gate.values():
            self.drawing.box("metal2", 0, u - 0.3, self.width, u + 0.3, self.trans)
        return self


def pitch(unit):
    return unit.length + 0.38


def width(unit):
    return round(unit.fingers * pitch(unit) + 0.30, 3)


def row_width(units):
    return round(sum(width(unit) for unit in units) + GAP * (len(units) - 1), 3)


def on_rail(row, net, rail, unit):
    if net != rail:
        raise ValueError(f"{row.drawing.name}: {unit} has {net} with no track in its row")


def draw_unit(row, x, unit):
    draw, trans = row.drawing, row.trans
    step = pitch(unit)
    params = {"w": f"{FINGER * unit.fingers:g}u", "l": f"{unit.length:g}u", "ng": str(unit.fingers)}
    draw.place(unit.device, params, trans * pya.DTrans(pya.DVector(x, 0)))

    # gate bar
    first = x + 0.34
    last = first + (unit.fingers - 1) * step + unit.length
    draw.box("gatpoly", first, BAR[0], last, BAR[1], trans)
    for finger in range(unit.fingers):
        centre = first + finger * step + unit.length / 2
        draw.box("cont", centre - 0.08, BAR_CONT[0], centre + 0.08, BAR_CONT[1], trans)
    draw.box("metal1", first + unit.length / 2 - 0.13, BAR_METAL[0],
             last - unit.length / 2 + 0.13, BAR_METAL[1], trans)

    # gate stub up to its track or rail
    middle = round(x + width(unit) / 2, 3)
    if unit.gate in row.gate:
        top = row.gate[unit.gate]
        draw.box("metal1", middle - 0.13, BAR_METAL[0], middle + 0.13, top + 0.145, trans)
        draw.square("via1", middle, top, trans=trans)
    else:
        on_rail(row, unit.gate, row.rails[1], unit)
        draw.box("metal1", middle - 0.13, BAR_METAL[0], middle + 0.13, GATE_RAIL, trans)

    # source and drain buses
    for strip in range(unit.fingers + 1):
        net = unit.drain if strip % 2 else unit.source
        left = x + 0.07 + strip * step
        centre = left + 0.08
        if net in row.bus:
            u = row.bus[net]
            draw.box("metal1", centre - 0.13, u - 0.3, centre + 0.13, u + 0.3, trans)
            draw.square("via1", centre, u, trans=trans)
        else:
            on_rail(row, net, row.rails[0], unit)
            draw.box("metal1", left, BUS_RAIL, left + 0.16, 0, trans)
    for net in {unit.source, unit.drain} & set(row.bus):
        u = row.bus[net]
        draw.box("metal2", x, u - 0.4, x + width(unit), u + 0.4, trans)


def thick_oxide(drawing, rows, side, end):
    """One ThickGateOx shape over an array, where the PCells' own shapes would break TGO.e."""
    x0 = min(row.x0 for row in rows) - side
    x1 = max(row.x1 for row in rows) + side
    y0 = min(row.y for row in rows) - end
    y1 = max(row.y for row in rows) + FINGER + end
    drawing.box("thickgateox", x0, y0, x1, y1)


def tap(drawing, device, x0, y0, x1, y1):
    drawing.place(device, {"w": f"{x1 - x0:.3f}u", "l": f"{y1 - y0:.3f}u"},
                  pya.DTrans(pya.DVector(x0, y0)))


def tap_ring(drawing, device, x0, x1, rails, side=1.0):
    """Horizontal tap rails from x0 to x1 joined by side pieces.

    The side pieces stop 0.4 um short of each rail and are joined on Metal1, because abutted
    taps put their contact rows closer than Cnt.b.
    """
    for y0, y1 in rails:
        tap(drawing, device, x0, y0, x1, y1)
    for (_, below), (above, _) in zip(rails, rails[1:]):
        for left in (x0, x1 - side):
            tap(drawing, device, left, below + 0.4, left + side, above - 0.4)
            drawing.box("metal1", left + 0.2, below - 0.3, left + side - 0.2, above + 0.3)


def metal3(drawing, x, stops):
    """A Metal3 line across rows, with a Via2 onto each Metal2 track it meets."""
    drawing.box("metal3", x - 0.3, min(stops) - 0.3, x + 0.3, max(stops) + 0.3)
    for y in stops:
        drawing.square("via2", x, y)


def resistor(drawing, x0, y, segments, rails):
    """rppd segments side by side, 2 um apart, with their heads joined on Metal1.

    segments lists each segment's (bottom, top) nets. Heads on vss run down or up to the
    rails, and neighbouring heads on one net are joined.
    """
    params = {"w": "1u", "l": "11.1u"}
    heads = (y - 0.43, y - 0.13), (y + 11.23, y + 11.53)
    for index, nets in enumerate(segments):
        x = x0 + 2 * index
        drawing.place("rppd", params, pya.DTrans(pya.DVector(x, y)))
        for (low, high), net, rail in zip(heads, nets, rails):
            if net == "vss":
                drawing.box("metal1", x + 0.35, min(low, rail), x + 0.65, max(high, rail))
        if index:
            for (low, high), net, before in zip(heads, nets, segments[index - 1]):
                if net == before and net != "vss":
                    drawing.box("metal1", x - 1.98, low, x + 0.98, high)


def strap(drawing, x0, x1, y0, y1, rail):
    """A wide Metal2 supply strap on a tap rail, with a row of Via1."""
    drawing.box("metal2", x0, y0, x1, y1)
    for step in range(1, int(x1 - x0)):
        drawing.square("via1", x0 + step, rail)


def supplies(drawing, nmos, pmos):
    """ptap1 rails round and between the NMOS rows, the PMOS row in its own n-well ringed by
    ntap1, and the vss and vdd straps."""
    left, right = nmos.x0 - 3, nmos.x1 + 3
    tap_ring(drawing, "ptap1", left, right, [(0, 2), (17, 18), (33, 34), (49, 50), (71, 72)])
    strap(drawing, left, right, 0, 2, 1)
    well_left, well_right = pmos.x0 - 2.5, pmos.x1 + 2.5
    tap_ring(drawing, "ntap1", well_left, well_right, [(52, 53), (68, 69)])
    drawing.box("nwell", well_left - 0.5, 51.5, well_right + 0.5, 69.5)
    strap(drawing, well_left, well_right, 67.5, 69.5, 68.5)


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

    # supplies and ports, in the schematic's order
    draw.label("metal2_label", "vdd", centre - 25, 68.5)
    draw.label("metal2_label", "vss", centre, 1)
    draw.label("metal3_label", "nbias", nbias, 30)
    draw.label("metal3_label", "pbias", pbias, 30)
    draw.label("metal3_label", "source", source, 30)
    return draw


def single(draw, device, width, length, x, y):
    """One finger with its active's lower left at (x, y): the centres of its two strips and its gate's ends."""
    draw.place(device, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"}, pya.DTrans(pya.DVector(x, y)))
    return x + 0.15, x + length + 0.53, (x + 0.34, x + 0.34 + length)


def gate_contact(draw, x0, x1, top):
    """Contacted poly on a gate whose poly ends 0.18 um over the active's top edge, as the bars have."""
    middle = (x0 + x1) / 2
    draw.box("gatpoly", x0, top + 0.18, x1, top + 0.80)
    draw.box("cont", middle - 0.08, top + 0.41, middle + 0.08, top + 0.57)
    draw.box("metal1", middle - 0.13, top + 0.36, middle + 0.13, top + 0.62)
    return middle


def riser(draw, x, start, y, pad=False):
    """A Metal1 line from START to a Via1 at Y, with a Metal2 pad there for a Via2 when asked."""
    draw.box("metal1", x - 0.13, min(start, y - 0.145), x + 0.13, max(start, y + 0.145))
    draw.square("via1", x, y)
    if pad:
        draw.square("metal2", x, y, size=0.6)


def strip(draw, x, start, end):
    draw.box("metal1", x - 0.08, start, x + 0.08, end)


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


def vias(drawing, layer, x0, y0, x1, y1, size=0.19, space=0.31, inset=0.15):
    """An array of square vias centred in a box, at least inset inside its edges."""
    pitch = size + space
    columns = int((x1 - x0 - 2 * inset - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - 2 * inset - size) / pitch + 1e-6) + 1
    left = round((x0 + x1 - (columns - 1) * pitch) / 2 / 0.005) * 0.005
    bottom = round((y0 + y1 - (rows - 1) * pitch) / 2 / 0.005) * 0.005
    for column in range(columns):
        for row in range(rows):
            drawing.square(layer, left + column * pitch, bottom + row * pitch, size)


def bar_vias(row, net):
    """Via1 in each gap between fingers along the gate bar of every unit whose gate is on net."""
    x = 0.0
    for unit in row.units:
        if unit.gate == net:
            for finger in range(unit.fingers - 1):
                gap = x + 0.34 + finger * pitch(unit) + unit.length + (pitch(unit) - unit.length) / 2
                row.drawing.square("via1", round(gap, 3), sum(BAR_METAL) / 2, trans=row.trans)
        x += width(unit) + GAP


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


TOP_LAYERS = {"metal4_pin": (50, 2), "topmetal1_label": (126, 25), "topmetal1_pin": (126, 2)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
TRUNK = 10.0
ROW = 5.0


def stack(drawing, lower, upper, x0, y0, x1, y1):
    """The same box on every metal from lower to upper, with a via array between each pair."""
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        drawing.box(metal, x0, y0, x1, y1)
    for cut in CUTS[first:last]:
        if cut == "topvia1":
            vias(drawing, cut, x0, y0, x1, y1, size=0.42, space=0.42, inset=0.5)
        else:
            vias(drawing, cut, x0, y0, x1, y1)


def pad(drawing, lower, upper, x, y):
    stack(drawing, lower, upper, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def label_at(block, name):
    """The block's label name: its position and the metal it sits on."""
    for layer in [key for key in block.layers if key.endswith("_label")]:
        for shape in block.top.shapes(block.layers[layer]).each():
            if shape.is_text() and shape.text_string == name:
                return shape.dtext.position(), layer[:-len("_label")]
    raise ValueError(f"{block.name} has no label {name}")


def port(block, name):
    """Box of the block's metal under its label, in the block's own um."""
    point, metal = label_at(block, name)
    shapes = pya.Region(block.top.shapes(block.layers[metal])).merged()
    probe = pya.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001)
    found = shapes.interacting(pya.Region(probe.to_itype(block.layout.dbu)))
    return found.bbox().to_dtype(block.layout.dbu)


def block(drawing, source, trans):
    """The block's own GDS as a subcell of the top, so the cell keeps its name."""
    layout = pya.Layout()
    layout.read(f"build/gds/{source.name}.gds")
    cell = drawing.layout.create_cell(source.name)
    cell.copy_tree(layout.top_cell())
    drawing.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans * layout.top_cell().dbbox()


def pin(drawing, layer, name, x0, y0, x1, y1):
    drawing.box(f"{layer}_pin", x0, y0, x1, y1)
    drawing.label(f"{layer}_label", name, (x0 + x1) / 2, (y0 + y1) / 2)


def ldo(amp, bias, startup, stage):
    draw = Drawing("ldo")
    draw.layers.update({key: draw.layout.layer(*spec) for key, spec in TOP_LAYERS.items()})

    # Placement. error_amp's out column, bias_startup's gate port and the pass stage's gate stack
    # lie on one vertical line, so bias_startup and the pass stage are mirrored left to right.
    amp_trans = pya.DTrans(pya.DVector(20, ROW + 85))
    gate_x = amp_trans.disp.x + port(amp, "out").center().x
    kick = port(startup, "gate")
    kick_x = kick.right - 0.35
    startup_trans = pya.DTrans(pya.DTrans.M90, pya.DVector(gate_x + kick_x, ROW))
    startup_box = block(draw, startup, startup_trans)
    bias_trans = pya.DTrans(pya.DVector(round(startup_box.left - 5 - bias.top.dbbox().right, 2), ROW))
    bias_box = block(draw, bias, bias_trans)
    amp_box = block(draw, amp, amp_trans)
    gate_stack = port(stage, "gate")
    stage_trans = pya.DTrans(pya.DTrans.M90, pya.DVector(gate_x + gate_stack.right - 2, amp_box.top + 9))
    stage_box = block(draw, stage, stage_trans)
    width = amp_box.right + 5 + TRUNK
    height = stage_box.top + 2

    # gate, from bias_startup's port through error_amp's out column to the pass stage's stack
    kick_y = startup_trans.disp.y + kick.center().y
    pad(draw, "metal2", "metal4", gate_x, kick_y)
    stack_bottom = (stage_trans * gate_stack).bottom
    draw.box("metal4", gate_x - 2, kick_y - 0.5, gate_x + 2, stack_bottom + 1)
    out = amp_trans * port(amp, "out")
    vias(draw, "via3", out.left, out.bottom + 0.3, out.right, out.top - 0.3)

    # nbias, from ptat_bias's column to error_amp's tail gates and bias_startup's discharge gate
    column = bias_trans * port(bias, "nbias")
    track = startup_trans * port(startup, "nbias")
    amp_track = amp_trans * port(amp, "nbias")
    x, y = column.center().x, track.center().y
    start = track.left + 6
    pad(draw, "metal2", "metal4", start, y)
    draw.box("metal4", x - 0.3, y - 0.3, start + 0.3, y + 0.3)
    draw.box("metal4", x - 0.3, y - 0.3, x + 0.3, amp_track.center().y + 0.3)
    vias(draw, "via3", column.left, y + 1, column.right, column.top - 0.3)
    pad(draw, "metal2", "metal4", x, amp_track.center().y)

    # vsense and vref, each on its own line to its pin
    sense, reference = amp_trans * port(amp, "inp"), amp_trans * port(amp, "inn")
    for line, edge in ((sense, 0), (reference, width)):
        x, y = line.center().x, line.center().y
        vias(draw, "via3", line.left, y - 0.5, line.right, y + 0.5)
        draw.box("metal4", x + (-0.5 if edge else 0.5), y - 0.5, edge, y + 0.5)

    # vdd: the pass stage's bus up to TopMetal1 and out to the pin, a trunk down the right edge
    # to a Metal5 strap over the small blocks, and error_amp's strap up to the bus on Metal3
    bus = stage_trans * port(stage, "vdd")
    draw.box("topmetal1", bus.left + 1.5, bus.bottom, width, bus.top)
    vias(draw, "topvia1", bus.left + 1.5, bus.bottom, bus.right, bus.top, size=0.42, space=0.42, inset=0.5)
    supply = bias_trans * port(bias, "vdd")
    strap_y = supply.center().y
    draw.box("metal5", column.right + 3, strap_y - 2, width - 1, strap_y + 2)
    stack(draw, "metal2", "metal5", column.right + 3, supply.bottom, supply.right - 1, supply.top)
    vias(draw, "topvia1", width - TRUNK, strap_y - 2, width - 1, strap_y + 2, size=0.42, space=0.42, inset=0.5)
    draw.box("topmetal1", width - TRUNK, strap_y - 2, width, bus.top)
    kick_supply = startup_trans * port(startup, "vdd")
    left = gate_x + 6
    stack(draw, "metal2", "metal5", left, kick_supply.bottom, left + 12, kick_supply.top)
    draw.box("metal5", left, kick_supply.bottom, left + 12, strap_y + 2)
    amp_supply = amp_trans * port(amp, "vdd")
    jumper = (bus.left + 1, amp_supply.bottom, amp_supply.right - 1.5, amp_supply.top)
    stack(draw, "metal2", "metal3", *jumper)
    draw.box("metal3", jumper[0], jumper[1], jumper[2], bus.center().y)

    # vss: a trunk down the left edge, with a Metal2 bar to each block's strap or ring
    draw.box("topmetal1", 0, 0, TRUNK, stage_box.bottom + 2)
    ground = bias_trans * port(bias, "vss")
    draw.box("metal2", 1, ground.bottom, startup_box.right, ground.top)
    stack(draw, "metal2", "topmetal1", 1, ground.bottom, TRUNK - 1, ground.top)
    amp_ground = amp_trans * port(amp, "vss")
    draw.box("metal2", 1, amp_ground.bottom, amp_ground.left + 1, amp_ground.top)
    stack(draw, "metal2", "topmetal1", 1, amp_ground.bottom, TRUNK - 1, amp_ground.top)
    ring = stage_trans.disp.y + 1
    draw.box("metal2", 1, ring - 0.7, stage_box.left + 12, ring + 0.7)
    stack(draw, "metal2", "topmetal1", 1, ring - 0.7, TRUNK - 1, ring + 0.7)
    for step in range(1, 12):
        draw.square("via1", stage_box.left + step, ring)

    # vout: the pass stage's output bus up to TopMetal1 and out to the top edge
    middle = stage_trans.disp.y + label_at(stage, "vout")[0].y
    output = pya.DBox(bus.left, middle - 6, bus.right, middle + 6)
    draw.box("topmetal1", output.left + 1.5, output.bottom, output.right, height)
    vias(draw, "topvia1", output.left + 1.5, output.bottom, output.right, output.top, size=0.42, space=0.42, inset=0.5)

    # ports, in the schematic's order
    pin(draw, "topmetal1", "vdd", width - 2, bus.bottom, width, bus.top)
    pin(draw, "topmetal1", "vout", output.left + 1.5, height - 2, output.right, height)
    pin(draw, "metal4", "vsense", 0, sense.center().y - 0.5, 2, sense.center().y + 0.5)
    pin(draw, "metal4", "vref", width - 2, reference.center().y - 0.5, width, reference.center().y + 0.5)
    pin(draw, "topmetal1", "vss", 0, 0, 2, stage_box.bottom + 2)
    return draw


if __name__ == "__main__":
    blocks = error_amp(), ptat_bias(), bias_startup(), pass_stage()
    for drawing in blocks:
        drawing.write()
    ldo(*blocks).write()
