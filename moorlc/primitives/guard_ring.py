"""Closed substrate or n-well tap ring around a box."""

import klayout.db as db

from moorlc.draw import Sketch
from moorlc.tech import sg13g2

from .sizes import check_grid, check_min

KINDS = ("ptap", "ntap")


def draw(sketch, inner, width, kind="ptap", net="VSS"):
    """Add a ring whose Activ hole is the box inner (nm) to sketch. Returns the outer box of the Activ ring."""
    tech = sketch.tech
    if kind not in KINDS:
        raise ValueError(f"guard ring kind {kind!r} is not one of {', '.join(KINDS)}")
    nm = tech.nm
    contact, contact_space = nm(tech.rule("Cnt.a")), nm(tech.rule("Cnt.b"))
    enclosure = nm(tech.rule("Cnt.c"))
    if width < contact + 2 * enclosure:
        raise ValueError(f"guard ring width {width / 1000:g} um is under Cnt.a + 2 Cnt.c ({(contact + 2 * enclosure) / 1000:g} um)")
    if inner.width() <= 0 or inner.height() <= 0:
        raise ValueError("guard ring inner box is empty")

    outer = inner.enlarged(width, width)
    ring = db.Region(outer) - db.Region(inner)
    sketch.region("Activ", ring, net)
    sketch.region("Metal1", ring, net)
    if kind == "ptap":
        implant = nm(tech.rule("pSD.c1"))
        sketch.region("pSD", db.Region(outer.enlarged(implant, implant)) - db.Region(inner.enlarged(-implant, -implant)), net)
    else:
        well = nm(tech.rule("NW.e"))
        sketch.region("NWell", db.Region(outer.enlarged(well, well)), net)

    # Contacts down the centre line of each side
    low, high = outer.bottom + width // 2, outer.top - width // 2
    for centre in (low, high):
        sketch.cuts("Cont", contact, contact_space, outer.left + enclosure, centre - contact // 2,
                    outer.right - enclosure, centre - contact // 2 + contact)
    bottom, top = low + contact // 2 + contact_space, high - contact // 2 - contact_space
    if top - bottom >= contact:
        for centre in (outer.left + width // 2, outer.right - width // 2):
            sketch.cuts("Cont", contact, contact_space, centre - contact // 2, bottom, centre - contact // 2 + contact, top)
    sketch.label("Metal1", net, outer.left + width // 2, (outer.bottom + outer.top) // 2)
    return outer


def cell(layout, name, width_um, height_um, ring_um=0.5, kind="ptap", net="VSS", tech=None):
    """A lone ring, its hole width_um by height_um, for tests and for checking the kit's decks."""
    tech = tech or sg13g2()
    for label, value in (("hole width", width_um), ("hole height", height_um), ("ring width", ring_um)):
        check_grid(tech, label, value)
    check_min(tech, "ring width", ring_um, "Act.a")
    sketch = Sketch(tech)
    draw(sketch, db.Box(0, 0, tech.nm(width_um), tech.nm(height_um)), tech.nm(ring_um), kind, net)
    return sketch.write(layout, name)
