"""Cross-coupled sg13_lv_nmos pair in two common-centroid rows, with end dummies and a substrate guard ring."""

import dataclasses

import klayout.db as db

from moorlc.draw import Sketch
from moorlc.tech import sg13g2

from . import guard_ring
from .sizes import check_count, check_grid, check_min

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


def _rules(tech):
    names = ["Act.b", "Act.c", "Gat.b", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
             "M1.b", "M1.c1", "V1.a", "V1.c1", "M2.b", "M2.c1", "V2.a", "V2.b", "M3.c1", "pSD.j"]
    return {name: tech.nm(tech.rule(name)) for name in names}


def _check(tech, finger_width, fingers, length, dummies, ring_width):
    for label, value in (("finger width", finger_width), ("length", length), ("ring width", ring_width)):
        check_grid(tech, label, value)
    check_count("fingers per device", fingers)
    if fingers % 4:
        raise ValueError(f"fingers per device must be a multiple of 4 for the two-row common-centroid order, not {fingers}")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise ValueError(f"dummies must be a whole number of at least 0, not {dummies!r}")
    check_min(tech, "length", length, "Gat.a1")
    check_min(tech, "finger width", finger_width, "Cnt.c", tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c"))
    check_min(tech, "ring width", ring_width, "Cnt.c", tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c"))


class _Row:
    """The top row in its own frame: Activ from y = 0 to the finger width, the first finger's end at x = 0."""

    def __init__(self, tech, width, length, order, dummies):
        self.tech, self.width, self.length, self.order = tech, width, length, order
        self.rule = rule = _rules(tech)
        self.sketch = Sketch(tech)
        self.spacer = rule["Cnt.f"] * 2 + rule["Cnt.a"]  # diffusion between two gates
        self.end = max(rule["Act.c"], rule["Cnt.f"] + rule["Cnt.a"] + rule["Cnt.c"])
        self.pitch = length + self.spacer
        self.strap = rule["V1.a"] + 2 * rule["V1.c1"]
        self.track = rule["V1.a"] + 2 * rule["M2.c1"]
        self.track_pitch = self.track + rule["M2.b"]
        self.pad = max(length, rule["Cnt.a"] + 2 * rule["Cnt.d"])
        if self.pitch - self.strap < rule["M1.b"] or self.pitch - self.pad < rule["Gat.b"]:
            raise ValueError("the gate pitch leaves less than M1.b between straps or Gat.b between gate pads")
        self.span = 2 * self.end + len(order) * length + (len(order) - 1) * self.spacer

        # Track centres: DA under the row's middle, then CS, then DB
        middle = self.sketch.half(width)
        self.tracks = {"DA": middle - self.track_pitch, "CS": middle, "DB": middle + self.track_pitch}
        contacts = self._contact_rows(0)
        low = min(min(contacts) - rule["M1.c1"], self.tracks["DA"] - rule["V1.a"] // 2 - rule["V1.c1"])
        high = max(max(contacts) + rule["Cnt.a"] + rule["M1.c1"], self.tracks["DB"] + rule["V1.a"] // 2 + rule["V1.c1"])
        self.strap_span = (low, high)

        # Gate bars: the contact rows above and below the row
        above = max(high + rule["M1.b"] + rule["M1.c1"], self.tracks["DB"] + self.track // 2 + rule["M2.b"] + rule["M1.c1"],
                    width + rule["Cnt.e"], width + rule["Gat.d"] + rule["Cnt.d"])
        below = min(low - rule["M1.b"] - rule["M1.c1"], self.tracks["DA"] - self.track // 2 - rule["M2.b"] - rule["M1.c1"],
                    -rule["Cnt.e"], -rule["Gat.d"] - rule["Cnt.d"]) - rule["Cnt.a"]
        self.contact_rows = {"A": above, "B": below}

    def _contact_rows(self, _):
        rule = self.rule
        pitch = rule["Cnt.a"] + rule["Cnt.b"]
        count = (self.width - 2 * rule["Cnt.c"] + rule["Cnt.b"]) // pitch
        start = rule["Cnt.c"] + self.sketch.half(self.width - 2 * rule["Cnt.c"] - (count * pitch - rule["Cnt.b"]))
        return [start + index * pitch for index in range(count)]

    def gate_left(self, index):
        return self.end + index * self.pitch

    def diffusion_contact(self, index, first_gate=0, gates=None):
        """Left edge of the contact column of diffusion index (0 is left of the first gate)."""
        rule = self.rule
        gates = len(self.order) if gates is None else gates
        if index == 0:
            return self.gate_left(first_gate) - rule["Cnt.f"] - rule["Cnt.a"]
        return self.gate_left(first_gate + index - 1) + self.length + rule["Cnt.f"]

    def draw_strap(self, x, net, cap=None):
        """Contacts and a Metal1 strap on the diffusion whose contact column starts at x."""
        rule, sketch = self.rule, self.sketch
        low, high = self.strap_span
        if cap:
            low, high = min(low, cap[0]), max(high, cap[1])
        centre = x + rule["Cnt.a"] // 2
        for y in self._contact_rows(0):
            sketch.box("Cont", x, y, x + rule["Cnt.a"], y + rule["Cnt.a"])
        sketch.box("Metal1", centre - self.strap // 2, low, centre + self.strap - self.strap // 2, high, net)
        return centre

    def draw_gate(self, index_left, side, net):
        """A gate finger with its poly pad and contact on the side ('A' above, 'B' below)."""
        rule, sketch, length = self.rule, self.sketch, self.length
        left = index_left
        contact_x = left + sketch.half(length - rule["Cnt.a"])
        pad_left = min(left, contact_x - rule["Cnt.d"])
        pad_right = max(left + length, contact_x + rule["Cnt.a"] + rule["Cnt.d"])
        y = self.contact_rows[side]
        if side == "A":
            sketch.box("GatPoly", left, -rule["Gat.c"], left + length, y, net)
        else:
            sketch.box("GatPoly", left, y + rule["Cnt.a"], left + length, self.width + rule["Gat.c"], net)
        sketch.box("GatPoly", pad_left, y - rule["Cnt.d"], pad_right, y + rule["Cnt.a"] + rule["Cnt.d"], net)
        sketch.box("Cont", contact_x, y, contact_x + rule["Cnt.a"], y + rule["Cnt.a"])
        return contact_x

    def bar_span(self, side):
        y = self.contact_rows[side]
        return y - self.rule["M1.c1"], y + self.rule["Cnt.a"] + self.rule["M1.c1"]

    def draw(self, dummies):
        rule, sketch = self.rule, self.sketch
        width, order = self.width, self.order
        sketch.box("Activ", 0, 0, self.span, width)

        # Fingers, each device's gates joined by a Metal1 bar under a Metal2 bar
        gate_nets = {"A": "DB", "B": "DA"}
        contacts = {"A": [], "B": []}
        for index, device in enumerate(order):
            contacts[device].append(self.draw_gate(self.gate_left(index), device, gate_nets[device]))
        self.bars = {}
        for device, xs in contacts.items():
            bottom, top = self.bar_span(device)
            # The via is wider than the contact under it, so its endcap sets the bar's ends
            overhang = (rule["V1.a"] - rule["Cnt.a"]) // 2 + max(rule["V1.c1"], rule["M2.c1"])
            left, right = xs[0] - overhang, xs[-1] + rule["Cnt.a"] + overhang
            sketch.box("Metal1", left, bottom, right, top, gate_nets[device])
            for x in xs:
                via = x + rule["Cnt.a"] // 2 - rule["V1.a"] // 2
                sketch.box("Via1", via, bottom + (top - bottom - rule["V1.a"]) // 2, via + rule["V1.a"], bottom + (top - bottom + rule["V1.a"]) // 2)
            self.bars[device] = (left, bottom, right, top)

        # Source and drain straps, each with a via to its own track
        self.vias = {"DA": [], "CS": [], "DB": []}
        for index in range(len(order) + 1):
            left_device = order[index - 1] if index else None
            right_device = order[index] if index < len(order) else None
            devices = {left_device, right_device} - {None}
            net = "CS" if len(devices) == 2 else "D" + devices.pop()
            centre = self.draw_strap(self.diffusion_contact(index), net)
            y = self.tracks[net]
            half = rule["V1.a"] // 2
            sketch.box("Via1", centre - half, y - half, centre - half + rule["V1.a"], y - half + rule["V1.a"])
            self.vias[net].append(centre)

        self.dummy_caps = []
        if dummies:
            self.draw_dummies(dummies)

    def draw_dummies(self, count):
        """An island of dummy gates at each end, with gate, source and drain on VSS."""
        rule, sketch = self.rule, self.sketch
        island = 2 * self.end + count * self.length + (count - 1) * self.spacer
        cap = self.bar_span("A")
        for left in (-rule["Act.b"] - island, self.span + rule["Act.b"]):
            sketch.box("Activ", left, 0, left + island, self.width)
            gates = [left + self.end + index * self.pitch for index in range(count)]
            xs = []
            for gate in gates:
                contact_x = gate + sketch.half(self.length - rule["Cnt.a"])
                sketch.box("GatPoly", gate, -rule["Gat.c"], gate + self.length, cap[0], "VSS")
                sketch.box("GatPoly", min(gate, contact_x - rule["Cnt.d"]), cap[0] + rule["M1.c1"] - rule["Cnt.d"],
                           max(gate + self.length, contact_x + rule["Cnt.a"] + rule["Cnt.d"]), cap[1] - rule["M1.c1"] + rule["Cnt.d"], "VSS")
                sketch.box("Cont", contact_x, cap[0] + rule["M1.c1"], contact_x + rule["Cnt.a"], cap[1] - rule["M1.c1"])
            for index in range(count + 1):
                x = gates[0] - rule["Cnt.f"] - rule["Cnt.a"] if index == 0 else gates[index - 1] + self.length + rule["Cnt.f"]
                xs.append(self.draw_strap(x, "VSS", cap))
            box = (xs[0] - self.strap // 2, cap[0], xs[-1] + self.strap - self.strap // 2, cap[1])
            sketch.box("Metal1", *box, "VSS")
            self.dummy_caps.append(box)


def draw(finger_width=1.5, fingers=8, length=0.13, dummies=1, ring_width=0.5, tech=None):
    """The pair as a Sketch, and its finger order. Sizes in um; fingers and dummies per device and row end."""
    tech = tech or sg13g2()
    _check(tech, finger_width, fingers, length, dummies, ring_width)
    nm = tech.nm
    order = finger_order(fingers)
    row = _Row(tech, nm(finger_width), nm(length), order[0], dummies)
    row.draw(dummies)
    rule = row.rule
    sketch = row.sketch

    # Place the bottom row by turning the top one about a point in the channel between them
    gap = max(rule["M2.b"], rule["Gat.b"]) + 2 * rule["M1.c1"]
    low = sketch.bbox().bottom
    twice_y = 2 * low - gap
    twice_y -= twice_y % 10
    twice_x = row.span
    centre_y = twice_y // 2

    # Spines on Metal3: DA and CS at the left, DB and CS at the right
    spine = 2 * rule["V2.a"]
    spine_space = 2 * rule["V2.b"]
    half_via = rule["V2.a"] // 2
    outside = sketch.bbox(["Activ", "GatPoly", "Metal1"]).left
    spines = {"DA": outside + spine // 2, "CS": outside - spine - spine_space + spine // 2}
    spines["DB"], spines["CS right"] = twice_x - spines["DA"], twice_x - spines["CS"]
    reach = {"DA": [row.tracks["DA"], sum(row.bar_span("B")) // 2], "DB": [row.tracks["DB"], sum(row.bar_span("A")) // 2],
             "CS": [row.tracks["CS"]], "CS right": [row.tracks["CS"]]}
    for name, ys in reach.items():
        net = name.split()[0]
        x = spines[name]
        for y in ys:
            sketch.box("Via2", x - half_via, y - half_via, x - half_via + rule["V2.a"], y - half_via + rule["V2.a"])
        sketch.box("Metal3", x - spine // 2, centre_y - spine, x + spine // 2, max(ys) + half_via + rule["M3.c1"], net)

    # Tracks and bars on Metal2, from their last via to the spine they meet
    endcap = half_via + rule["M2.c1"]
    for net in ("DA", "CS", "DB"):
        xs = row.vias[net]
        left = spines["DA"] if net == "DA" else spines["CS"] if net == "CS" else min(xs)
        right = spines["DB"] if net == "DB" else spines["CS right"] if net == "CS" else max(xs)
        y = row.tracks[net]
        sketch.box("Metal2", left - endcap, y - row.track // 2, right + endcap, y + row.track - row.track // 2, net)
    for device, net in (("A", "DB"), ("B", "DA")):
        left, bottom, right, top = row.bars[device]
        if net == "DA":
            left = spines["DA"] - endcap
        else:
            right = spines["DB"] + endcap
        sketch.box("Metal2", left, bottom, right, top, net)

    caps = list(row.dummy_caps)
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
