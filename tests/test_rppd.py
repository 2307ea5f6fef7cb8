import klayout.db as db
import pytest

from conftest import labels, new_layout, region
from moorlc.draw import Sketch
from moorlc.primitives import rppd

SIZES = [(0.5, 0.5), (0.5, 5.0), (0.5, 20.0), (0.85, 3.35), (2.0, 1.0)]
DRAWN = ["GatPoly", "PolyRes", "SalBlock", "pSD", "EXTBlock", "Cont", "Metal1"]


def build(tech, width, length, vertical=False):
    """The layout comes back too, since the cell lives only as long as it does."""
    layout = new_layout()
    return layout, rppd.cell(layout, "rppd", width, length, vertical)


def one_box(found):
    assert found.count() == 1 and found.is_box(), f"not one rectangle: {found}"
    return found.bbox()


def heads(tech, cell):
    """Nets of the heads, with the poly under PolyRes left out as the kit's LVS deck does."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def make(name):
        return l2n.make_layer(layout.layer(*tech.layer(name)), name)

    poly = make("GatPoly") - make("PolyRes")
    contact, metal = make("Cont"), make("Metal1")
    text = l2n.make_text_layer(layout.layer(*tech.layer("Metal1", "text")), "Metal1_text")
    for layer in (poly, contact, metal):
        l2n.connect(layer)
    l2n.connect(poly, contact)
    l2n.connect(contact, metal)
    l2n.connect(metal, text)
    l2n.extract_netlist()
    return l2n, l2n.netlist().top_circuit()


@pytest.mark.parametrize("width, length", SIZES)
@pytest.mark.parametrize("vertical", [False, True])
def test_body_has_the_asked_size(tech, width, length, vertical):
    layout, cell = build(tech, width, length, vertical)
    poly = region(tech, cell, "GatPoly")
    one_box(poly)
    body = one_box(poly & region(tech, cell, "SalBlock"))
    assert one_box(region(tech, cell, "PolyRes")) == body
    across, along = (body.width(), body.height()) if vertical else (body.height(), body.width())
    assert (across, along) == (tech.nm(width), tech.nm(length))

    # Every contact sits beyond an end of the body, exactly Rppd.c from the SalBlock.
    gap = tech.nm(tech.rule("Rppd.c"))
    for contact in region(tech, cell, "Cont").each():
        box = contact.bbox()
        if vertical:
            assert body.bottom - box.top == gap or box.bottom - body.top == gap
        else:
            assert body.left - box.right == gap or box.left - body.right == gap


@pytest.mark.parametrize("width, length", SIZES)
def test_deck_measures_drawn_size(tech, width, length):
    layout, cell = build(tech, width, length)
    core = (region(tech, cell, "PolyRes") & region(tech, cell, "EXTBlock") & region(tech, cell, "pSD")
            & region(tech, cell, "SalBlock"))
    ports = region(tech, cell, "GatPoly").interacting(core) - core
    assert ports.count() == 2
    ends = core.edges() & ports.edges()
    sides = core.edges().interacting(ends) - ends
    assert sorted(edge.length() for edge in ends.each()) == [tech.nm(width)] * 2
    assert sorted(edge.length() for edge in sides.each()) == [tech.nm(length)] * 2


def test_vertical_is_the_transpose(tech):
    (first, flat), (second, upright) = build(tech, 0.85, 3.35), build(tech, 0.85, 3.35, vertical=True)
    transpose = db.Trans(db.Trans.M45)
    for name in DRAWN:
        assert (region(tech, flat, name).transformed(transpose) ^ region(tech, upright, name)).is_empty(), name


@pytest.mark.parametrize("vertical", [False, True])
def test_pads_carry_their_labels(tech, vertical):
    sketch = Sketch(tech)
    resistor = rppd.draw(sketch, 1000, -2000, 0.5, 5.0, ("BIAS", "GATE"), vertical)
    assert set(resistor.pads) == {"BIAS", "GATE"}
    contacts = sketch.merged("Cont")
    for net, pad in resistor.pads.items():
        assert not (db.Region(pad) & sketch.merged("Metal1")).is_empty()
        assert contacts.inside(db.Region(pad)).count() >= 1, net
    assert (contacts - db.Region(resistor.pads["BIAS"]) - db.Region(resistor.pads["GATE"])).is_empty()
    assert resistor.footprint == sketch.bbox()

    layout, cell = build(tech, 0.5, 5.0, vertical)
    texts = {text.string: text.position() for text in labels(tech, cell, "Metal1")}
    assert set(texts) == {"PLUS", "MINUS"}
    pads = list(region(tech, cell, "Metal1").each())
    for name, point in texts.items():
        assert sum(pad.bbox().contains(point) for pad in pads) == 1, name


@pytest.mark.parametrize("width, length", [(0.5, 0.5), (0.5, 5.0)])
def test_heads_are_not_shorted(tech, width, length):
    layout, cell = build(tech, width, length)
    extractor, circuit = heads(tech, cell)
    assert sorted(net.name for net in circuit.each_net()) == ["MINUS", "PLUS"]


def test_implants_cover_the_poly(tech):
    layout, cell = build(tech, 0.5, 5.0)
    poly = one_box(region(tech, cell, "GatPoly"))
    for name, rule in (("pSD", "Rppd.b"), ("EXTBlock", "Rppd.d")):
        cover = one_box(region(tech, cell, name))
        margin = tech.nm(tech.rule(rule))
        assert cover.contains(poly.enlarged(margin, margin).p1) and cover.contains(poly.enlarged(margin, margin).p2), name
    body = one_box(region(tech, cell, "SalBlock"))
    assert body.height() == poly.height() + 2 * tech.nm(tech.rule("Sal.c"))


def test_resistance_matches_ngspice():
    # ngspice 'op' on the kit's rppd subcircuit at res_typ
    assert rppd.resistance(0.5, 5.0) == pytest.approx(2679.064, rel=1e-5)
    assert rppd.resistance(0.5, 20.0) == pytest.approx(10296.25, rel=1e-5)
    assert rppd.resistance(1.0, 2.0) == pytest.approx(583.8353, rel=1e-5)


@pytest.mark.parametrize("sizes, message", [
    ({"width": 0.45}, "Rppd.a"),
    ({"length": 0.45}, "Rppd.e"),
    ({"width": 0.502}, "grid"),
    ({"length": 5.0025}, "grid"),
    ({"width": "0.5"}, "number"),
    ({"length": True}, "number"),
])
def test_bad_sizes_write_nothing(tech, sizes, message):
    layout = new_layout()
    asked = {"width": 0.5, "length": 5.0} | sizes
    with pytest.raises(ValueError, match=message):
        rppd.cell(layout, "rppd", **asked)
    assert layout.cells() == 0
    with pytest.raises(ValueError, match=message):
        rppd.resistance(**asked)


@pytest.mark.parametrize("place, message", [
    ({"x": 3}, "grid"),
    ({"y": 1002}, "grid"),
    ({"x": 1.5}, "whole number"),
    ({"nets": ("PLUS", "PLUS")}, "two different"),
    ({"nets": ("PLUS",)}, "two different"),
    ({"nets": ("PLUS", "")}, "two different"),
    ({"width": 0.45}, "Rppd.a"),
])
def test_bad_placement_draws_nothing(tech, place, message):
    sketch = Sketch(tech)
    asked = {"x": 0, "y": 0, "width": 0.5, "length": 5.0} | place
    with pytest.raises(ValueError, match=message):
        rppd.draw(sketch, **asked)
    assert sketch.shapes == [] and sketch.labels == []
