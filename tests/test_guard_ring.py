import klayout.db as db
import pytest

from conftest import labels, new_layout, region
from moorlc.primitives import guard_ring


def one_hole(found):
    polygons = list(found.each())
    return len(polygons) == 1 and polygons[0].holes() == 1


@pytest.mark.parametrize("kind, layers", [("ptap", ["Activ", "pSD", "Metal1"]), ("ntap", ["Activ", "Metal1"])])
def test_ring_is_closed(tech, kind, layers):
    layout = new_layout()
    cell = guard_ring.cell(layout, "ring", (0, 0, 6.0, 4.0), 0.5, kind)
    hole = db.Box(0, 0, 6000, 4000)
    for name in layers:
        found = region(tech, cell, name)
        assert one_hole(found), name
        assert found.interacting(db.Region(hole.enlarged(-100, -100))).is_empty(), f"{name} reaches into the hole"
    if kind == "ntap":
        assert region(tech, cell, "pSD").is_empty()
        assert db.Region(region(tech, cell, "Activ").bbox()).inside(region(tech, cell, "NWell")).count() == 1
    else:
        assert region(tech, cell, "NWell").is_empty()


def test_contacts_on_every_side(tech):
    layout = new_layout()
    cell = guard_ring.cell(layout, "ring", (0, 0, 6.0, 4.0), 0.5)
    contacts = region(tech, cell, "Cont")
    sides = [db.Box(-500, -500, 6500, 0), db.Box(-500, 4000, 6500, 4500), db.Box(-500, 0, 0, 4000), db.Box(6000, 0, 6500, 4000)]
    for side in sides:
        assert contacts.inside(db.Region(side)).count() >= 5
    assert (contacts - region(tech, cell, "Activ")).is_empty()
    assert (contacts - region(tech, cell, "Metal1")).is_empty()


def test_label_names_the_net_on_metal1(tech):
    layout = new_layout()
    cell = guard_ring.cell(layout, "ring", (0, 0, 6.0, 4.0), 0.5, net="VSS")
    texts = labels(tech, cell, "Metal1")
    assert [text.string for text in texts] == ["VSS"]
    assert region(tech, cell, "Metal1").interacting(db.Region(db.Box(texts[0].position(), texts[0].position()).enlarged(1, 1))).count() == 1


@pytest.mark.parametrize("box, width, message", [
    ((0, 0, 6.0, 4.0), 0.295, "Cnt.a"),
    ((0, 0, 6.0, 4.0), 0.14, "Act.a"),
    ((0, 0, 6.002, 4.0), 0.5, "grid"),
    ((0, 0, 6.0, 4.0), 0.5025, "grid"),
    ((0, 0, 6.0, 0.0), 0.5, "empty"),
    ((0, 4.0, 6.0, 0), 0.5, "empty"),
    ((0, 0, 6.0), 0.5, "left, bottom, right, top"),
    ((0, 0, "6", 4.0), 0.5, "number"),
])
def test_bad_sizes_write_nothing(box, width, message):
    layout = new_layout()
    with pytest.raises(ValueError, match=message):
        guard_ring.cell(layout, "ring", box, width)
    assert layout.cells() == 0


def test_smallest_ring_width_is_drawn(tech):
    layout = new_layout()
    cell = guard_ring.cell(layout, "ring", (0, 0, 6.0, 4.0), 0.3)
    assert one_hole(region(tech, cell, "Activ"))


def test_unknown_kind():
    with pytest.raises(ValueError, match="kind"):
        guard_ring.cell(new_layout(), "ring", (0, 0, 6.0, 4.0), 0.5, "nwell")
