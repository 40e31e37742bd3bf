# The top cell ldo: the blocks placed, the gate, sense and supply lines, and the ports
import pya

from rows import Drawing, vias


TOP_LAYERS = {"metal2_pin": (10, 2), "metal3_pin": (30, 2), "metal4_pin": (50, 2), "topmetal1_label": (126, 25),
              "topmetal1_pin": (126, 2)}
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


def ldo(amp, bias, startup, stage, shift):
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

    # level_shift right of bias_startup, its inputs and dvdd down to the bottom edge
    shift_trans = pya.DTrans(pya.DVector(round(startup_box.right + 6, 2), ROW))
    shift_box = block(draw, shift, shift_trans)

    def at(trans, source, name):
        return trans * label_at(source, name)[0]

    # vdd of level_shift up to the Metal5 strap, vss across the gap to the ground bar
    shift_supply = shift_trans * port(shift, "vdd")
    x0 = shift_box.right - 6
    stack(draw, "metal2", "metal5", x0, shift_supply.bottom, x0 + 5, shift_supply.top)
    draw.box("metal5", x0, shift_supply.bottom, x0 + 5, strap_y)
    shift_ground = shift_trans * port(shift, "vss")
    jog = startup_box.right + 2
    draw.box("metal2", startup_box.right - 1, ground.bottom, jog + 1, ground.top)
    draw.box("metal2", jog, ground.bottom, jog + 1, shift_ground.top)
    draw.box("metal2", jog, shift_ground.bottom, shift_box.left + 1, shift_ground.top)

    # controls: pd_h and pd_b to both bias blocks, shedN_b to the tail switches, ok_h back
    tracks = {"pd_h": 79, "pd_b": 81, "shed1_b": 83, "shed2_b": 85, "shed0_b": 87}
    sinks = {"pd_h": [at(bias_trans, bias, "pd_h"), at(startup_trans, startup, "pd_h")],
             "pd_b": [at(bias_trans, bias, "pd_b"), at(startup_trans, startup, "pd_b")],
             "shed0_b": [at(amp_trans, amp, "on0")], "shed1_b": [at(amp_trans, amp, "on1")],
             "shed2_b": [at(amp_trans, amp, "on2")]}
    for net, y in tracks.items():
        ends = [at(shift_trans, shift, net)] + sinks[net]
        for point in ends:
            lower = "metal2" if point.y > y else "metal3"
            pad(draw, lower, "metal4", point.x, point.y)
            draw.box("metal4", point.x - 0.3, min(point.y, y) - 0.3, point.x + 0.3, max(point.y, y) + 0.3)
            pad(draw, "metal4", "metal5", point.x, y)
        xs = [point.x for point in ends]
        draw.box("metal5", min(xs) - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3)
    ok_y = 50
    ends = [at(startup_trans, startup, "ok_h"), at(shift_trans, shift, "ok_h")]
    for point in ends:
        pad(draw, "metal3", "metal4", point.x, point.y)
        draw.box("metal4", point.x - 0.3, point.y - 0.3, point.x + 0.3, ok_y + 0.3)
        pad(draw, "metal4", "metal5", point.x, ok_y)
    draw.box("metal5", ends[0].x - 0.3, ok_y - 0.3, ends[1].x + 0.3, ok_y + 0.3)

    # ports, in the schematic's order
    pin(draw, "topmetal1", "vdd", width - 2, bus.bottom, width, bus.top)
    pin(draw, "topmetal1", "vout", output.left + 1.5, height - 2, output.right, height)
    pin(draw, "metal4", "vsense", 0, sense.center().y - 0.5, 2, sense.center().y + 0.5)
    pin(draw, "metal4", "vref", width - 2, reference.center().y - 0.5, width, reference.center().y + 0.5)
    pin(draw, "topmetal1", "vss", 0, 0, 2, stage_box.bottom + 2)
    logic = shift_trans * port(shift, "dvdd")
    draw.box("metal2", x0, 0, x0 + 4, logic.top)
    pin(draw, "metal2", "dvdd", x0, 0, x0 + 4, 1)
    for name in ["pd", "shed0", "shed1", "shed2", "bias_ok"]:
        x = at(shift_trans, shift, name).x
        draw.box("metal3", x - 0.15, 0, x + 0.15, shift_box.bottom + 0.5)
        draw.box("metal3", x - 0.5, 0, x + 0.5, 1)
        pin(draw, "metal3", name, x - 0.5, 0, x + 0.5, 1)
    return draw
