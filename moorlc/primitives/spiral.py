"""Octagonal symmetric spiral on TopMetal2 with TopMetal1 underpasses, inside a substrate ring."""

import dataclasses
import math

import klayout.db as db

from moorlc.draw import Label, Sketch
from moorlc.tech import DBU, sg13g2

from . import guard_ring
from .sizes import check_count, check_grid, check_min

# Layout device text, and the class that the kit's KLayout deck extracts (our model subcircuits carry it)
DEVICES = {1: "inductor2", 2: "inductor3"}
MODELS = {1: "inductor", 2: "inductor3"}
PORTS = {1: ("LA", "LB", "VSS"), 2: ("LA", "LB", "LC", "VSS")}

PIN_REACH = 0.2  # um an IND pin reaches either side of the marker edge, short of the ring
NOFILL = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
ROOT2 = math.sqrt(2)


@dataclasses.dataclass
class Spiral:
    cell: db.Cell
    sketch: Sketch
    plan: "Plan"
    device: dict  # model, w, s, d (um) and nr_r as the kit's LVS deck reports them


def deck_diameter(width, space, outer_diameter, turns):
    """The d that the kit's LVS deck reports, in um.

    The deck (calc_ind_params) takes the width of the spiral's extent along the edge facing away from
    the ports and subtracts 2 nr_r w and 2 (nr_r - 1) s. The feeds leave inside that width, so the
    extent is the outer diameter across flats, and d is the innermost turn's inner width across flats.
    """
    return round(outer_diameter - 2 * turns * width - 2 * (turns - 1) * space, 6)


def device(width=8.0, space=2.0, outer_diameter=111.0, turns=2, **_):
    """The kit device for these sizes: the extracted class and the deck's parameters in um."""
    return {"model": MODELS[turns], "w": width, "s": space, "d": deck_diameter(width, space, outer_diameter, turns),
            "nr_r": turns}


# PLAN

def _octagon(radius, diagonal):
    """Octagon with its flats at |x|, |y| = radius and its diagonals at |x| + |y| = diagonal (nm)."""
    corner = diagonal - radius
    points = [(radius, -corner), (radius, corner), (corner, radius), (-corner, radius),
              (-radius, corner), (-radius, -corner), (-corner, -radius), (corner, -radius)]
    return db.Polygon([db.Point(x, y) for x, y in points])


@dataclasses.dataclass
class Plan:
    """The spiral's geometry in nm, its centre at the origin and its ports below."""

    width: int
    space: int
    turns: int
    diagonal_width: int  # w and s along the 45 degree sides, rounded up to the grid so neither shrinks
    diagonal_space: int
    radii: list  # (flat, diagonal) of each turn's outer edge, outermost first
    gap: int  # half the opening in the outer turn where the feeds leave
    cut: int = 0  # TopMetal2 of the turns stops at |x| = cut on either side of the crossing
    landing: int = 0  # TopMetal1 underpass reaches |x| = landing

    def flat(self, turn):
        """Half length of a turn's inner flat."""
        radius, diagonal = self.radii[turn]
        return (diagonal - self.diagonal_width) - (radius - self.width)

    @property
    def outer(self):
        return self.radii[0][0]

    def crossing_levels(self):
        """Bottom and top of the outer and inner tracks at the top of the spiral."""
        outer = self.outer
        inner = self.radii[1][0]
        return outer - self.width, outer, inner - self.width, inner


def _plan(tech, w, s, outer, turns):
    """The plan for width w, space s and outer half width outer (nm), or None where the feeds or the crossing don't fit."""
    step = tech.nm(tech.grid)

    def up(value, unit=step):
        return math.ceil(value / unit - 1e-9) * unit

    diagonal_width, diagonal_space = up(w * ROOT2, 2 * step), up(s * ROOT2, 2 * step)
    diagonal = round(outer * ROOT2 / step) * step
    radii = [(outer - turn * (w + s), diagonal - turn * (diagonal_width + diagonal_space)) for turn in range(turns)]
    gap = s // 2 if turns == 1 else w // 2 + s
    plan = Plan(w, s, turns, diagonal_width, diagonal_space, radii, gap)
    if plan.flat(turns - 1) <= 0 or plan.gap + w > plan.flat(0):
        return None
    if turns == 2:
        # The TopMetal2 ends beside the bridge keep s from its 45 degree edge
        plan.cut = up(diagonal_width // 2 - s // 2 + s * ROOT2)
        plan.landing = min(plan.cut + w, plan.flat(1))
        enclosure = tech.nm(max(tech.rule("TV2.c"), tech.rule("TV2.d")))
        if plan.landing - plan.cut < tech.nm(tech.rule("TV2.a")) + 2 * enclosure:
            return None
    return plan


def least_diameter(tech, width, space, turns):
    """Smallest outer diameter in um, in steps of twice the grid, that leaves room for the feeds and the crossing."""
    step = tech.nm(tech.grid)
    w, s = tech.nm(width), tech.nm(space)
    low, high = 0, 8 * turns * (w + s) // step * step
    while high - low > step:
        middle = (low + high) // (2 * step) * step
        low, high = (low, middle) if _plan(tech, w, s, middle, turns) else (middle, high)
    return round(2 * high * DBU, 6)


def _check(tech, width, space, outer_diameter, turns, keepout, ring_width):
    check_count("turns", turns)
    if turns not in DEVICES:
        raise ValueError(f"turns must be 1 (inductor2) or 2 (centre-tapped inductor3), not {turns}")
    for label, value in (("width", width), ("space", space), ("outer diameter", outer_diameter),
                         ("keepout", keepout), ("ring width", ring_width)):
        check_grid(tech, label, value)
    # Halves of these are drawn either side of the axis
    for label, value in (("width", width), ("space", space), ("outer diameter", outer_diameter)):
        if not tech.on_grid(value / 2):
            raise ValueError(f"{label} {value:g} um must be a multiple of {2 * tech.grid * 1000:g} nm, so that its half "
                             f"stays on the {tech.grid * 1000:g} nm grid (Grid Rules, Section 3.1 of the SG13G2 Layout Rules)")
    check_min(tech, "width", width, "TM2.a")
    check_min(tech, "space", space, "TM2.b")
    if keepout < width - 1e-9:
        raise ValueError(f"keepout {keepout:g} um must be at least the width ({width:g} um), which the ports' via landings "
                         f"take inside the marker")
    check_min(tech, "ring width", ring_width, "Cnt.c", tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c"))
    plan = _plan(tech, tech.nm(width), tech.nm(space), tech.nm(outer_diameter) // 2, turns)
    if plan is None:
        least = least_diameter(tech, width, space, turns)
        raise ValueError(f"outer diameter {outer_diameter:g} um is too small for {turns} turn(s) of width {width:g} um "
                         f"at space {space:g} um: the feeds{' and the crossing' if turns > 1 else ''} need at least {least:g} um")
    return plan


# DRAWING

def _crossing(sketch, plan, tech):
    """Outer-left to inner-right on a TopMetal2 bridge, inner-left to outer-right on a TopMetal1 underpass."""
    outer_bottom, outer_top, inner_bottom, inner_top = plan.crossing_levels()
    middle = outer_bottom - plan.space // 2
    low, high = middle - plan.diagonal_width // 2, middle + plan.diagonal_width // 2
    cut, landing = plan.cut, plan.landing

    def bridge(end):
        points = [(-end, outer_top), (high - outer_top, outer_top), (high - inner_top, inner_top), (end, inner_top),
                  (end, inner_bottom), (low - inner_bottom, inner_bottom), (low - outer_bottom, outer_bottom), (-end, outer_bottom)]
        return db.Polygon([db.Point(x, y) for x, y in points])

    sketch.region("TopMetal2", db.Region(bridge(cut)))
    sketch.region("TopMetal1", db.Region(bridge(landing)).transformed(db.Trans(db.Trans.M90)))

    # Via arrays where the underpass meets the outer-right and inner-left ends
    size = tech.nm(tech.rule("TV2.a"))
    space = tech.nm(tech.rule("TV2.b"))
    enclosure = tech.nm(max(tech.rule("TV2.c"), tech.rule("TV2.d")))
    sketch.cuts("TopVia2", size, space, cut + enclosure, outer_bottom + enclosure, landing - enclosure, outer_top - enclosure)
    sketch.cuts("TopVia2", size, space, -landing + enclosure, inner_bottom + enclosure, -cut - enclosure, inner_top - enclosure)


def draw(width=8.0, space=2.0, outer_diameter=111.0, turns=2, keepout=15.0, ring_width=0.5, tech=None):
    """The spiral as a Sketch, with its Plan. Sizes in um; outer_diameter is across the flats of the outer turn.

    One turn is the kit's inductor2 with ports LA and LB. Two turns are inductor3, centre-tapped at LC
    on the inner turn. The ptap ring on VSS is keepout from the turns, and the feeds cross it to the cell edge.
    """
    tech = tech or sg13g2()
    plan = _check(tech, width, space, outer_diameter, turns, keepout, ring_width)
    nm = tech.nm
    w = plan.width
    sketch = Sketch(tech)

    # TURNS
    turns_region = db.Region()
    for radius, diagonal in plan.radii:
        turns_region += db.Region(_octagon(radius, diagonal)) - db.Region(_octagon(radius - w, diagonal - plan.diagonal_width))
    outer = plan.outer
    turns_region -= db.Region(db.Box(-plan.gap, -outer, plan.gap, -outer + w))
    if turns == 2:
        outer_bottom, outer_top, inner_bottom, inner_top = plan.crossing_levels()
        turns_region -= db.Region(db.Box(-plan.cut, inner_bottom, plan.cut, outer_top))
        _crossing(sketch, plan, tech)
    sketch.region("TopMetal2", turns_region)

    # MARKERS
    # The ring stays outside the IND marker, because the deck drops inductor metal over Activ inside it
    margin = nm(keepout)
    marker = db.Box(-outer - margin, -outer - margin, outer + margin, outer + margin)
    sketch.region("IND", db.Region(marker))
    sketch.region("PWell", db.Region(marker), purpose="block")
    for layer in NOFILL:
        sketch.region(layer, db.Region(marker), purpose="nofill")
    sketch.labels.append(Label(("TEXT", "drawing"), DEVICES[turns], 0, 0))

    # RING
    clearance = max(nm(tech.rule("pSD.c1")), nm(tech.rule("PWB.f")))
    guard_ring.draw(sketch, marker.enlarged(clearance, clearance), nm(ring_width), "ptap", "VSS")
    bottom = sketch.bbox().bottom

    # FEEDS
    feeds = {"LA": (-plan.gap - w, -plan.gap), "LB": (plan.gap, plan.gap + w)}
    tops = {"LA": -outer + w, "LB": -outer + w}
    if turns == 2:
        feeds["LC"] = (-(w // 2), w // 2)
        tops["LC"] = -plan.radii[1][0] + w
    size, space_via = nm(tech.rule("TV2.a")), nm(tech.rule("TV2.b"))
    enclosure = nm(max(tech.rule("TV2.c"), tech.rule("TV2.d")))
    reach = nm(PIN_REACH)
    edge = marker.bottom
    for net, (left, right) in feeds.items():
        sketch.box("TopMetal2", left, bottom, right, tops[net], net)
        # The deck takes inductor3's LA and LB on TopMetal1 and its LC on TopMetal2
        if turns == 2 and net != "LC":
            sketch.box("TopMetal1", left, bottom, right, edge + w, net)
            sketch.cuts("TopVia2", size, space_via, left + enclosure, edge + enclosure, right - enclosure, edge + w - enclosure)
        # A port counts only where its IND pin meets the marker edge, and the pin joins it to the feed outside
        sketch.box("IND", left, edge - reach, right, edge + reach, net, purpose="pin")
        sketch.label("IND", net, (left + right) // 2, edge)
        # Magic reads no metal inside the IND marker, so the port label sits on the feed outside it
        sketch.label("TopMetal2", net, (left + right) // 2, bottom + sketch.half(edge - reach - bottom))
    return sketch, plan


def generate(layout, name="spiral", **sizes):
    """Write the spiral into a new cell of layout. Nothing is written when a size is refused."""
    sketch, plan = draw(**sizes)
    return Spiral(sketch.write(layout, name), sketch, plan, device(**sizes))
