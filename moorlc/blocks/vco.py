"""The VCO laid out whole: tank spiral, varactors, pair, tail and buffers about one axis."""

import dataclasses

import klayout.db as db

from moorlc.draw import Sketch
from moorlc.primitives import cmim_array, current_mirror, guard_ring, rppd, spiral, varactor_array, xcp_pair
from moorlc.primitives.fingers import Row
from moorlc.tech import sg13g2

PORTS = ("VDD", "VSS", "VTUNE", "IBIAS", "OUTP", "OUTN")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
# Internal nets that the tran bench reads, labelled in the top cell under their names in the flattened schematic
PROBES = ("TP", "TN", "CS", "TAIL", "GBP", "GBN", "VBUF", "VVAR", "xvar_GP", "xvar_GN")

# FLOORPLAN (um)
FEED_SPACE = 2.0  # TopMetal2 between the feeds and the VDD crossing
CROSSING = 8.0  # width of the VDD crossing below the tank spiral
PAD = 3.0  # width of the tank taps on the varactor and buffer plates
GAP = 3.0  # between placed parts
PORT = 2.0  # length and width of a port stub at the block edge


@dataclasses.dataclass
class Vco:
    cell: db.Cell
    sketch: Sketch
    parts: dict  # name: box of each placed part in nm


def via_rules(tech, via):
    """(size, space, inset) in nm of a via's cuts in the metal above and below it.

    Via1 to Via4 take the space of an array of more than three rows and columns (V1.b1, Vn.b1), which
    holds for any array that a stack draws.
    """
    nm = tech.nm
    if via == "Via1":
        return nm(tech.rule("V1.a")), nm(tech.rule("V1.b1")), nm(max(tech.rule("V1.c1"), tech.rule("M2.c1")))
    if via == "TopVia1":
        return nm(tech.rule("TV1.a")), nm(tech.rule("TV1.b")), nm(max(tech.rule("TV1.c"), tech.rule("TV1.d")))
    if via == "TopVia2":
        return nm(tech.rule("TV2.a")), nm(tech.rule("TV2.b")), nm(max(tech.rule("TV2.c"), tech.rule("TV2.d")))
    return nm(tech.rule("V2.a")), nm(tech.rule("V2.b1")), nm(tech.rule("Mn.c1"))


def stack(sketch, box, low, high, net):
    """Metal from low to high on box, with as many cuts of each via between them as fit."""
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        sketch.box(METALS[index], box.left, box.bottom, box.right, box.top, net)
    for index in range(first, last):
        size, space, inset = via_rules(sketch.tech, VIAS[index])
        sketch.cuts(VIAS[index], size, space, box.left + inset, box.bottom + inset, box.right - inset, box.top - inset)


def boxes(sketch, layer, net):
    """Bounding box of every shape of net on layer."""
    found = db.Box()
    for shape in sketch.shapes:
        if shape.layer == (layer, "drawing") and shape.net == net:
            found += shape.region.bbox()
    if found.empty():
        raise ValueError(f"no {layer} shape on {net}")
    return found


def tallest(sketch, layer, net):
    """Bounding box of the tallest shape of net on layer, such as a spine among the runs that it feeds."""
    found = [shape.region.bbox() for shape in sketch.shapes if shape.layer == (layer, "drawing") and shape.net == net]
    if not found:
        raise ValueError(f"no {layer} shape on {net}")
    return max(found, key=lambda box: box.height())


def place(top, part, trans, rename):
    """Add part to top moved by trans. Nets and labels are renamed, except the inductor pins that the kit deck reads."""
    moved = part.transformed(trans, rename)
    for label, original in zip(moved.labels, part.labels):
        if label.layer[0] == "IND":
            label.text = original.text
    top.extend(moved)
    return moved


def box(left, bottom, right, top):
    return db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))


def buffer_device(tech, finger_width, fingers, length, gate, drain):
    """An open-drain sg13_lv_nmos with its sources on VSS, in a substrate ring. Origin at the Activ's lower left."""
    nm = tech.nm
    diffusions = ["VSS" if index % 2 == 0 else drain for index in range(fingers + 1)]
    row = Row(tech, nm(finger_width), nm(length), [gate] * fingers, diffusions, [drain, "VSS"], ["above"] * fingers)
    row.draw()
    rule, sketch = row.rule, row.sketch
    row.draw_tracks()
    bar = row.bars[("above", gate)]
    sketch.box("Metal2", *bar, gate)
    clearance = max(rule["pSD.j"], nm(0.4))
    inner = sketch.bbox(["Activ", "GatPoly", "Metal1", "Metal2"]).enlarged(clearance, clearance)
    ring = nm(0.5)
    outer = guard_ring.draw(sketch, inner, ring, "ptap", "VSS")
    # Sources to the ring on Metal2
    y = row.tracks["VSS"]
    sketch.box("Metal2", outer.left, y - row.track // 2, outer.right, y + row.track - row.track // 2, "VSS")
    for x in (outer.left + ring // 2, outer.right - ring // 2):
        half = rule["V1.a"] // 2
        sketch.box("Via1", x - half, y - half, x - half + rule["V1.a"], y - half + rule["V1.a"])
    return sketch, row, outer


def _tank_side(tech, vco_sizes, feed, plate, pad, crossing_bottom, pair_strap, edge):
    """The TP side: its feed and taps, the buffer with its coupling capacitor and bias resistor, and its VSS riser.

    The TN side is this sketch mirrored about the axis.
    """
    nm = tech.nm
    side = Sketch(tech)
    buffer = vco_sizes["buffer"]
    bias = vco_sizes["bias"]

    # FEED: TopMetal1 from the spiral to the tap, TopMetal2 from below the VDD crossing to the pair
    side.box("TopMetal1", feed.left, pad.bottom, feed.right, 0, "TP")
    feed_top = crossing_bottom - nm(FEED_SPACE)
    side.box("TopMetal2", feed.left, pair_strap.bottom - nm(2.0), feed.right, feed_top, "TP")
    size, space, inset = via_rules(tech, "TopVia2")
    side.cuts("TopVia2", size, space, feed.left + inset, pad.bottom + inset, feed.right - inset, feed_top - inset)
    side.label("TopMetal2", "TP", feed.center().x, feed_top - nm(1.0))

    # TAP on the varactor's capacitor plate, and the buffer's coupling capacitor beside it
    width = nm(buffer["capacitor"])
    clear = nm(2.0)  # TopMetal1 plates, over TM1.b
    mim_right = plate.left + nm(tech.rule("Mim.c")) - clear
    mim_top = plate.top - nm(tech.rule("Mim.c"))
    coupling = cmim_array.unit(side, mim_right - width, mim_top - width, width, width, "GBP", "TP")
    side.box("Metal5", coupling.bottom.right, coupling.bottom.bottom, plate.left, plate.top, "TP")
    strip = db.Box(coupling.bottom.left, plate.top, plate.right, pad.top)
    side.box("Metal5", strip.left, strip.bottom, strip.right, strip.top, "TP")
    side.box("TopMetal1", strip.left, pad.bottom, feed.right, pad.top, "TP")
    side.box("TopMetal2", strip.left, pad.bottom, feed.right, pad.top, "TP")
    for via in ("TopVia1", "TopVia2"):
        size, space, inset = via_rules(tech, via)
        side.cuts(via, size, space, strip.left + inset, pad.bottom + inset, strip.right - inset, pad.top - inset)

    # Coupling capacitor's top plate out to the left and down to Metal1, as in the varactor's coupling
    cut, cut_space = nm(tech.rule("TV1.a")), nm(tech.rule("TV1.b"))
    top_enclosure, landing_enclosure = nm(tech.rule("TV1.d")), nm(tech.rule("TV1.c"))
    keep = nm(tech.rule("Mim.c") + tech.rule("Mn.b") + tech.rule("Mim.d"))
    stack_width = 2 * cut + cut_space
    middle = coupling.mim.center().y
    reach = stack_width + 2 * top_enclosure
    low = middle - side.half(reach)
    left = coupling.mim.left - keep - stack_width - top_enclosure
    side.box("TopMetal1", left, low, coupling.mim.left, low + reach, "GBP")
    cuts = side.cuts("TopVia1", cut, cut_space, left + top_enclosure, low + top_enclosure,
                     coupling.mim.left - keep, low + reach - top_enclosure)
    landing = db.Box()
    for x, y in cuts:
        landing += db.Box(x, y, x + cut, y + cut)
    landing = landing.enlarged(landing_enclosure, landing_enclosure)
    stack(side, landing, "Metal1", "Metal5", "GBP")
    side.label("Metal5", "GBP", landing.center().x, landing.center().y)

    # BUFFER below the capacitor, its gate bar reached on Metal2 from the landing
    device, row, ring = buffer_device(tech, buffer["finger_width"], buffer["fingers"], buffer["length"], "GBP", "OUTP")
    ring_top = coupling.bottom.bottom - nm(GAP)
    shift = db.Vector(landing.left - ring.left, ring_top - ring.top)
    device = device.transformed(db.Trans(shift))
    side.extend(device)
    ring = ring.moved(shift)
    bar = db.Box(*row.bars[("above", "GBP")]).moved(shift)
    column = db.Box(landing.left, bar.bottom, landing.left + nm(0.5), landing.top)
    side.box("Metal2", column.left, column.bottom, column.right, column.top, "GBP")
    side.box("Metal2", column.left, bar.bottom, bar.right, bar.top, "GBP")

    # OUTP from the drain track to the block edge
    drain_y = row.tracks["OUTP"] + shift.y
    track = row.track
    side.box("Metal2", edge, drain_y - track // 2, min(row.vias["OUTP"]) + shift.x, drain_y + track - track // 2, "OUTP")
    side.label("Metal2", "OUTP", edge + nm(PORT) // 2, drain_y)

    # BIAS RESISTOR from VBUF up to the gate landing
    trial = rppd.draw(Sketch(tech), 0, 0, bias["width"], bias["length"], ("VBUF", "GBP"), vertical=True)
    x = ring.left - nm(GAP) - trial.footprint.right
    y = landing.center().y - trial.pads["GBP"].center().y
    resistor = rppd.draw(side, x, y, bias["width"], bias["length"], ("VBUF", "GBP"), vertical=True)
    gate_pad = resistor.pads["GBP"]
    side.box("Metal1", gate_pad.left, gate_pad.bottom, landing.right, gate_pad.top, "GBP")

    return side, resistor, ring


def draw(sizes, vco_sizes, tech=None):
    """The VCO as a Sketch and the boxes of its parts in nm. Sizes as SIZES and VCO_SIZES in moorlc/cells.py.

    The tank spiral sits on top with its axis on x = 0 and its ring's outer edge on y = 0. The varactors,
    the pair, and the tail spiral follow down that axis, with the buffers mirrored on either side.
    """
    tech = tech or sg13g2()
    nm = tech.nm
    top = Sketch(tech)
    parts = {}
    swap = {"TP": "TN", "GBP": "GBN", "OUTP": "OUTN", "xvar_GP": "xvar_GN"}

    def move(dx, dy, flip=False):
        return db.Trans(db.Trans.M0 if flip else db.Trans.R0, db.Vector(dx, dy))

    # TANK SPIRAL
    tank, _ = spiral.draw(**sizes["spiral_tank"])
    tank = place(top, tank, move(0, -tank.bbox().bottom), {"LA": "TP", "LB": "TN", "LC": "VDD"})
    parts["spiral_tank"] = tank.bbox()
    feed = boxes(tank, "TopMetal1", "TP")
    centre_tap = boxes(tank, "TopMetal2", "VDD")
    tank_ring = boxes(tank, "Metal1", "VSS")

    # TAIL SPIRAL, mirrored so that its feeds point up the axis. A turn would put LA right of LB, and the kit
    # deck numbers the pins from left to right.
    tail, _ = spiral.draw(**sizes["spiral_tail"])
    tail_top = nm(-115.0)
    tail = place(top, tail, move(0, tail_top + tail.bbox().bottom, True), {"LA": "TAIL", "LB": "CS"})
    parts["spiral_tail"] = tail.bbox()
    edge_left = tail.bbox().left
    tail_ring = boxes(tail, "Metal1", "VSS")
    trunk = tail_ring.top - nm(0.5)  # inner edge of the tail spiral's ring, which must not be crossed

    # VDD crossing below the tank spiral, and VDD down the left edge to the bias dividers
    crossing_top = -nm(FEED_SPACE)
    crossing_bottom = crossing_top - nm(CROSSING)
    top.box("TopMetal2", centre_tap.left, crossing_top, centre_tap.right, 0, "VDD")
    top.box("TopMetal2", edge_left, crossing_bottom, -feed.left + nm(FEED_SPACE) + nm(4.0), crossing_top, "VDD")
    supply = db.Box(edge_left, nm(-108.0), edge_left + nm(4.0), crossing_top)
    top.box("TopMetal2", supply.left, supply.bottom, supply.right, supply.top, "VDD")
    top.label("TopMetal2", "VDD", edge_left + nm(PORT) // 2, (crossing_top + crossing_bottom) // 2)

    # VARACTORS, their capacitor plates 2 um under the tank taps
    varactor, _ = varactor_array.draw(**sizes["varactor_coupled"])
    axis = tallest(varactor, "Metal3", "VTUNE").center().x
    pad = db.Box(0, crossing_bottom - nm(8.0) - nm(PAD), 0, crossing_bottom - nm(8.0))
    mim_top = pad.bottom - nm(2.0)
    varactor = place(top, varactor, move(-axis, mim_top - boxes(varactor, "TopMetal1", "GP").top),
                     {"VP": "TP", "VN": "TN", "VB": "VVAR", "GP": "xvar_GP", "GN": "xvar_GN"})
    parts["varactor_coupled"] = varactor.bbox()
    plate = boxes(varactor, "Metal5", "TP")
    spine = tallest(varactor, "Metal3", "VTUNE")
    varactor_ring = boxes(varactor, "Metal1", "VSS")
    bias_strap = boxes(varactor, "Metal1", "VVAR")
    gate = boxes(varactor, "Metal5", "xvar_GP").center()  # the landing of the coupling capacitor's top plate
    top.label("Metal5", "xvar_GP", gate.x, gate.y)
    top.label("Metal5", "xvar_GN", -gate.x, gate.y)

    # VTUNE up the axis from the varactors' spine and out to the left edge, crossing both tank feeds
    tune = db.Box(edge_left, crossing_bottom - nm(4.0), -feed.left + nm(FEED_SPACE), crossing_bottom - nm(3.0))
    top.box("Metal3", spine.left, spine.top - nm(0.5), spine.right, tune.top, "VTUNE")
    top.box("Metal4", tune.left, tune.bottom, tune.right, tune.top, "VTUNE")
    stack(top, db.Box(spine.left, tune.bottom, spine.right, tune.top), "Metal3", "Metal4", "VTUNE")
    top.label("Metal4", "VTUNE", edge_left + nm(PORT) // 2, tune.center().y)

    # PAIR below the varactors
    pair, _, _ = xcp_pair.draw(**sizes["xcp_pair"])
    centre_x = (boxes(pair, "Metal3", "DA").center().x + boxes(pair, "Metal3", "DB").center().x) // 2
    pair_top = varactor.bbox().bottom - nm(4.0)
    pair = place(top, pair, move(-centre_x, pair_top - pair.bbox().top), {"DA": "TP", "DB": "TN"})
    parts["xcp_pair"] = pair.bbox()
    drain = boxes(pair, "Metal3", "TP")
    sources = boxes(pair, "Metal3", "CS")
    pair_ring = boxes(pair, "Metal1", "VSS")

    # Tank feeds down to Metal4 beside the pair, and across to its drain spines
    other = boxes(pair, "Metal3", "TN")
    level = (max(drain.bottom, other.bottom) + min(drain.top, other.top)) // 2
    strap = db.Box(drain.left, level - nm(0.5), drain.right, level + nm(0.5))
    side, resistor, buffer_ring = _tank_side(tech, vco_sizes, feed, plate, db.Box(plate.left, pad.bottom, feed.right, pad.top),
                                             crossing_bottom, strap, edge_left)
    landing = db.Box(feed.left, strap.bottom - nm(2.0), feed.right, strap.top + nm(2.0))
    stack(side, landing, "Metal4", "TopMetal2", "TP")
    side.box("Metal4", landing.right, strap.bottom, drain.right, strap.top, "TP")
    stack(side, strap, "Metal3", "Metal4", "TP")
    # moorlc.wiring measures the pair's paths along these, so that they follow the pair as drawn
    parts["wiring: TP landing"], parts["wiring: TP strap"] = landing, strap

    # VSS: the varactors' ring to the buffer's ring, and the buffer's ring down a Metal3 riser to the tail ring
    middle = (max(varactor_ring.bottom, buffer_ring.bottom) + min(varactor_ring.top, buffer_ring.top)) // 2
    side.box("Metal1", buffer_ring.right - nm(0.5), middle - nm(0.5), varactor_ring.left + nm(0.5), middle + nm(0.5), "VSS")
    # The riser meets the buffer's ring at its top corner, clear of OUTP on Metal2
    corner = buffer_ring.top
    riser = db.Box(resistor.footprint.left - nm(GAP) - nm(2.0), trunk, resistor.footprint.left - nm(GAP), corner + nm(1.5))
    side.box("Metal1", riser.left, corner - nm(0.5), buffer_ring.left + nm(0.5), corner, "VSS")
    stack(side, db.Box(riser.left, corner - nm(0.5), riser.right, corner + nm(1.5)), "Metal1", "Metal3", "VSS")
    side.box("Metal3", riser.left, riser.bottom, riser.right, riser.top, "VSS")
    stack(side, db.Box(riser.left, trunk, riser.right, trunk + nm(2.0)), "Metal1", "Metal3", "VSS")

    # VBUF from each bias resistor down under the pair
    vbuf_y = pair_ring.bottom - nm(2.0)
    vbuf_pad = resistor.pads["VBUF"]
    side.box("Metal2", vbuf_pad.left, vbuf_y - nm(0.25), vbuf_pad.right, vbuf_pad.top, "VBUF")
    size, space, inset = via_rules(tech, "Via1")
    side.cuts("Via1", size, space, vbuf_pad.left + inset, vbuf_pad.bottom, vbuf_pad.right - inset, vbuf_pad.top)

    top.extend(side)
    top.extend(side.mirrored(0, swap))
    top.box("Metal2", vbuf_pad.left, vbuf_y - nm(0.25), -vbuf_pad.left, vbuf_y + nm(0.25), "VBUF")
    top.label("Metal2", "VBUF", 0, vbuf_y)

    # VSS ties: the tank spiral's ring to the varactors' ring, and the pair's ring to the tail spiral's ring
    top.box("Metal1", -nm(1.0), varactor_ring.top - nm(0.5), nm(1.0), tank_ring.bottom + nm(0.5), "VSS")
    top.box("Metal1", -nm(1.0), trunk, nm(1.0), pair_ring.bottom + nm(0.5), "VSS")

    # COMMON SOURCE: both source spines to Metal4, down the axis and onto the tail spiral on TopMetal2
    cs_strap = db.Box(sources.left, strap.bottom - nm(2.0), sources.right, strap.bottom - nm(1.2))
    top.box("Metal4", cs_strap.left, cs_strap.bottom, cs_strap.right, cs_strap.top, "CS")
    for x in (sources.left, sources.right - nm(0.38)):
        stack(top, db.Box(x, cs_strap.bottom, x + nm(0.38), cs_strap.top), "Metal3", "Metal4", "CS")
        if sources.bottom > cs_strap.top:  # a pair of shorter fingers ends above the strap: Metal3 up into its spine
            top.box("Metal3", x, cs_strap.top, x + nm(0.38), sources.bottom + nm(0.38), "CS")
    # the left spine's stack, along which moorlc.wiring measures the common source
    parts["wiring: CS strap"], parts["wiring: CS via"] = cs_strap, db.Box(sources.left, cs_strap.bottom, sources.left + nm(0.38), cs_strap.top)
    cs_feed = boxes(tail, "TopMetal2", "CS")
    turn = vbuf_y - nm(3.0)
    top.box("Metal4", -nm(0.5), turn - nm(2.0), nm(0.5), cs_strap.top, "CS")
    top.box("Metal4", min(cs_feed.left, -nm(0.5)), turn - nm(2.0), max(cs_feed.right, nm(0.5)), turn, "CS")
    stack(top, db.Box(cs_feed.left, turn - nm(4.0), cs_feed.right, turn), "Metal4", "TopMetal2", "CS")
    top.box("TopMetal2", cs_feed.left, tail_top, cs_feed.right, turn, "CS")
    top.label("Metal4", "CS", 0, cs_strap.center().y)

    # TAIL MIRROR left of the axis and SHUNT CAPACITOR right of it
    mirror, _, _ = current_mirror.draw(**sizes["mirror_n"])
    shelf = vbuf_y - nm(GAP)
    mirror = place(top, mirror, move(-nm(12.0) - mirror.bbox().right, shelf - mirror.bbox().top), {"IN": "IBIAS", "OUT": "TAIL"})
    parts["mirror_n"] = mirror.bbox()
    shunt, _, _ = cmim_array.draw(**sizes["cmim_array"])
    shunt = place(top, shunt, move(nm(12.0) - shunt.bbox().left, shelf - shunt.bbox().top), {"TOP": "TAIL", "BOTTOM": "VSS"})
    parts["cmim_array"] = shunt.bbox()

    # TAIL: the mirror's output spine and the tail spiral's feed onto TopMetal1, across to the shunt's top plate
    outputs = boxes(mirror, "Metal3", "TAIL")
    output_y = outputs.center().y
    tail_line = db.Box(outputs.right + nm(1.5), output_y - nm(2.0), boxes(shunt, "TopMetal1", "TAIL").left + nm(1.0), output_y + nm(2.0))
    stack(top, db.Box(outputs.right - nm(0.38), output_y - nm(0.5), outputs.right, output_y + nm(0.5)), "Metal3", "Metal4", "TAIL")
    top.box("Metal4", outputs.right - nm(0.38), output_y - nm(0.5), tail_line.left + nm(2.0), output_y + nm(0.5), "TAIL")
    stack(top, db.Box(tail_line.left, tail_line.bottom, tail_line.left + nm(2.0), tail_line.top), "Metal4", "TopMetal1", "TAIL")
    top.box("TopMetal1", tail_line.left, tail_line.bottom, tail_line.right, tail_line.top, "TAIL")
    tail_feed = boxes(tail, "TopMetal2", "TAIL")
    top.box("TopMetal2", tail_feed.left, tail_top, tail_feed.right, tail_line.top, "TAIL")
    stack(top, db.Box(tail_feed.left, tail_line.bottom, tail_feed.right, tail_line.top), "TopMetal1", "TopMetal2", "TAIL")
    top.label("TopMetal1", "TAIL", tail_line.left + nm(1.0), output_y)

    # The shunt's bottom plate to VSS at its right edge, and the mirror's ring down to the tail ring
    plate_right = boxes(shunt, "Metal5", "VSS").right
    shunt_tie = db.Box(plate_right - nm(0.5), output_y - nm(2.0), plate_right + nm(2.0), output_y + nm(2.0))
    stack(top, shunt_tie, "Metal1", "Metal5", "VSS")
    top.box("Metal1", shunt_tie.left, trunk, shunt_tie.right, shunt_tie.top, "VSS")

    # IBIAS from the mirror's input spine to the left edge
    inputs = boxes(mirror, "Metal3", "IBIAS")
    bias_y = output_y - nm(6.0)
    top.box("Metal4", edge_left, bias_y - nm(0.5), inputs.left + nm(0.38), bias_y + nm(0.5), "IBIAS")
    stack(top, db.Box(inputs.left, bias_y - nm(0.5), inputs.left + nm(0.38), bias_y + nm(0.5)), "Metal3", "Metal4", "IBIAS")
    top.label("Metal4", "IBIAS", edge_left + nm(PORT) // 2, bias_y)

    # BIAS DIVIDERS below the mirror: VDD to VVAR to VSS above, VDD to VBUF to VSS below
    width = vco_sizes["bias"]["width"]
    start = supply.right + nm(GAP)
    rows, grounds = {}, {}
    for row_y, (upper, lower, net) in ((mirror.bbox().bottom - nm(4.0), (vco_sizes["varactor_bias"]["upper"], vco_sizes["varactor_bias"]["lower"], "VVAR")),
                                       (mirror.bbox().bottom - nm(13.0), (vco_sizes["bias"]["upper"], vco_sizes["bias"]["lower"], "VBUF"))):
        high = rppd.draw(top, start, row_y, width, upper, ("VDD", net))
        low = rppd.draw(top, high.footprint.right + nm(1.0) - (rppd.draw(Sketch(tech), 0, 0, width, lower).footprint.left), row_y, width, lower, (net, "VSS"))
        join = db.Box(high.pads[net].left, row_y, low.pads[net].right, row_y + nm(width))
        top.box("Metal1", join.left, join.bottom, join.right, join.top, net)
        stack(top, db.Box(supply.left, row_y - nm(1.0), supply.right, row_y + nm(1.5)), "Metal1", "TopMetal2", "VDD")
        top.box("Metal1", supply.right, row_y, high.pads["VDD"].right, row_y + nm(width), "VDD")
        ground = grounds[net] = low.pads["VSS"]
        top.box("Metal1", ground.left, trunk, ground.right, ground.top, "VSS")

        # Divider taps up on Metal2
        tap = db.Box(join.center().x - nm(0.25), row_y, join.center().x + nm(0.25), row_y + nm(width))
        size, space, inset = via_rules(tech, "Via1")
        top.cuts("Via1", size, space, tap.left + inset, tap.bottom + inset, tap.right - inset, tap.top - inset)
        rows[net] = tap

    # VVAR up to the varactors' bias strap, VBUF up to the line under the pair
    tap = rows["VVAR"]
    level = bias_strap.bottom + nm(0.25)  # the strap is 0.5 um high along the varactors' bottom edge
    top.box("Metal2", tap.left, tap.bottom, tap.right, level + nm(0.25), "VVAR")
    reach = bias_strap.left + nm(1.0)
    top.box("Metal2", tap.left, level - nm(0.25), reach, level + nm(0.25), "VVAR")
    top.cuts("Via1", size, space, reach - nm(0.5) + inset, level - nm(0.25) + inset, reach - inset, level + nm(0.25) - inset)
    top.label("Metal2", "VVAR", tap.center().x, level)
    tap = rows["VBUF"]
    top.box("Metal2", tap.left, tap.bottom, tap.right, vbuf_y + nm(0.25), "VBUF")
    top.box("Metal2", tap.left, vbuf_y - nm(0.25), vbuf_pad.right, vbuf_y + nm(0.25), "VBUF")

    # The mirror's ring down to the divider's VSS end, and the VSS port on the tail spiral's ring
    ground = grounds["VVAR"]
    mirror_ring = boxes(mirror, "Metal1", "VSS")
    top.box("Metal1", ground.left, ground.top, ground.right, mirror_ring.bottom + nm(0.5), "VSS")
    top.label("Metal1", "VSS", tail_ring.left + nm(0.25), tail_top - nm(20.0))
    return top, parts


def generate(layout, name, sizes, vco_sizes):
    """Write the VCO into a new cell of layout."""
    sketch, parts = draw(sizes, vco_sizes)
    return Vco(sketch.write(layout, name), sketch, parts)
