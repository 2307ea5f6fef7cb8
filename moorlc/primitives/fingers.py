"""A row of MOS gate fingers on one Activ strip, with its straps, gate bars and Metal2 tracks."""

from moorlc.draw import Sketch

SIDES = ("above", "below", "both")
RULES = ["Act.b", "Act.c", "Gat.b", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
         "M1.b", "M1.c1", "V1.a", "V1.c1", "M2.b", "M2.c1", "V2.a", "V2.b", "M3.c1", "pSD.j"]


def rules(tech):
    return {name: tech.nm(tech.rule(name)) for name in RULES}


class Row:
    """One row in its own frame: Activ from y = 0 to the finger width, starting at x = 0.

    gates holds the net of each finger and sides where its poly is contacted. diffusions holds the net
    of each source or drain, one more than the gates. tracks lists the nets that get a Metal2 track over
    the row, bottom to top.
    """

    def __init__(self, tech, width, length, gates, diffusions, tracks, sides=None):
        if len(diffusions) != len(gates) + 1:
            raise ValueError(f"a row of {len(gates)} gates needs {len(gates) + 1} diffusion nets, not {len(diffusions)}")
        sides = sides or ["above"] * len(gates)
        if any(side not in SIDES for side in sides):
            raise ValueError(f"gate sides must be among {', '.join(SIDES)}")
        self.tech, self.width, self.length = tech, width, length
        self.gates, self.diffusions, self.sides = list(gates), list(diffusions), list(sides)
        self.rule = rule = rules(tech)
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
        self.span = 2 * self.end + len(gates) * length + (len(gates) - 1) * self.spacer

        # Track centres, spread evenly about the middle of the row
        middle = self.sketch.half(width)
        offset = self.sketch.half((len(tracks) - 1) * self.track_pitch)
        self.tracks = {net: middle - offset + index * self.track_pitch for index, net in enumerate(tracks)}
        contacts = self.contact_rows()
        lowest, highest = min(self.tracks.values()), max(self.tracks.values())
        low = min(min(contacts) - rule["M1.c1"], lowest - rule["V1.a"] // 2 - rule["V1.c1"])
        high = max(max(contacts) + rule["Cnt.a"] + rule["M1.c1"], highest + rule["V1.a"] // 2 + rule["V1.c1"])
        self.strap_span = (low, high)

        # Gate contact rows above and below the Activ
        above = max(high + rule["M1.b"] + rule["M1.c1"], highest + self.track // 2 + rule["M2.b"] + rule["M1.c1"],
                    width + rule["Cnt.e"], width + rule["Gat.d"] + rule["Cnt.d"])
        below = min(low - rule["M1.b"] - rule["M1.c1"], lowest - self.track // 2 - rule["M2.b"] - rule["M1.c1"],
                    -rule["Cnt.e"], -rule["Gat.d"] - rule["Cnt.d"]) - rule["Cnt.a"]
        self.gate_rows = {"above": above, "below": below}

    def contact_rows(self):
        """Bottom edges of the contacts across a source or drain."""
        rule = self.rule
        pitch = rule["Cnt.a"] + rule["Cnt.b"]
        count = (self.width - 2 * rule["Cnt.c"] + rule["Cnt.b"]) // pitch
        start = rule["Cnt.c"] + self.sketch.half(self.width - 2 * rule["Cnt.c"] - (count * pitch - rule["Cnt.b"]))
        return [start + index * pitch for index in range(count)]

    def gate_left(self, index):
        return self.end + index * self.pitch

    def diffusion_contact(self, index):
        """Left edge of the contact column of diffusion index (0 is left of the first gate)."""
        rule = self.rule
        if index == 0:
            return self.gate_left(0) - rule["Cnt.f"] - rule["Cnt.a"]
        return self.gate_left(index - 1) + self.length + rule["Cnt.f"]

    def bar_span(self, side):
        y = self.gate_rows[side]
        return y - self.rule["M1.c1"], y + self.rule["Cnt.a"] + self.rule["M1.c1"]

    def draw_strap(self, x, net, reach=None):
        """Contacts and a Metal1 strap on the diffusion whose contact column starts at x."""
        rule, sketch = self.rule, self.sketch
        low, high = self.strap_span
        if reach:
            low, high = min(low, reach[0]), max(high, reach[1])
        centre = x + rule["Cnt.a"] // 2
        for y in self.contact_rows():
            sketch.box("Cont", x, y, x + rule["Cnt.a"], y + rule["Cnt.a"])
        sketch.box("Metal1", centre - self.strap // 2, low, centre + self.strap - self.strap // 2, high, net)
        return centre

    def draw_gate(self, index):
        """A gate finger with a poly pad and contact on each of its sides. Returns the contact x."""
        rule, sketch, length = self.rule, self.sketch, self.length
        left, net = self.gate_left(index), self.gates[index]
        side = self.sides[index]
        contact_x = left + sketch.half(length - rule["Cnt.a"])
        pad_left = min(left, contact_x - rule["Cnt.d"])
        pad_right = max(left + length, contact_x + rule["Cnt.a"] + rule["Cnt.d"])
        bottom = self.gate_rows["below"] + rule["Cnt.a"] if side in ("below", "both") else -rule["Gat.c"]
        top = self.gate_rows["above"] if side in ("above", "both") else self.width + rule["Gat.c"]
        sketch.box("GatPoly", left, bottom, left + length, top, net)
        for row in ("above", "below"):
            if side in (row, "both"):
                y = self.gate_rows[row]
                sketch.box("GatPoly", pad_left, y - rule["Cnt.d"], pad_right, y + rule["Cnt.a"] + rule["Cnt.d"], net)
                sketch.box("Cont", contact_x, y, contact_x + rule["Cnt.a"], y + rule["Cnt.a"])
        return contact_x

    def runs(self, row):
        """Gates contacted on one side, as runs of fingers on one net: (net, [indices])."""
        found = []
        for index, net in enumerate(self.gates):
            if self.sides[index] not in (row, "both"):
                continue
            if found and found[-1][0] == net:
                found[-1][1].append(index)
            else:
                found.append((net, [index]))
        return found

    def draw(self):
        """Activ, gates, gate bars, straps and the vias from each strap to its own track.

        A run of gates at a row end on the net of the end diffusion holds dummies: its bar is tied to the
        end strap and gets no vias.
        """
        rule, sketch = self.rule, self.sketch
        sketch.box("Activ", 0, 0, self.span, self.width)
        xs = [self.draw_gate(index) for index in range(len(self.gates))]
        last = len(self.gates) - 1

        # Gate bars on Metal1, each run of fingers with a via on each contact
        self.bars = {}
        reach = {}
        ties = []
        overhang = (rule["V1.a"] - rule["Cnt.a"]) // 2 + max(rule["V1.c1"], rule["M2.c1"])  # the via's endcap sets the bar's ends
        for row in ("above", "below"):
            bottom, top = self.bar_span(row)
            for net, indices in self.runs(row):
                first, final = indices[0], indices[-1]
                left, right = xs[first] - overhang, xs[final] + rule["Cnt.a"] + overhang
                end = 0 if first == 0 else len(self.gates) if final == last else None
                if end is not None and net == self.diffusions[end]:
                    low, high = reach.get(end, self.strap_span)
                    reach[end] = (min(low, bottom), max(high, top))
                    ties.append((end, left, bottom, right, top, net))
                    continue
                sketch.box("Metal1", left, bottom, right, top, net)
                for index in indices:
                    via = xs[index] + rule["Cnt.a"] // 2 - rule["V1.a"] // 2
                    sketch.box("Via1", via, bottom + (top - bottom - rule["V1.a"]) // 2, via + rule["V1.a"], bottom + (top - bottom + rule["V1.a"]) // 2)
                self.bars[(row, net)] = (left, bottom, right, top)

        # Sources and drains, each strap with a via to its own track
        self.vias = {}
        self.straps = []
        for index, net in enumerate(self.diffusions):
            centre = self.draw_strap(self.diffusion_contact(index), net, reach.get(index))
            self.straps.append(centre)
            if net in self.tracks:
                y = self.tracks[net]
                half = rule["V1.a"] // 2
                sketch.box("Via1", centre - half, y - half, centre - half + rule["V1.a"], y - half + rule["V1.a"])
                self.vias.setdefault(net, []).append(centre)
        for end, left, bottom, right, top, net in ties:
            strap = self.straps[end]
            sketch.box("Metal1", min(left, strap - self.strap // 2), bottom, max(right, strap + self.strap - self.strap // 2), top, net)

    def turn_centre(self):
        """Twice the point about which this row, once drawn, turns onto a second row below it."""
        rule = self.rule
        gap = max(rule["M2.b"], rule["Gat.b"]) + 2 * rule["M1.c1"]
        twice_y = 2 * self.sketch.bbox().bottom - gap
        return self.span, twice_y - twice_y % 10

    def draw_tracks(self, ends=None):
        """Metal2 tracks from their first to their last via, or to the x given for a net in ends."""
        rule, sketch = self.rule, self.sketch
        endcap = rule["V1.a"] // 2 + rule["M2.c1"]
        ends = ends or {}
        for net, y in self.tracks.items():
            xs = self.vias.get(net, []) + list(ends.get(net, ()))
            if not xs:
                continue
            sketch.box("Metal2", min(xs) - endcap, y - self.track // 2, max(xs) + endcap, y + self.track - self.track // 2, net)
