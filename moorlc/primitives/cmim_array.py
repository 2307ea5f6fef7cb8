"""Array of cap_cmim units on a shared Metal5 bottom plate and TopMetal1 top plate, with optional dummy rings."""

import dataclasses

import klayout.db as db

from moorlc.draw import Sketch
from moorlc.tech import DBU, sg13g2

from .sizes import check_count, check_grid, check_min

PORTS = ("TOP", "BOTTOM")


@dataclasses.dataclass
class Unit:
    box: db.Box  # footprint, the Metal5 plate
    mim: db.Box
    top: db.Box  # TopMetal1 plate, over the MIM
    bottom: db.Box  # Metal5 plate, Mim.c wider than the MIM on every side


@dataclasses.dataclass
class Array:
    cell: db.Cell
    units: list  # (column, row, Unit) of the active units, from the lower left
    dummies: list  # Unit of every dummy
    sketch: Sketch


def _rules(tech):
    names = ["Mim.b", "Mim.c", "Mim.d", "TV1.a", "TV1.b", "TV1.c", "TV1.d", "TM1.a", "TM1.b", "Mn.b", "Mn.f"]
    return {name: tech.nm(tech.rule(name)) for name in names}


def check_unit(tech, width, length):
    """Sizes of one unit in um."""
    for label, value in (("unit width", width), ("unit length", length)):
        check_grid(tech, label, value)
        check_min(tech, label, value, "Mim.a")
        # The top plate stays inside the MIM, so the MIM must be as wide as a TopMetal1 line
        check_min(tech, label, value, "TM1.a")
    most = tech.rule("Mim.g")
    if width * length > most + 1e-9:
        raise ValueError(f"unit area {width * length:g} um2 is over Mim.g ({most:g} um2 per MIM device)")


def unit(sketch, x, y, width, length, top_net, bottom_net):
    """One cap_cmim whose MIM has its lower left corner at (x, y). All values in nm."""
    tech = sketch.tech
    step = tech.nm(tech.grid)
    if x % step or y % step:
        raise ValueError(f"unit corner ({x}, {y}) nm is off the {step} nm grid (Grid Rules, Section 3.1 of the SG13G2 Layout Rules)")
    check_unit(tech, width * DBU, length * DBU)
    rule = _rules(tech)

    mim = db.Box(x, y, x + width, y + length)
    bottom = mim.enlarged(rule["Mim.c"], rule["Mim.c"])
    sketch.region("MIM", db.Region(mim))
    sketch.region("Metal5", db.Region(bottom), bottom_net)
    sketch.region("TopMetal1", db.Region(mim), top_net)

    # Vmim takes the TopVia1 rules inside a MIM (SG13G2 Layout Rules, Section 6.11): TV1.a, MIM.d,
    # and TV1.d so that the top plate can stay inside the MIM. The space between cuts is the 0.84 um
    # that the kit's cmim PCell uses, twice TV1.b.
    inset = max(rule["Mim.d"], rule["TV1.d"])
    sketch.cuts("Vmim", rule["TV1.a"], 2 * rule["TV1.b"], mim.left + inset, mim.bottom + inset,
                mim.right - inset, mim.top - inset)
    return Unit(bottom, mim, mim, bottom)


def _check(tech, width, length, rows, columns, dummies):
    check_unit(tech, width, length)
    check_count("rows", rows)
    check_count("columns", columns)
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise ValueError(f"dummies must be a whole number of rings of at least 0, not {dummies!r}")
    total = width * length * (rows + 2 * dummies) * (columns + 2 * dummies)
    most = tech.rule("Mim.gR")
    if total > most + 1e-9:
        raise ValueError(f"total MIM area {total:g} um2 is over Mim.gR ({most:g} um2 per chip)")


def _tie_ring(sketch, rule, block):
    """TopVia1 ring outside the dummy MIMs, from the dummy top plates down to Metal5. Returns its outer box."""
    # Magic's IHP deck keeps TopVia1 MIM.c + MIM.d + M5.b (1.17 um) from a MIM contact
    clear = rule["Mim.c"] + rule["Mn.b"] + rule["Mim.d"]
    size, space = rule["TV1.a"], rule["TV1.b"]
    inner = block.enlarged(clear, clear)
    outer = inner.enlarged(size, size)
    sketch.cuts("TopVia1", size, space, outer.left, outer.bottom, outer.right, inner.bottom)
    sketch.cuts("TopVia1", size, space, outer.left, inner.top, outer.right, outer.top)
    sketch.cuts("TopVia1", size, space, outer.left, inner.bottom + space, inner.left, inner.top - space)
    sketch.cuts("TopVia1", size, space, inner.right, inner.bottom + space, outer.right, inner.top - space)
    return outer


def draw(width=18.2, length=18.2, rows=2, columns=2, dummies=0, top="TOP", bottom="BOTTOM", tie=None, tech=None):
    """The array as a Sketch. Sizes in um; dummies in rings around the active units, tied to tie (default bottom)."""
    tech = tech or sg13g2()
    _check(tech, width, length, rows, columns, dummies)
    tie = tie or bottom
    rule = _rules(tech)
    nm = tech.nm
    sketch = Sketch(tech)

    # One gap everywhere: TM1.b between the top plates of a dummy and an active unit, and Mn.f between
    # their Metal5 plates when the tie net is not the bottom net
    gap = max(rule["Mim.b"], rule["TM1.b"], 2 * rule["Mim.c"] + rule["Mn.f"])
    pitch_x, pitch_y = nm(width) + gap, nm(length) + gap

    # UNITS
    units, spares = [], []
    for column in range(columns + 2 * dummies):
        for row in range(rows + 2 * dummies):
            active = dummies <= column < columns + dummies and dummies <= row < rows + dummies
            placed = unit(sketch, column * pitch_x, row * pitch_y, nm(width), nm(length),
                          top if active else tie, bottom if active else tie)
            if active:
                units.append((column - dummies, row - dummies, placed))
            else:
                spares.append(placed)

    # Top and bottom buses: plates that run over the gaps between the active units
    active = db.Box()
    for *_, placed in units:
        active += placed.mim
    sketch.region("TopMetal1", db.Region(active), top)
    sketch.region("Metal5", db.Region(active.enlarged(rule["Mim.c"], rule["Mim.c"])), bottom)

    # DUMMY RINGS
    if dummies:
        block = sketch.bbox(["MIM"])
        outer = _tie_ring(sketch, rule, block)
        hole = db.Region(active.enlarged(gap, gap))
        sketch.region("TopMetal1", db.Region(outer.enlarged(rule["TV1.d"], rule["TV1.d"])) - hole, tie)
        plate = db.Region(outer.enlarged(rule["TV1.c"], rule["TV1.c"]))
        if tie != bottom:
            plate -= db.Region(active.enlarged(gap - rule["Mim.c"], gap - rule["Mim.c"]))
        sketch.region("Metal5", plate, tie)
        if tie != bottom:
            sketch.label("Metal5", tie, block.left - rule["Mim.c"] // 2, block.center().y)

    # Pin labels, BOTTOM on the Metal5 margin clear of any MIM
    middle = active.center()
    sketch.label("TopMetal1", top, middle.x, middle.y)
    sketch.label("Metal5", bottom, active.left - rule["Mim.c"] // 2, middle.y)
    return sketch, units, spares


def capacitance(width, length):
    """cap_cmim of one unit in F at the typical corner, after the kit model's cmim_core: 1.5 fF/um2 and 40 aF/um of edge."""
    return 1.5e-15 * width * length + 2 * 40e-18 * (width + length)


def generate(layout, name="cmim_array", **sizes):
    """Write the array into a new cell of layout. Nothing is written when a size is refused."""
    sketch, units, spares = draw(**sizes)
    return Array(sketch.write(layout, name), units, spares, sketch)
