"""Inversion-mode sg13_lv_nmos varactors in two mirror-symmetric halves, one for each tank side, in a substrate ring."""

import dataclasses

import klayout.db as db

from moorlc.draw import Sketch
from moorlc.tech import sg13g2

from . import cmim_array, guard_ring, rppd
from .fingers import Row
from .sizes import check_count, check_fingers

SWAP = {"VP": "VN", "GP": "GN"}

# Coupling capacitor and bias resistor of each half, in um. The cap_cmim is 1.00 pF, near 8 times the
# largest capacitance of the default half (128.6 fF on the tt schematic bench), and the rppd is 20.5 kOhm,
# so the bias network's corner 1 / (2 pi R C) is 7.8 MHz, far under 20 GHz.
COUPLING = {"capacitor_width": 25.8, "capacitor_length": 25.8, "resistor_width": 0.5, "resistor_length": 40.0}
LANDING_ROWS = 6  # TopVia1 rows from the coupling capacitor's top plate down to the gate spine, two cuts a row


@dataclasses.dataclass
class Varactor:
    cell: db.Cell
    sketch: Sketch


def _check(tech, finger_width, fingers, rows, length, dummies, ring_width):
    check_count("fingers per row", fingers)
    check_count("rows per half", rows)
    check_fingers(tech, finger_width, length, ring_width, dummies)


def coupling_sizes(coupling, tech=None):
    """The coupling sizes in um, the defaults filled in, checked against the rules."""
    tech = tech or sg13g2()
    if not isinstance(coupling, dict):
        raise ValueError(f"coupling must be a dict of sizes in um, not {coupling!r}")
    unknown = sorted(set(coupling) - set(COUPLING))
    if unknown:
        raise ValueError(f"coupling has no size {', '.join(unknown)} (it takes {', '.join(COUPLING)})")
    sizes = COUPLING | coupling
    try:
        cmim_array.check_unit(tech, sizes["capacitor_width"], sizes["capacitor_length"])
    except ValueError as error:
        raise ValueError(f"coupling capacitor: {error}") from None
    try:
        rppd.resistance(sizes["resistor_width"], sizes["resistor_length"], tech)
    except ValueError as error:
        raise ValueError(f"bias resistor: {error}") from None
    return sizes


def _half(tech, width, length, fingers, rows, dummies, gate):
    """The VP half: rows of fingers stacked upwards, gates contacted at both ends. Returns the sketch and rows."""
    sketch = Sketch(tech)
    placed = []
    bottom = 0
    for _ in range(rows):
        gates = ["VTUNE"] * dummies + [gate] * fingers + ["VTUNE"] * dummies
        row = Row(tech, width, length, gates, ["VTUNE"] * (len(gates) + 1), ["VTUNE"], ["both"] * len(gates))
        row.draw()
        rule = row.rule
        low = row.bar_span("below")[0]
        shift = bottom - low
        placed.append((row, shift))
        for shape in row.sketch.shapes:
            shape.region.move(0, shift)
        sketch.extend(row.sketch)
        bottom = row.bar_span("above")[1] + shift + max(rule["M1.b"], rule["M2.b"], rule["Gat.b"] + rule["Cnt.d"])
        bottom += -bottom % 10
    return sketch, placed


def _couple(tech, rule, sizes, outer, axis, spine_x, spine_bottom, middle):
    """The GP half's coupling capacitor left of the ring and its bias resistor below it, as a Sketch."""
    nm = tech.nm
    sketch = Sketch(tech)
    clearance = max(rule["pSD.j"], nm(0.4))
    via, half_via, endcap = rule["V2.a"], rule["V2.a"] // 2, rule["M2.c1"]
    spine = 2 * via
    cut, cut_space = nm(tech.rule("TV1.a")), nm(tech.rule("TV1.b"))
    top_enclosure, landing_enclosure = nm(tech.rule("TV1.d")), nm(tech.rule("TV1.c"))

    # CAPACITOR
    # Magic's IHP deck keeps TopVia1 MIM.c + MIM.d + M5.b (1.17 um) from a MIM contact
    keep = nm(tech.rule("Mim.c") + tech.rule("Mn.b") + tech.rule("Mim.d"))
    width, length = nm(sizes["capacitor_width"]), nm(sizes["capacitor_length"])
    stack = 2 * cut + cut_space
    right = outer.left - clearance - top_enclosure - stack - keep
    bottom = middle - sketch.half(length)
    # The bottom plate is put on the tank port because its Metal5 has the larger capacitance to the substrate.
    # The tank takes that in its own capacitance, while on the gate node it would divide the coupled swing.
    plate = cmim_array.unit(sketch, right - width, bottom, width, length, "GP", "VP").bottom
    sketch.label("Metal5", "VP", plate.left + nm(tech.rule("Mim.c")) // 2, middle)

    # Top plate down to the gate spine
    # The landing is as tall as the gate spine allows: a 2 by 2 stack cost 2.5 ohm of the gate path.
    reach = min(length, LANDING_ROWS * cut + (LANDING_ROWS - 1) * cut_space + 2 * top_enclosure)
    low, high = middle - sketch.half(reach), middle - sketch.half(reach) + reach
    sketch.box("TopMetal1", right, low, right + keep + stack + top_enclosure, high, "GP")
    cuts = sketch.cuts("TopVia1", cut, cut_space, right + keep, low + top_enclosure, right + keep + stack, high - top_enclosure)
    landing = db.Box()
    for x, y in cuts:
        landing += db.Box(x, y, x + cut, y + cut)
    landing = landing.enlarged(landing_enclosure, landing_enclosure)
    for metal, net in (("Metal5", "GP"), ("Metal4", None), ("Metal3", "GP")):
        sketch.box(metal, landing.left, landing.bottom, landing.right, landing.top, net)
    for level in (4, 3):
        size, space, inset = (nm(tech.rule(name)) for name in (f"V{level}.a", f"V{level}.b", f"M{level}.c1"))
        sketch.cuts(f"Via{level}", size, space, landing.left + inset, landing.bottom + inset, landing.right - inset, landing.top - inset)
    sketch.box("Metal3", landing.right, landing.bottom, spine_x + spine // 2, landing.top, "GP")

    # RESISTOR
    # A trial resistor at the origin gives the offsets of its footprint
    resistor_width, resistor_length = sizes["resistor_width"], sizes["resistor_length"]
    trial = rppd.draw(Sketch(tech), 0, 0, resistor_width, resistor_length, ("VB", "GP")).footprint
    x = axis - clearance - trial.right
    y = plate.bottom - clearance - trial.top
    resistor = rppd.draw(sketch, x, y, resistor_width, resistor_length, ("VB", "GP"))

    # Gate spine to the resistor: Metal3 below the ring, then Metal2 down to the pad
    pad = resistor.pads["GP"].center()
    drop = outer.bottom - clearance - spine // 2
    sketch.box("Metal3", spine_x - spine // 2, drop - spine // 2, spine_x + spine - spine // 2, spine_bottom, "GP")
    sketch.box("Metal3", spine_x - spine // 2, drop - spine // 2, pad.x + half_via + endcap, drop + spine - spine // 2, "GP")
    sketch.box("Via2", pad.x - half_via, drop - half_via, pad.x - half_via + via, drop - half_via + via)
    sketch.box("Metal2", pad.x - half_via - endcap, pad.y - half_via - endcap, pad.x - half_via + via + endcap,
               drop - half_via + via + endcap, "GP")
    sketch.box("Via1", pad.x - rule["V1.a"] // 2, pad.y - rule["V1.a"] // 2, pad.x - rule["V1.a"] // 2 + rule["V1.a"],
               pad.y - rule["V1.a"] // 2 + rule["V1.a"])

    # VB strap under the resistor, up to the axis
    vb = resistor.pads["VB"]
    strap_top = resistor.footprint.bottom
    strap_bottom = strap_top - nm(resistor_width)
    sketch.box("Metal1", vb.left, strap_bottom, vb.right, vb.top, "VB")
    sketch.box("Metal1", vb.left, strap_bottom, axis, strap_top, "VB")
    return sketch, (strap_bottom + strap_top) // 2


def _vias_in(sketch, box):
    """Centre x of each Via1 cut of sketch inside box."""
    return sorted(shape.region.bbox().center().x for shape in sketch.shapes
                  if shape.layer == ("Via1", "drawing") and box.contains(shape.region.bbox().center()))


def _strapped(sketch, rule, left, bottom, right, top, net, xs):
    """A Metal2 run with Metal3 over it and a Via2 on each Via1 under it, at xs.

    The tank's current reaches every finger through these runs, so each carries a second metal. The Metal3 joins
    its spine directly, which spares the single Via2 that fed each run before.
    """
    half = rule["V2.a"] // 2
    sketch.box("Metal2", left, bottom, right, top, net)
    sketch.box("Metal3", left, bottom, right, top, net)
    middle = (bottom + top) // 2
    for x in xs:
        sketch.box("Via2", x - half, middle - half, x - half + rule["V2.a"], middle - half + rule["V2.a"])


def draw(finger_width=2.0, fingers=20, rows=2, length=0.13, dummies=1, ring_width=0.5, coupling=None, tech=None):
    """The array as a Sketch. Sizes in um; fingers and rows of each half, dummies per row end.

    With coupling (a dict of sizes in um, see COUPLING), each half's gates are a node of their own (GP, GN),
    coupled to the tank port through a cap_cmim and biased from VB through an rppd.
    """
    tech = tech or sg13g2()
    _check(tech, finger_width, fingers, rows, length, dummies, ring_width)
    sizes = None if coupling is None else coupling_sizes(coupling, tech)
    gate = "VP" if sizes is None else "GP"
    nm = tech.nm
    sketch, placed = _half(tech, nm(finger_width), nm(length), fingers, rows, dummies, gate)
    row = placed[0][0]
    rule = row.rule

    # VP spine at the outer side, VTUNE spine on the axis between the halves
    spine, spine_space = 2 * rule["V2.a"], 2 * rule["V2.b"]
    half_via = rule["V2.a"] // 2
    endcap = half_via + rule["M2.c1"]
    extent = sketch.bbox(["Activ", "GatPoly", "Metal1"])
    gate_x = extent.left - spine_space - spine // 2
    axis = extent.right + spine_space + spine // 2
    gate_ys, tune_ys = [], []
    for placed_row, shift in placed:
        for side in ("above", "below"):
            left, bottom, right, top = placed_row.bars[(side, gate)]
            bar = db.Box(left, bottom + shift, right, top + shift)
            _strapped(sketch, rule, gate_x - endcap, bottom + shift, right, top + shift, gate, _vias_in(placed_row.sketch, bar))
            gate_ys.append((bottom + top) // 2 + shift)
        y = placed_row.tracks["VTUNE"] + shift
        xs = placed_row.vias["VTUNE"]
        _strapped(sketch, rule, min(xs) - endcap, y - placed_row.track // 2, axis + endcap, y + placed_row.track - placed_row.track // 2,
                  "VTUNE", xs)
        tune_ys.append(y)
    for x, ys, net in ((gate_x, gate_ys, gate), (axis, tune_ys, "VTUNE")):
        for y in ys:
            sketch.box("Via2", x - half_via, y - half_via, x - half_via + rule["V2.a"], y - half_via + rule["V2.a"])
        sketch.box("Metal3", x - spine // 2, min(ys) - half_via - rule["M3.c1"], x + spine - spine // 2, max(ys) + half_via + rule["M3.c1"], net)
    middle = (min(gate_ys) + max(gate_ys)) // 2
    if sizes is None:
        sketch.label("Metal3", "VP", gate_x, middle)

    whole = Sketch(tech)
    whole.extend(sketch)
    whole.extend(sketch.mirrored(2 * axis, SWAP))
    whole.label("Metal3", "VTUNE", axis, (min(tune_ys) + max(tune_ys)) // 2)

    clearance = max(rule["pSD.j"], nm(0.4))
    inner = whole.bbox(["Activ", "GatPoly", "Metal1", "Metal2", "Metal3"]).enlarged(clearance, clearance)
    outer = guard_ring.draw(whole, inner, nm(ring_width), "ptap", "VSS")

    if sizes is not None:
        spine_bottom = min(gate_ys) - half_via - rule["M3.c1"]
        coupled, strap_y = _couple(tech, rule, sizes, outer, axis, gate_x, spine_bottom, middle)
        whole.extend(coupled)
        whole.extend(coupled.mirrored(2 * axis, SWAP))
        whole.label("Metal1", "VB", axis, strap_y)
    return whole, outer


def generate(layout, name="varactor_array", **sizes):
    """Write the array into a new cell of layout. Nothing is written when a size is refused."""
    sketch, _ = draw(**sizes)
    return Varactor(sketch.write(layout, name), sketch)
