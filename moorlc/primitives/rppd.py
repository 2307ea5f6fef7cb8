"""Straight rppd poly resistor with a contact head at each end."""

import dataclasses

import klayout.db as db

from moorlc.draw import Sketch
from moorlc.tech import DBU, sg13g2

from .sizes import check_grid, check_min

NETS = ("PLUS", "MINUS")

# Typical values of the kit's rppd model under libs.tech/ngspice/models: rsh_rppd from
# cornerRES.lib (res_typ), the rest from resistors_mod.lib (.subckt rppd). The subcircuit
# widens w by 0.006 um and the r3_cmc model widens it again by its xw of 0.006 um.
# ngspice on that deck gave 2679 ohm for w = 0.5 um and l = 5 um, as does this sum.
# The kit PCell's label counts the widening once and reads 2709 ohm.
SHEET = 260.0  # ohm per square
WIDENING = 0.012  # um
HEAD = 35.0  # ohm um per head (rzspec)


@dataclasses.dataclass
class Resistor:
    pads: dict  # net name: Metal1 pad box in nm
    body: db.Box  # the resistive GatPoly between the heads
    footprint: db.Box  # every drawn layer, the implants included


def _check(tech, width, length):
    check_grid(tech, "width", width)
    check_grid(tech, "length", length)
    check_min(tech, "width", width, "Rppd.a")
    check_min(tech, "length", length, "Rppd.e")


def _check_nets(nets):
    if (not isinstance(nets, (tuple, list)) or len(nets) != 2
            or not all(isinstance(net, str) and net for net in nets) or nets[0] == nets[1]):
        raise ValueError(f"nets must be two different net names, not {nets!r}")


def head_length(tech):
    """GatPoly beyond each end of the body: the salicided gap, one contact and its poly enclosure."""
    return tech.rule("Sal.e") + tech.rule("Cnt.a") + tech.rule("Cnt.d")


def draw(sketch, x, y, width, length, nets=NETS, vertical=False):
    """Add one resistor to sketch with its body's lower-left corner at (x, y) in nm.

    width and length are in um. PLUS is the head at the left (at the bottom when vertical).
    The kit's LVS deck measures l along the SalBlock, which covers exactly the drawn body.
    """
    tech = sketch.tech
    _check(tech, width, length)
    _check_nets(nets)
    for label, value in (("x", x), ("y", y)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise ValueError(f"{label} must be a whole number of nm, not {value!r}")
        if not tech.on_grid(value * DBU):
            raise ValueError(f"{label} {value} nm is off the {tech.grid * 1000:g} nm grid (Grid Rules, Section 3.1 of the SG13G2 Layout Rules)")

    nm = tech.nm
    across, along = nm(width), nm(length)
    contact, poly_cover = nm(tech.rule("Cnt.a")), nm(tech.rule("Cnt.d"))
    gap = nm(tech.rule("Rppd.c"))  # SalBlock to Cont, both least and most
    endcap = nm(tech.rule("M1.c1"))
    head = nm(head_length(tech))
    salicide_block = nm(tech.rule("Sal.c"))
    implant = max(nm(tech.rule("Rppd.b")), nm(tech.rule("Rppd.d")), salicide_block)

    def place(start, low, end, high):
        """A box given along and across the body, in nm from (x, y)."""
        if vertical:
            return x + low, y + start, x + high, y + end
        return x + start, y + low, x + end, y + high

    # Poly and the layers that make it rppd. GatPoly runs through the body under PolyRes, which
    # the LVS deck needs there. The DRC deck and Magic take the union of the two.
    sketch.box("GatPoly", *place(-head, 0, along + head, across))
    sketch.box("PolyRes", *place(0, 0, along, across))
    sketch.box("SalBlock", *place(0, -salicide_block, along, across + salicide_block))
    for layer in ("pSD", "EXTBlock"):
        sketch.box(layer, *place(-head - implant, -implant, along + head + implant, across + implant))

    # Heads: a row of square contacts under a Metal1 pad
    pads = {}
    for net, start in ((nets[0], -gap - contact), (nets[1], along + gap)):
        sketch.cuts("Cont", contact, nm(tech.rule("Cnt.b")), *place(start, poly_cover, start + contact, across - poly_cover))
        pad = place(start - endcap, 0, start + contact + endcap, across)
        sketch.box("Metal1", *pad, net)
        pads[net] = db.Box(*pad)

    footprint = db.Box(*place(-head - implant, -implant, along + head + implant, across + implant))
    return Resistor(pads, db.Box(*place(0, 0, along, across)), footprint)


def resistance(width, length, tech=None):
    """Nominal resistance in ohm at the typical corner, for width and length in um."""
    _check(tech or sg13g2(), width, length)
    return SHEET * length / (width + WIDENING) + 2 * HEAD / width


def cell(layout, name, width, length, vertical=False, tech=None):
    """A lone resistor labelled PLUS and MINUS. Nothing is written when a size is refused."""
    sketch = Sketch(tech or sg13g2())
    resistor = draw(sketch, 0, 0, width, length, NETS, vertical)
    for net, pad in resistor.pads.items():
        centre = pad.center()
        sketch.label("Metal1", net, centre.x, centre.y)
    return sketch.write(layout, name)
