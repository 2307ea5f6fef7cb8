"""Cross-coupled sg13_lv_nmos pair in two common-centroid rows, with end dummies and a substrate guard ring."""

import dataclasses

import klayout.db as db

from moorlc.draw import Sketch
from moorlc.tech import sg13g2

from . import guard_ring
from .fingers import Row
from .sizes import check_count, check_fingers

PORTS = ("DA", "DB", "CS", "VSS")
SWAP = {"DA": "DB", "DB": "DA"}


@dataclasses.dataclass
class Pair:
    cell: db.Cell
    order: list  # finger order of each row, top row first, as 'A' and 'B'
    sketch: Sketch


def finger_order(fingers):
    """Top and bottom rows. Each row is ABBA repeated, so that two fingers that share a drain belong to one device."""
    top = "".join("A" if index % 4 in (0, 3) else "B" for index in range(fingers))
    bottom = top.translate(str.maketrans("AB", "BA"))[::-1]
    return [top, bottom]


def _check(tech, finger_width, fingers, length, dummies, ring_width):
    check_count("fingers per device", fingers)
    if fingers % 4:
        raise ValueError(f"fingers per device must be a multiple of 4 for the two-row common-centroid order, not {fingers}")
    check_fingers(tech, finger_width, length, ring_width, dummies)


def _draw_islands(row, count):
    """An island of dummy gates at each row end, with gate, source and drain on VSS. Returns their Metal1 caps."""
    rule, sketch = row.rule, row.sketch
    island = 2 * row.end + count * row.length + (count - 1) * row.spacer
    cap = row.bar_span("above")
    caps = []
    for left in (-rule["Act.b"] - island, row.span + rule["Act.b"]):
        sketch.box("Activ", left, 0, left + island, row.width)
        gates = [left + row.end + index * row.pitch for index in range(count)]
        xs = []
        for gate in gates:
            contact_x = gate + sketch.half(row.length - rule["Cnt.a"])
            sketch.box("GatPoly", gate, -rule["Gat.c"], gate + row.length, cap[0], "VSS")
            sketch.box("GatPoly", min(gate, contact_x - rule["Cnt.d"]), cap[0] + rule["M1.c1"] - rule["Cnt.d"],
                       max(gate + row.length, contact_x + rule["Cnt.a"] + rule["Cnt.d"]), cap[1] - rule["M1.c1"] + rule["Cnt.d"], "VSS")
            sketch.box("Cont", contact_x, cap[0] + rule["M1.c1"], contact_x + rule["Cnt.a"], cap[1] - rule["M1.c1"])
        for index in range(count + 1):
            x = gates[0] - rule["Cnt.f"] - rule["Cnt.a"] if index == 0 else gates[index - 1] + row.length + rule["Cnt.f"]
            xs.append(row.draw_strap(x, "VSS", cap))
        box = (xs[0] - row.strap // 2, cap[0], xs[-1] + row.strap - row.strap // 2, cap[1])
        sketch.box("Metal1", *box, "VSS")
        caps.append(box)
    return caps


def draw(finger_width=1.5, fingers=8, length=0.13, dummies=1, ring_width=0.5, tech=None):
    """The pair as a Sketch, and its finger order. Sizes in um; fingers and dummies per device and row end."""
    tech = tech or sg13g2()
    _check(tech, finger_width, fingers, length, dummies, ring_width)
    nm = tech.nm
    order = finger_order(fingers)
    top = order[0]
    gate_nets = {"A": "DB", "B": "DA"}
    diffusions = []
    for index in range(len(top) + 1):
        devices = {top[index - 1] if index else None, top[index] if index < len(top) else None} - {None}
        diffusions.append("CS" if len(devices) == 2 else "D" + devices.pop())
    row = Row(tech, nm(finger_width), nm(length), [gate_nets[device] for device in top], diffusions,
              ["DA", "CS", "DB"], ["above" if device == "A" else "below" for device in top])
    row.draw()
    caps = _draw_islands(row, dummies) if dummies else []
    rule = row.rule
    sketch = row.sketch

    # Place the bottom row by turning the top one about a point in the channel between them
    twice_x, twice_y = row.turn_centre()
    centre_y = twice_y // 2

    # Spines on Metal3: DA and CS at the left, DB and CS at the right
    spine = 2 * rule["V2.a"]
    spine_space = 2 * rule["V2.b"]
    half_via = rule["V2.a"] // 2
    outside = sketch.bbox(["Activ", "GatPoly", "Metal1"]).left
    spines = {"DA": outside + spine // 2, "CS": outside - spine - spine_space + spine // 2}
    spines["DB"], spines["CS right"] = twice_x - spines["DA"], twice_x - spines["CS"]
    reach = {"DA": [row.tracks["DA"], sum(row.bar_span("below")) // 2], "DB": [row.tracks["DB"], sum(row.bar_span("above")) // 2],
             "CS": [row.tracks["CS"]], "CS right": [row.tracks["CS"]]}
    for name, ys in reach.items():
        net = name.split()[0]
        x = spines[name]
        for y in ys:
            sketch.box("Via2", x - half_via, y - half_via, x - half_via + rule["V2.a"], y - half_via + rule["V2.a"])
        sketch.box("Metal3", x - spine // 2, centre_y - spine, x + spine // 2, max(ys) + half_via + rule["M3.c1"], net)

    # Tracks and bars on Metal2, from their last via to the spine they meet
    endcap = half_via + rule["M2.c1"]
    row.draw_tracks({"DA": [spines["DA"]], "CS": [spines["CS"], spines["CS right"]], "DB": [spines["DB"]]})
    for side, net in (("above", "DB"), ("below", "DA")):
        left, bottom, right, top = row.bars[(side, net)]
        if net == "DA":
            left = spines["DA"] - endcap
        else:
            right = spines["DB"] + endcap
        sketch.box("Metal2", left, bottom, right, top, net)

    whole = Sketch(tech)
    whole.extend(sketch)
    whole.extend(sketch.turned(twice_x, twice_y, SWAP))

    # Guard ring, with the dummy caps bridged to it
    clearance = max(rule["pSD.j"], nm(0.4))
    inner = whole.bbox(["Activ", "GatPoly", "Metal1"]).enlarged(clearance, clearance)
    outer = guard_ring.draw(whole, inner, nm(ring_width), "ptap", "VSS")
    for left, bottom, right, top in caps:
        for x0, y0, x1, y1 in ((left, bottom, right, top), (twice_x - right, twice_y - top, twice_x - left, twice_y - bottom)):
            if x0 < twice_x // 2:
                whole.box("Metal1", inner.left, y0, x1, y1, "VSS")
            else:
                whole.box("Metal1", x0, y0, inner.right, y1, "VSS")

    # Pin labels on the spines
    whole.label("Metal3", "DA", spines["DA"], centre_y)
    whole.label("Metal3", "DB", spines["DB"], centre_y)
    whole.label("Metal3", "CS", spines["CS"], centre_y)
    return whole, order, outer


def generate(layout, name="xcp_pair", **sizes):
    """Write the pair into a new cell of layout. Nothing is written when a size is refused."""
    sketch, order, _ = draw(**sizes)
    return Pair(sketch.write(layout, name), order, sketch)
