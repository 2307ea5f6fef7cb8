"""The charge pump laid out whole: NMOS mirrors below, the PMOS mirror above, switches and inverter beside them."""

import dataclasses
import math

import klayout.db as db

from moorlc.draw import Sketch
from moorlc.primitives import current_mirror, guard_ring
from moorlc.primitives.fingers import Row
from moorlc.primitives.sizes import check_count, check_fingers
from moorlc.tech import DBU, sg13g2

PORTS = ("VDD", "VSS", "IREF", "UP", "DN", "OUT")
MIRROR_KINDS = {"sink": "n", "feed": "n", "source": "p"}
DEVICES = ("switch_n", "switch_p", "inverter_n", "inverter_p")
INTERNAL = ("NS", "PB", "PS", "UPB")  # labelled too, so that the extracted netlist keeps their names

# FLOORPLAN (um)
GAP = 1.0  # between the tap rings of neighbouring parts
CHANNEL = 3.0  # between the NMOS and the PMOS row, for the wires that cross over
COLUMN = 1.5  # pitch of the Metal3 columns between the switches and the inverter
WIRE = 0.4  # width of the wires between parts
BUS = 1.0  # width of the supply buses on Metal1 along the bottom and top edges
RING = 0.5  # Activ width of every tap ring


@dataclasses.dataclass
class ChargePump:
    cell: db.Cell
    sketch: Sketch
    parts: dict  # name: outer box of each part's tap ring in nm


def boxes(sketch, layer, net):
    """Boxes of the merged shapes of net on layer, bottom to top and left to right."""
    region = db.Region()
    for shape in sketch.shapes:
        if shape.layer == (layer, "drawing") and shape.net == net:
            region += shape.region
    found = sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: (box.bottom, box.left))
    if not found:
        raise ValueError(f"no {layer} shape on {net}")
    return found


def check(tech, sizes):
    missing = [role for role in (*MIRROR_KINDS, *DEVICES) if role not in sizes]
    if missing:
        raise ValueError(f"charge pump sizes lack {', '.join(missing)}")
    for role, kind in MIRROR_KINDS.items():
        if sizes[role].get("kind") != kind:
            raise ValueError(f"the {role} mirror must be of kind {kind!r}, not {sizes[role].get('kind')!r}")
    for role in DEVICES:
        keys = set(sizes[role])
        if keys != {"finger_width", "fingers", "length"}:
            raise ValueError(f"{role} sizes must be finger_width, fingers and length, not {', '.join(sorted(keys))}")
        try:
            check_count("fingers", sizes[role]["fingers"])
            check_fingers(tech, sizes[role]["finger_width"], sizes[role]["length"], RING, 0)
        except ValueError as error:
            raise ValueError(f"{role}: {error}") from None


def device(tech, kind, finger_width, fingers, length, gate, drain, source, side):
    """One sg13_lv_nmos or sg13_lv_pmos row with its gates contacted on one side, in a tap ring of its own.

    The origin is the Activ's lower left. A source on the ring's net is strapped to the ring on Metal2.
    """
    nm = tech.nm
    rail, ring_kind = current_mirror.KINDS[kind]
    diffusions = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    row = Row(tech, nm(finger_width), nm(length), [gate] * fingers, diffusions, [drain, source], [side] * fingers)
    row.draw()
    row.draw_tracks()
    rule, sketch = row.rule, row.sketch

    # The gate bar on Metal1 and Metal2, widened where a short row leaves it under either metal's least area
    left, bottom, right, top = row.bars[(side, gate)]
    least = max(tech.rule("M1.d"), tech.rule("M2.d"))  # um2
    need = nm(math.ceil(least / ((top - bottom) * DBU) / tech.grid) * tech.grid)
    grow = sketch.half(max(0, need - (right - left)) + nm(tech.grid))
    for layer in ("Metal1", "Metal2"):
        sketch.box(layer, left - grow, bottom, right + grow, top, gate)

    clearance = max(rule["pSD.j"], nm(0.4))
    inner = sketch.bbox(["Activ", "GatPoly", "Metal1", "Metal2"]).enlarged(clearance, clearance)
    activ = sketch.merged("Activ")
    outer = guard_ring.draw(sketch, inner, nm(RING), ring_kind, rail)
    if source == rail:
        y = row.tracks[source]
        sketch.box("Metal2", outer.left, y - row.track // 2, outer.right, y + row.track - row.track // 2, rail)
        half = rule["V1.a"] // 2
        for x in (outer.left + nm(RING) // 2, outer.right - nm(RING) // 2):
            sketch.box("Via1", x - half, y - half, x - half + rule["V1.a"], y - half + rule["V1.a"])
    if kind == "p":
        implant = max(nm(tech.rule("pSD.c")), nm(tech.rule("pSD.i")))
        sketch.region("pSD", db.Region(activ.bbox().enlarged(implant, implant)), rail)
    return sketch


class Router:
    """Wires and Via2 landings between the placed parts, on Metal2 (across) and Metal3 (up and down)."""

    def __init__(self, sketch):
        self.sketch = sketch
        tech = sketch.tech
        self.width = tech.nm(WIRE)
        self.cut = tech.nm(tech.rule("V2.a"))
        self.endcap = tech.nm(tech.rule("M2.c1"))

    def via(self, x, y, net, landing=True):
        """A Via2 with its Metal3 landing, and a Metal2 one unless it sits on a track or bar that holds it."""
        half, cut = self.width // 2, self.cut
        for layer in ("Metal2", "Metal3") if landing else ("Metal3",):
            self.sketch.box(layer, x - half, y - half, x + self.width - half, y + self.width - half, net)
        self.sketch.box("Via2", x - cut // 2, y - cut // 2, x - cut // 2 + cut, y - cut // 2 + cut)

    def across(self, y, x1, x2, net):
        half = self.width // 2
        self.sketch.box("Metal2", min(x1, x2) - half, y - half, max(x1, x2) + self.width - half, y + self.width - half, net)

    def up(self, x, y1, y2, net):
        half = self.width // 2
        self.sketch.box("Metal3", x - half, min(y1, y2) - half, x + self.width - half, max(y1, y2) + self.width - half, net)

    def extend(self, track, x, net):
        """A Metal2 track of a part carried on at its own height to x, with a landing there."""
        reach = self.cut // 2 + self.endcap
        self.sketch.box("Metal2", min(track.left, x - reach), track.bottom, max(track.right, x + reach), track.top, net)
        self.via(x, track.center().y, net, landing=False)


def place(top, part, vector, rename=None):
    moved = part.transformed(db.Trans(vector), rename)
    top.extend(moved)
    return moved


def draw(sizes, tech=None):
    """The charge pump as a Sketch and the ring boxes of its parts in nm. Sizes as CP_SIZES in moorlc/cells.py.

    The feed and sink mirrors sit side by side on the bottom row, drawn alike so that their outputs
    match, with the sink switch and the inverter's NMOS to their right. The source mirror, its switch
    and the inverter's PMOS form the top row in one n-well.
    """
    tech = tech or sg13g2()
    nm = tech.nm
    check(tech, sizes)
    top = Sketch(tech)
    route = Router(top)
    parts = {}
    gap, channel, column = nm(GAP), nm(CHANNEL), nm(COLUMN)

    def ring(sketch):
        return sketch.bbox(["Activ"])

    # NMOS MIRRORS: feed on the left, sink on the right, both sharing IREF
    mirror, _, _ = current_mirror.draw(**sizes["feed"])
    feed = place(top, mirror, db.Vector(-ring(mirror).left, -ring(mirror).bottom), {"IN": "IREF", "OUT": "PB"})
    mirror, _, _ = current_mirror.draw(**sizes["sink"])
    sink = place(top, mirror, db.Vector(ring(feed).right + gap - ring(mirror).left, -ring(mirror).bottom), {"IN": "IREF", "OUT": "NS"})
    parts["feed"], parts["sink"] = ring(feed), ring(sink)

    # SINK SWITCH right of the sink, its source track in line with the sink's upper output track
    switch = device(tech, "n", **sizes["switch_n"], gate="DN", drain="OUT", source="NS", side="below")
    output = boxes(sink, "Metal2", "NS")[-1]
    source = boxes(switch, "Metal2", "NS")[0]
    switch_n = place(top, switch, db.Vector(ring(sink).right + gap - ring(switch).left, output.center().y - source.center().y))
    parts["switch_n"] = ring(switch_n)
    bottom_top = max(parts[name].top for name in ("feed", "sink", "switch_n"))

    # PMOS MIRROR over the sink, and the source switch right of it, over the sink switch, in line with its lower output track
    mirror, _, _ = current_mirror.draw(**sizes["source"])
    switch = device(tech, "p", **sizes["switch_p"], gate="UPB", drain="OUT", source="PS", side="below")
    output = boxes(mirror, "Metal2", "OUT")[0]
    source = boxes(switch, "Metal2", "PS")[0]
    offset = db.Vector(ring(mirror).right + gap - ring(switch).left, output.center().y - source.center().y)
    row_bottom = min(ring(mirror).bottom, ring(switch).bottom + offset.y)
    lift = db.Vector(parts["sink"].right - ring(mirror).right, bottom_top + channel - row_bottom)
    source_mirror = place(top, mirror, lift, {"IN": "PB", "OUT": "PS"})
    switch_p = place(top, switch, lift + offset)
    parts["source"], parts["switch_p"] = ring(source_mirror), ring(switch_p)
    top_bottom = bottom_top + channel

    # INVERTER right of the switches, behind the OUT and UPB columns
    out_x = max(parts["switch_n"].right, parts["switch_p"].right) + gap + route.width // 2
    upb_x = out_x + column
    left = upb_x + route.width // 2 + gap
    inverter = device(tech, "n", **sizes["inverter_n"], gate="UP", drain="UPB", source="VSS", side="above")
    inverter_n = place(top, inverter, db.Vector(left - ring(inverter).left, bottom_top - ring(inverter).top))
    inverter = device(tech, "p", **sizes["inverter_p"], gate="UP", drain="UPB", source="VDD", side="below")
    inverter_p = place(top, inverter, db.Vector(left - ring(inverter).left, top_bottom - ring(inverter).bottom))
    parts["inverter_n"], parts["inverter_p"] = ring(inverter_n), ring(inverter_p)

    # One n-well over the whole PMOS row
    well = nm(tech.rule("NW.e"))
    pmos = db.Box()
    for name in ("source", "switch_p", "inverter_p"):
        pmos += parts[name]
    top.box("NWell", pmos.left - well, pmos.bottom - well, pmos.right + well, pmos.top + well, "VDD")

    # SUPPLY BUSES on Metal1 below the NMOS row and above the PMOS row, each ring tied to its own
    nmos = ("feed", "sink", "switch_n", "inverter_n")
    edge_left = min(box.left for box in parts.values())
    edge_right = max(box.right for box in parts.values())
    bus = nm(BUS)
    low = min(parts[name].bottom for name in nmos) - gap
    high = pmos.top + gap + well
    top.box("Metal1", edge_left, low - bus, edge_right, low, "VSS")
    top.box("Metal1", pmos.left, high, edge_right, high + bus, "VDD")
    for name, box in parts.items():
        middle = box.center().x
        if name in nmos:
            top.box("Metal1", middle - bus // 2, low - bus // 2, middle + bus - bus // 2, box.bottom + nm(RING), "VSS")
        else:
            top.box("Metal1", middle - bus // 2, box.top - nm(RING), middle + bus - bus // 2, high + bus // 2, "VDD")
    top.label("Metal1", "VSS", edge_left + bus, low - bus // 2)
    top.label("Metal1", "VDD", pmos.left + bus, high + bus // 2)
    edge_bottom = low - bus

    # IREF: the NMOS mirrors' upper gate bars joined on Metal2 and carried to the left edge
    feed_bar = boxes(feed, "Metal2", "IREF")[-1]
    sink_bar = boxes(sink, "Metal2", "IREF")[-1]
    top.box("Metal2", edge_left, feed_bar.bottom, sink_bar.left + route.width, feed_bar.top, "IREF")
    top.label("Metal2", "IREF", edge_left + route.width, feed_bar.center().y)

    # PB: the feed's right output spine up into the channel, across, and up the PMOS mirror's left input spine
    lane = bottom_top + channel // 2
    feed_spine = boxes(feed, "Metal3", "PB")[-1]
    input_spine = boxes(source_mirror, "Metal3", "PB")[0]
    route.up(feed_spine.center().x, feed_spine.top - route.width, lane, "PB")
    route.via(feed_spine.center().x, lane, "PB")
    route.across(lane, feed_spine.center().x, input_spine.center().x, "PB")
    route.via(input_spine.center().x, lane, "PB")
    route.up(input_spine.center().x, lane, input_spine.bottom + route.width, "PB")

    # NS and PS: the mirrors' output tracks carried on to the switches' sources
    for mirror_part, switch_part, net, index in ((sink, switch_n, "NS", -1), (source_mirror, switch_p, "PS", 0)):
        output = boxes(mirror_part, "Metal2", net)[index]
        spine = boxes(mirror_part, "Metal3", net)[-1]
        source = boxes(switch_part, "Metal2", net)[0]
        top.box("Metal2", spine.left, output.bottom, source.left + route.width, output.top, net)

    # OUT: both drains to a Metal3 column down to the bottom edge
    drains = [boxes(part, "Metal2", "OUT")[0] for part in (switch_n, switch_p)]
    for drain in drains:
        route.extend(drain, out_x, "OUT")
    route.up(out_x, edge_bottom + route.width // 2, drains[1].center().y, "OUT")
    top.label("Metal3", "OUT", out_x, edge_bottom + route.width // 2)

    # DN: the sink switch's gate bar down to the bottom edge
    bar = boxes(switch_n, "Metal2", "DN")[0]
    route.via(bar.center().x, bar.center().y, "DN", landing=False)
    route.up(bar.center().x, edge_bottom + route.width // 2, bar.center().y, "DN")
    top.label("Metal3", "DN", bar.center().x, edge_bottom + route.width // 2)

    # UPB: both inverter drains and the source switch's gate bar on one Metal3 column
    ends = [boxes(inverter_n, "Metal2", "UPB")[0], boxes(inverter_p, "Metal2", "UPB")[0], boxes(switch_p, "Metal2", "UPB")[0]]
    for end in ends:
        route.extend(end, upb_x, "UPB")
    route.up(upb_x, min(end.center().y for end in ends), max(end.center().y for end in ends), "UPB")
    top.label("Metal3", "UPB", upb_x, lane)

    # UP: both inverter gate bars on a Metal3 column, and across the channel to the right edge
    bars = [boxes(inverter_n, "Metal2", "UP")[0], boxes(inverter_p, "Metal2", "UP")[0]]
    up_x = bars[0].center().x
    route.via(up_x, bars[0].center().y, "UP", landing=False)
    route.extend(bars[1], up_x, "UP")
    route.up(up_x, bars[0].center().y, bars[1].center().y, "UP")
    route.via(up_x, lane, "UP")
    route.across(lane, up_x, edge_right - route.width, "UP")
    top.label("Metal2", "UP", edge_right - route.width, lane)
    return top, parts


def generate(layout, name, sizes):
    """Write the charge pump into a new cell of layout. Nothing is written when a size is refused."""
    sketch, parts = draw(sizes)
    return ChargePump(sketch.write(layout, name), sketch, parts)
