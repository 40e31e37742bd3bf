# Row, tap, resistor and via helpers that every drawn cell of the LDO shares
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
