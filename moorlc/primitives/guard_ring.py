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
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ValueError("guard ring box is empty")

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


def cell(layout, name, box, width=0.5, kind="ptap", net="VSS", tech=None):
    """A lone ring around box (left, bottom, right, top, in um), its Activ width in um."""
    tech = tech or sg13g2()
    if len(box) != 4:
        raise ValueError(f"guard ring box must be (left, bottom, right, top), not {box!r}")
    for label, value in zip(("box left", "box bottom", "box right", "box top"), box):
        check_grid(tech, label, value)
    check_grid(tech, "ring width", width)
    check_min(tech, "ring width", width, "Act.a")
    left, bottom, right, top = (tech.nm(value) for value in box)
    if right <= left or top <= bottom:
        raise ValueError(f"guard ring box {tuple(box)} is empty: right must exceed left and top bottom")
    sketch = Sketch(tech)
    draw(sketch, db.Box(left, bottom, right, top), tech.nm(width), kind, net)
    return sketch.write(layout, name)
