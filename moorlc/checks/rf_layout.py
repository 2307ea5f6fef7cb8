"""Guard rings of the MOS gates and keep-out of the inductors, measured on a GDS."""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import klayout.db as db

from moorlc.multiplier import FingerError, finger_count
from moorlc.netlist import NetlistError, instances, read_subcircuits, read_text
from moorlc.tech import DBU, KitError, sg13g2

DEFAULT_GDS = Path("build/gds/vco.gds")
GROUND = "VSS"  # net of substrate tap rings
SUPPLY = "VDD"  # net of n-well tap rings

# In the sign-off cells and the VCO a gate's Activ lies 0.4 to 0.84 um from its ring. 5 um leaves room for
# a ring drawn around some routing and stays well inside the 20 um of LU.b, while a ring around a whole
# block is further off.
RING_REACH = 5.0  # um, from a gate's Activ to the hole of its ring

CONTACTS = 1  # contacts a ring must carry on its own Activ
SEARCH_REACH = 100.0  # um, first keep-out search, before one over the whole layout
NOTE_LIMIT = 20  # unguarded gates listed

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
TURN_LAYERS = ("TopMetal2", "TopMetal1", "TopVia2")
PHYSICAL_PURPOSES = ("drawing", "filler")  # fill is metal on the wafer too
MARKER_PURPOSES = ("text", "label", "pin", "nofill")
MARKER_LAYERS = ("IND", "TEXT")
MARKERS = (("PWell", "block"),)


class LayoutCheckError(RuntimeError):
    """The layout can't be measured."""


@dataclasses.dataclass
class Ring:
    kind: str  # ptap or ntap
    hole: db.Polygon
    fault: str | None  # why it guards nothing, None when it can

    def where(self):
        return f"{self.kind} ring around {_box_um(self.hole.bbox())}"


@dataclasses.dataclass
class Gate:
    box: db.Box  # nm
    kind: str  # nmos or pmos
    reach_um: float | None  # from the gate's Activ to its innermost ring
    fault: str | None  # why it is unguarded, None when guarded


@dataclasses.dataclass
class Inductor:
    box: db.Box  # the marker's, nm
    keepout_um: float
    nearest: str  # layers of the nearest counted shape


@dataclasses.dataclass
class Figures:
    """The two figures, with the gates and inductors behind them."""

    unguarded_mos: int  # gate polygons, Activ & GatPoly merged
    keepout_um: float | None  # None when only the gates were measured
    gates: list
    inductors: list
    unknown_layers: list

    def notes(self):
        lines = [f"layer {layer}/{datatype} is not in the kit's layer file and counts against the inductors"
                 for layer, datatype in self.unknown_layers]
        for inductor in self.inductors:
            lines.append(f"inductor at {_box_um(inductor.box)}: keep-out {inductor.keepout_um:.3f} um"
                         + (f" to {inductor.nearest}" if inductor.nearest else ""))
        unguarded = [gate for gate in self.gates if gate.fault]
        for gate in unguarded[:NOTE_LIMIT]:
            lines.append(f"unguarded {gate.kind} at {_point_um(gate.box.center())}: {gate.fault}")
        if len(unguarded) > NOTE_LIMIT:
            lines.append(f"{len(unguarded) - NOTE_LIMIT} more unguarded gates not listed")
        return lines


def _um(value):
    return value * DBU


def _point_um(point):
    return f"({_um(point.x):.3f}, {_um(point.y):.3f}) um"


def _box_um(box):
    return f"({_um(box.left):.3f}, {_um(box.bottom):.3f}; {_um(box.right):.3f}, {_um(box.top):.3f}) um"


def _edge_gap(first, second):
    """Least distance between two edges that do not cross, in the layout's units."""
    def point_gap(edge, point):
        dx, dy = edge.dx(), edge.dy()
        length = dx * dx + dy * dy
        along = 0.0 if length == 0 else min(1.0, max(0.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
        return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)

    return min(point_gap(first, second.p1), point_gap(first, second.p2), point_gap(second, first.p1), point_gap(second, first.p2))


def _nearest(pairs):
    """The edge pair of least distance and that distance, or (None, inf) when there is none."""
    best, gap = None, math.inf
    for pair in pairs.each():
        distance = _edge_gap(pair.first, pair.second)
        if distance < gap:
            best, gap = pair, distance
    return best, gap


# READING

class Flat:
    """The layout's one top cell, flattened in a copy of its own."""

    def __init__(self, source, tech=None):
        self.tech = tech or sg13g2()
        if isinstance(source, db.Layout):
            layout = source.dup()
        else:
            path = Path(source)
            if not path.is_file():
                raise LayoutCheckError(f"{path}: no such file")
            layout = db.Layout()
            try:
                layout.read(str(path))
            except RuntimeError as error:
                raise LayoutCheckError(f"{path} can't be read as a layout: {error}") from None
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutCheckError(f"the layout must have exactly one top cell, and it has {len(tops)} ({names})")
        if abs(layout.dbu - DBU) > 1e-12:
            raise LayoutCheckError(f"the layout's database unit is {layout.dbu:g} um, and the check works in nm")
        self.layout, self.cell = layout, tops[0]
        self.cell.flatten(-1, True)

    def index(self, name, purpose="drawing"):
        return self.layout.find_layer(*self.tech.layer(name, purpose))

    def region(self, name, purpose="drawing"):
        index = self.index(name, purpose)
        return db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index)).merged()

    def layers(self):
        """(name, purpose, index, (layer, datatype)) of every layer in the layout, name None where the kit does not know it."""
        known = {source: key for key, source in self.tech.layers.items()}
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            key = known.get((info.layer, info.datatype))
            name, purpose = key.split(".", 1) if key else (None, None)
            found.append((name, purpose, index, (info.layer, info.datatype)))
        return found


def _source(source, tech):
    return source if isinstance(source, Flat) else Flat(source, tech)


# NETS

class Nets:
    """Connectivity from tap and gate poly up to TopMetal2, with the names of the metal texts."""

    def __init__(self, flat):
        layout, cell = flat.layout, flat.cell
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def make(name, purpose="drawing"):
            index = flat.index(name, purpose)
            return l2n.make_layer(f"{name}.{purpose}") if index is None else l2n.make_layer(index, f"{name}.{purpose}")

        # Resistor bodies and the metal inside inductor markers are left out, because either would short its own ports
        gate_poly = make("GatPoly")
        self.tap = make("Activ") - gate_poly
        poly = gate_poly - make("PolyRes")
        marker = make("IND")
        contact = make("Cont")
        metals = {name: make(name) - marker for name in METALS}
        vias = [make(name) for name in VIAS]
        l2n.register(self.tap, "tap")
        l2n.register(poly, "poly")
        for name, metal in metals.items():
            l2n.register(metal, f"{name}.net")

        stack = [contact, metals["Metal1"]]
        for via, metal in zip(vias, METALS[1:]):
            stack += [via, metals[metal]]
        for layer in (self.tap, poly, *stack):
            l2n.connect(layer)
        l2n.connect(self.tap, contact)
        l2n.connect(poly, contact)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        texts = {}
        for name, metal in metals.items():
            index = flat.index(name, "text")
            if index is not None:
                texts[name] = db.Texts(cell.begin_shapes_rec(index))
                l2n.connect(metal, l2n.make_text_layer(index, f"{name}.text"))
        l2n.extract_netlist()

        # KLayout names a net with several texts by all of them, sorted and joined by commas,
        # so each text is also taken on its own
        self.names = {}
        for name, found in texts.items():
            for text in found.each():
                net = l2n.probe_net(metals[name], text.position())
                if net is not None:
                    self.names.setdefault(self._key(net), set()).add(text.string)

    @staticmethod
    def _key(net):
        return net.circuit().name, net.cluster_id

    def tap_names(self, point):
        """Every name of the net of the tap at point (nm)."""
        net = self.l2n.probe_net(self.tap, point)
        if net is None:
            return set()
        return {name for name in net.name.split(",") if name} | self.names.get(self._key(net), set())


# GUARD RINGS

def rings(source, tech=None, ground=GROUND, supply=SUPPLY):
    """Every hole of a closed tap ring, with the reason it can guard nothing.

    A ring can guard when Metal1 covers all its Activ, at least CONTACTS contacts lie wholly on it and
    its net is named ground (ptap) or supply (ntap).
    """
    flat = _source(source, tech)
    activ, poly = flat.region("Activ"), flat.region("GatPoly")
    well, implant = flat.region("NWell"), flat.region("pSD")
    metal, contacts = flat.region("Metal1"), flat.region("Cont")
    tap = activ - poly
    kinds = {"ptap": ((tap & implant) - well).merged(), "ntap": ((tap & well) - implant).merged()}
    nets = None
    found = []
    for kind, taps in kinds.items():
        net_name = ground if kind == "ptap" else supply
        for polygon in taps.each():
            if not polygon.holes():
                continue
            ring = db.Region(polygon)
            on_ring = contacts.inside(ring)
            if not (ring - metal).is_empty():
                fault = "its Activ is not all under Metal1"
            elif on_ring.count() < CONTACTS:
                fault = f"it has fewer than {CONTACTS} contact(s) on its Activ"
            else:
                nets = nets or Nets(flat)
                names = nets.tap_names(next(on_ring.each()).bbox().center())
                fault = None if net_name in names else f"its net is {', '.join(sorted(names)) or 'unnamed'}, not {net_name}"
            for hole in range(polygon.holes()):
                found.append(Ring(kind, db.Polygon(list(polygon.each_point_hole(hole))), fault))
    return found


def _reach(active, hole):
    """Least distance in nm from an Activ polygon inside a hole to the hole's boundary."""
    active, hole = db.Region(active), db.Region(hole)
    if not (active - hole).is_empty():
        return 0.0
    box = hole.bbox()
    pairs = hole.enclosing_check(active, box.width() + box.height(), True, db.Metrics.Euclidian)
    pair, gap = _nearest(pairs)
    if pair is None:
        raise LayoutCheckError(f"no distance found from the Activ at {_box_um(active.bbox())} to its ring")
    return gap


def guard(source, tech=None, ground=GROUND, supply=SUPPLY, reach=RING_REACH):
    """Every MOS gate (polygon of Activ & GatPoly) and whether its innermost closed tap ring guards it.

    A gate is PMOS in NWell and pSD, NMOS elsewhere. Only its innermost ring counts. That ring must be a
    ptap ring for NMOS and an ntap ring for PMOS, be able to guard (see rings) and lie within reach (um)
    of the gate's Activ.
    """
    flat = _source(source, tech)
    activ, poly = flat.region("Activ"), flat.region("GatPoly")
    pmos_area = flat.region("NWell") & flat.region("pSD")
    holes = rings(flat, tech, ground, supply)
    gates = []
    for gate in (activ & poly).merged().each():
        shape = db.Region(gate)
        kind = "pmos" if (shape - pmos_area).is_empty() else "nmos"
        around = [ring for ring in holes if (shape - db.Region(ring.hole)).is_empty()]
        if not around:
            gates.append(Gate(gate.bbox(), kind, None, "no closed tap ring around it"))
            continue
        ring = min(around, key=lambda ring: ring.hole.area())
        active = next(activ.interacting(shape).each())
        gap = _um(_reach(active, ring.hole))
        wanted = "ntap" if kind == "pmos" else "ptap"
        if ring.kind != wanted:
            fault = f"its innermost ring is the {ring.where()}, not {wanted}"
        elif ring.fault:
            fault = f"its innermost ring, the {ring.where()}, guards nothing: {ring.fault}"
        elif gap > reach + 1e-9:
            fault = f"its innermost ring, the {ring.where()}, is {gap:.3f} um from its Activ, over {reach:g} um"
        else:
            fault = None
        gates.append(Gate(gate.bbox(), kind, gap, fault))
    return gates


def count_unguarded(source, tech=None, **options):
    """Unguarded gate polygons, for a layout with or without an inductor."""
    return sum(1 for gate in guard(source, tech, **options) if gate.fault)


# INDUCTOR KEEP-OUT

def pin_spans(marker, pins):
    """{side: box across the IND pins on that edge of the marker}."""
    edge = marker.bbox()
    spans = {}
    for pin in pins.each():
        box = pin.bbox()
        sides = {
            "bottom": box.bottom <= edge.bottom <= box.top,
            "top": box.bottom <= edge.top <= box.top,
            "left": box.left <= edge.left <= box.right,
            "right": box.left <= edge.right <= box.right,
        }
        side = next((side for side, straddles in sides.items() if straddles), None)
        if side is None:
            raise LayoutCheckError(f"the IND pin at {_box_um(box)} sits on no edge of its marker at {_box_um(edge)}")
        spans[side] = spans.get(side, db.Box()) + box
    return spans


def band(side, span, edge, far):
    """Box across span from the marker edge on side to the line at far, which lies on the same axis."""
    line = getattr(edge, side)
    if side in ("bottom", "top"):
        return db.Box(span.left, min(line, far), span.right, max(line, far))
    return db.Box(min(line, far), span.bottom, max(line, far), span.top)


def _corridors(marker, pins, extent):
    """Boxes from the marker's edges that its pins sit on, across the pins, out to the layout's extent."""
    corridor = db.Region()
    for side, span in pin_spans(marker, pins).items():
        corridor.insert(band(side, span, marker.bbox(), getattr(extent, side)))
    return corridor


def _leads(marker, pins, metal):
    """The feed leads inside the marker: across its pins, from the edge they sit on to the nearest turn metal
    outside that column. Metal of the turns proper starts there."""
    edge = marker.bbox()
    leads = db.Region()
    for side, span in pin_spans(marker, pins).items():
        column = band(side, span, edge, getattr(edge, {"bottom": "top", "top": "bottom", "left": "right", "right": "left"}[side]))
        beside = (metal - db.Region(column)).bbox()
        if not beside.empty():
            leads.insert(band(side, span, edge, getattr(beside, side)))
    return leads


def counted_layers(flat):
    """Regions of the physical layers by name, and the (layer, datatype) of those the kit does not know.

    Markers count against no inductor: IND, TEXT and PWell block, and every text, label, pin and nofill purpose.
    """
    found, unknown = {}, []
    for name, purpose, index, source in flat.layers():
        if name is None:
            key = f"{source[0]}/{source[1]}"
        elif name in MARKER_LAYERS or purpose in MARKER_PURPOSES or (name, purpose) in MARKERS:
            continue
        elif purpose in PHYSICAL_PURPOSES:
            key = name if purpose == "drawing" else f"{name}.{purpose}"
        else:
            continue
        region = db.Region(flat.cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        if name is None:
            unknown.append(source)
        found[key] = found.get(key, db.Region()) + region
    return found, unknown


def keepouts(source, tech=None):
    """Each inductor (polygon of IND drawing) and the distance from its turns to the nearest counted shape.

    The turns are the TopMetal2, TopMetal1 and TopVia2 inside the marker, less the feed leads that run from
    the pins to the outermost turn. The same layers in the feed corridor, the box across the marker's IND
    pins out to the layout's extent, are the inductor's own feeds. Neither counts against it, and every
    other physical shape does.
    """
    flat = _source(source, tech)
    extent = flat.cell.bbox()
    pins = flat.region("IND", "pin")
    layers, _ = counted_layers(flat)
    turn_metal = db.Region()
    for name in TURN_LAYERS:
        turn_metal += layers.get(name, db.Region())
    others = db.Region()
    for name, region in layers.items():
        if name not in TURN_LAYERS:
            others += region
    others.merge()
    bounds = (flat.tech.nm(SEARCH_REACH), extent.width() + extent.height() + 1)

    found = []
    for marker in flat.region("IND").each():
        area = db.Region(marker)
        own_pins = pins.interacting(area)
        if own_pins.is_empty():
            raise LayoutCheckError(f"the inductor marker at {_box_um(marker.bbox())} has no IND pin")
        inside = (turn_metal & area).merged()
        turns = inside - _leads(marker, own_pins, inside)
        if turns.is_empty():
            raise LayoutCheckError(f"the inductor marker at {_box_um(marker.bbox())} holds no turns")
        own = area + _corridors(marker, own_pins, extent)
        shapes = {name: region - own if name in TURN_LAYERS else region for name, region in layers.items()}
        counted = (others + (turn_metal - own)).merged()

        touching = counted.interacting(turns)
        if not touching.is_empty():
            gap, near = 0.0, turns
        else:
            pair, gap = None, math.inf
            for bound in bounds:
                pair, gap = _nearest(turns.separation_check(counted, bound, True, db.Metrics.Euclidian))
                if pair is not None:
                    break
            near = db.Edges() if pair is None else db.Edges(pair.second)
        nearest = sorted(name for name, region in shapes.items() if not region.interacting(near).is_empty())
        found.append(Inductor(marker.bbox(), _um(gap), ", ".join(nearest)))
    return found


# FIGURES

def measure(source, tech=None, ground=GROUND, supply=SUPPLY, reach=RING_REACH, gates_only=False):
    """Both figures of a layout that holds at least one inductor and one MOS gate, or with gates_only the
    guard-ring figure alone of a layout that holds MOS gates and no inductor."""
    flat = _source(source, tech)

    # Each mode refuses the other's layouts, so that an inductor is never left unmeasured
    marked = not flat.region("IND").is_empty()
    if gates_only and marked:
        raise LayoutCheckError("the layout has an inductor marker (IND drawing), so its keep-out must be measured too")
    if not gates_only and not marked:
        raise LayoutCheckError("the layout has no inductor marker (IND drawing), and --gates-only checks one without")
    if (flat.region("Activ") & flat.region("GatPoly")).is_empty():
        raise LayoutCheckError("the layout has no MOS gate (Activ & GatPoly)")

    gates = guard(flat, tech, ground, supply, reach)
    unguarded = sum(1 for gate in gates if gate.fault)
    if gates_only:
        return Figures(unguarded, None, gates, [], [])
    inductors = keepouts(flat, tech)
    _, unknown = counted_layers(flat)
    return Figures(unguarded, min(inductor.keepout_um for inductor in inductors), gates, inductors, unknown)


# NETLIST

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def netlist_devices(path, cell):
    """MOS fingers of cell in an extracted netlist: a device a finger as Magic writes them, or fingers in
    parallel written as one device with their count in m, as our own extraction writes them."""
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"no netlist {path}")
    try:
        found = read_subcircuits(read_text(path), str(path))
    except NetlistError as error:
        raise LayoutCheckError(str(error)) from None
    if cell not in found:
        raise LayoutCheckError(f"{path} holds no subcircuit {cell}")
    try:
        devices = [item for item in instances(found[cell].body, str(path), "xm") if item.model in MOS_MODELS]
        return sum(finger_count(item.words, f"{path}: {item.name}") for item in devices)
    except (NetlistError, FingerError) as error:
        raise LayoutCheckError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moorlc.checks.rf_layout",
                                     description="Count MOS gates without a guard ring and measure the inductors' keep-out.")
    parser.add_argument("gds", nargs="?", type=Path, default=DEFAULT_GDS, help=f"layout to check (default {DEFAULT_GDS})")
    parser.add_argument("--ground", default=GROUND, help=f"net of substrate tap rings (default {GROUND})")
    parser.add_argument("--supply", default=SUPPLY, help=f"net of n-well tap rings (default {SUPPLY})")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist whose MOS devices must be the layout's gates (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", help="the netlist's subcircuit (default the GDS file's name)")
    parser.add_argument("--gates-only", action="store_true",
                        help="count unguarded gates alone, on a layout without an inductor (the default mode refuses it)")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds, ground=args.ground, supply=args.supply, gates_only=args.gates_only)
        # The gates are counted from the GDS, so the netlist under sign-off must be the extraction of that GDS
        if args.netlist:
            devices = netlist_devices(args.netlist, args.cell or args.gds.stem)
            if devices != len(figures.gates):
                raise LayoutCheckError(f"{args.netlist} holds {devices} MOS devices, where {args.gds} has {len(figures.gates)} gates, "
                                       "so the netlist is not this layout's")
    except (LayoutCheckError, KitError) as error:
        print(f"rf_layout: {error}", file=sys.stderr)
        return 1
    for line in figures.notes():
        print(f"note: {line}")
    if args.netlist:
        print(f"note: {len(figures.gates)} gates, as many as the MOS devices of {args.netlist}")
    print(f"unguarded_mos = {figures.unguarded_mos}")
    if figures.keepout_um is not None:
        print(f"keepout_um = {figures.keepout_um:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
