"""Current mirror of sg13_lv_nmos or sg13_lv_pmos, 1:N, in two common-centroid rows with end dummies and a tap ring."""

import dataclasses

import klayout.db as db

from moorlc.draw import Sketch
from moorlc.tech import sg13g2

from . import guard_ring
from .fingers import Row
from .sizes import check_count, check_fingers

KINDS = {"n": ("VSS", "ptap"), "p": ("VDD", "ntap")}


@dataclasses.dataclass
class Mirror:
    cell: db.Cell
    order: list  # finger order of each row, top row first, as 'R' (reference) and 'O' (output)
    sketch: Sketch


def finger_order(fingers, ratio):
    """Top and bottom rows of R and O fingers.

    Fingers go in pairs that share a drain, so each pair belongs to one device. The reference pairs sit
    in the middle of the top row, and the bottom row is the top one read backwards, which is where the
    top row lands when it is turned by 180 degrees about the centre of the cell.
    """
    pairs = (ratio + 1) * fingers // 4
    reference = fingers // 4
    start = (pairs - reference) // 2
    top = "".join("RR" if start <= index < start + reference else "OO" for index in range(pairs))
    return [top, top[::-1]]


def _check(tech, kind, finger_width, fingers, ratio, length, dummies, ring_width):
    if kind not in KINDS:
        raise ValueError(f"mirror kind {kind!r} is not one of {', '.join(KINDS)}")
    check_count("reference fingers", fingers)
    if fingers % 4:
        raise ValueError(f"reference fingers must be a multiple of 4 for the two-row common-centroid order, not {fingers}")
    check_count("ratio", ratio)
    check_fingers(tech, finger_width, length, ring_width, dummies)


def _row(tech, kind, width, length, order, dummies):
    """The top row: dummies on the rail at both ends, then source, drain, source for each finger pair."""
    rail = KINDS[kind][0]
    gates = [rail] * dummies + ["IN"] * len(order) + [rail] * dummies
    diffusions = [rail] * dummies
    for index in range(0, len(order), 2):
        diffusions += [rail, "IN" if order[index] == "R" else "OUT"]
    diffusions += [rail] * (dummies + 1)
    row = Row(tech, width, length, gates, diffusions, ["OUT", rail, "IN"], ["above"] * len(gates))
    row.draw()
    return row


def draw(kind="n", finger_width=8.0, fingers=4, ratio=16, length=1.0, dummies=1, ring_width=0.5, tech=None):
    """The mirror as a Sketch, and its finger order. Sizes in um; fingers of the reference, dummies per row end."""
    tech = tech or sg13g2()
    _check(tech, kind, finger_width, fingers, ratio, length, dummies, ring_width)
    nm = tech.nm
    rail, ring_kind = KINDS[kind]
    order = finger_order(fingers, ratio)
    row = _row(tech, kind, nm(finger_width), nm(length), order[0], dummies)
    rule, sketch = row.rule, row.sketch

    # The bottom row is the top one turned about a point in the channel between them
    twice_x, twice_y = row.turn_centre()
    centre_y = twice_y // 2

    # Spines on Metal3 at both sides, IN inside OUT, so that the turned row's spines meet them
    spine, spine_space = 2 * rule["V2.a"], 2 * rule["V2.b"]
    half_via = rule["V2.a"] // 2
    outside = sketch.bbox(["Activ", "GatPoly", "Metal1"]).left
    inner = outside - spine_space - spine // 2
    outer = inner - spine - spine_space
    bar = row.bars[("above", "IN")]
    gate_y = (bar[1] + bar[3]) // 2
    spines = {("IN", inner): [row.tracks["IN"], gate_y], ("OUT", outer): [row.tracks["OUT"]],
              ("IN", twice_x - inner): [row.tracks["IN"], gate_y], ("OUT", twice_x - outer): [row.tracks["OUT"]]}
    for (net, x), ys in spines.items():
        for y in ys:
            sketch.box("Via2", x - half_via, y - half_via, x - half_via + rule["V2.a"], y - half_via + rule["V2.a"])
        sketch.box("Metal3", x - spine // 2, centre_y - spine, x + spine // 2, max(ys) + half_via + rule["M3.c1"], net)

    # Tracks on Metal2 out to the spines, and the gate bar's Metal2 from spine to spine
    row.draw_tracks({"IN": [inner, twice_x - inner], "OUT": [outer, twice_x - outer]})
    endcap = half_via + rule["M2.c1"]
    sketch.box("Metal2", inner - endcap, bar[1], twice_x - inner + endcap, bar[3], "IN")

    whole = Sketch(tech)
    whole.extend(sketch)
    whole.extend(sketch.turned(twice_x, twice_y))

    # Tap ring, the rail tracks reaching over it on Metal2
    clearance = max(rule["pSD.j"], nm(0.4))
    box = whole.bbox(["Activ", "GatPoly", "Metal1", "Metal3"]).enlarged(clearance, clearance)
    ring_outer = guard_ring.draw(whole, box, nm(ring_width), ring_kind, rail)
    ring = nm(ring_width)
    for y in (row.tracks[rail], twice_y - row.tracks[rail]):
        top = y + row.track - row.track // 2
        whole.box("Metal2", ring_outer.left, y - row.track // 2, ring_outer.right, top, rail)
        for x in (ring_outer.left + ring // 2, ring_outer.right - ring // 2):
            whole.box("Via1", x - rule["V1.a"] // 2, y - rule["V1.a"] // 2, x - rule["V1.a"] // 2 + rule["V1.a"], y - rule["V1.a"] // 2 + rule["V1.a"])

    # PMOS devices need the p+ implant and sit in the ring's n-well
    if kind == "p":
        implant = max(nm(tech.rule("pSD.c")), nm(tech.rule("pSD.i")))
        devices = whole.merged("Activ") & db.Region(box)
        whole.region("pSD", db.Region(devices.bbox().enlarged(implant, implant)), rail)

    whole.label("Metal3", "IN", inner, centre_y)
    whole.label("Metal3", "OUT", outer, centre_y)
    return whole, order, ring_outer


def generate(layout, name="mirror_n", **sizes):
    """Write the mirror into a new cell of layout. Nothing is written when a size is refused."""
    sketch, order, _ = draw(**sizes)
    return Mirror(sketch.write(layout, name), order, sketch)
