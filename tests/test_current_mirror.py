import klayout.db as db
import pytest

from conftest import nets, new_layout, placed_labels, region, terminals
from moorlc.primitives import current_mirror

DRAWN = ["Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
SMALL = {"finger_width": 1.0, "fingers": 4, "ratio": 3, "length": 0.5}


def build(**sizes):
    layout = new_layout()
    mirror = current_mirror.generate(layout, "mirror", **{**SMALL, **sizes})
    return layout, mirror


def fingers(tech, cell, rail):
    """{'R': [(x, y, w)], 'O': [...], 'dummy': [...]} in nm, from the devices that KLayout finds."""
    found = {"R": [], "O": [], "dummy": []}
    extractor, circuit = nets(tech, cell)
    for device in circuit.each_device():
        ends = terminals(device)
        place = device.trans.disp
        point = (round(place.x * 1000), round(place.y * 1000), device.parameter("W"))
        drains = {ends["S"], ends["D"]}
        if set(ends.values()) == {rail}:
            found["dummy"].append(point)
        elif ends["G"] == "IN" and drains == {"IN", rail}:
            found["R"].append(point)
        elif ends["G"] == "IN" and drains == {"OUT", rail}:
            found["O"].append(point)
        else:
            raise AssertionError(f"a finger is wired to {ends}")
    return found


def centroid(points):
    total = sum(w for _, _, w in points)
    return (sum(x * w for x, _, w in points) / total, sum(y * w for _, y, w in points) / total)


@pytest.mark.parametrize("kind, rail", [("n", "VSS"), ("p", "VDD")])
@pytest.mark.parametrize("ratio, count", [(1, 4), (2, 4), (3, 8), (16, 4)])
def test_ratio_and_common_centroid(tech, kind, rail, ratio, count):
    layout, mirror = build(kind=kind, ratio=ratio, fingers=count)
    found = fingers(tech, mirror.cell, rail)
    reference = sum(w for _, _, w in found["R"])
    output = sum(w for _, _, w in found["O"])
    assert reference == pytest.approx(count * SMALL["finger_width"])
    assert output == pytest.approx(ratio * reference)
    assert centroid(found["R"]) == pytest.approx(centroid(found["O"]), abs=1)


def test_order_puts_the_reference_in_the_middle():
    assert current_mirror.finger_order(4, 2) == ["OORROO", "OORROO"]
    assert current_mirror.finger_order(4, 3) == ["OORROOOO", "OOOORROO"]


@pytest.mark.parametrize("kind", ["n", "p"])
def test_layout_turns_onto_itself(tech, kind):
    layout, mirror = build(kind=kind, ratio=2)
    cell = mirror.cell
    box = cell.bbox()
    turn = db.Trans(db.Trans.R180, db.Vector(box.left + box.right, box.bottom + box.top))
    for name in DRAWN:
        drawn = region(tech, cell, name)
        assert (drawn.transformed(turn) ^ drawn).is_empty(), name


@pytest.mark.parametrize("kind, rail", [("n", "VSS"), ("p", "VDD")])
@pytest.mark.parametrize("count", [0, 1, 2])
def test_dummies_are_present_and_tied(tech, kind, rail, count):
    layout, mirror = build(kind=kind, dummies=count)
    found = fingers(tech, mirror.cell, rail)
    assert len(found["dummy"]) == 4 * count
    xs = [x for x, _, _ in found["R"] + found["O"]]
    assert all(x < min(xs) or x > max(xs) for x, _, _ in found["dummy"])


@pytest.mark.parametrize("kind, rail", [("n", "VSS"), ("p", "VDD")])
def test_pin_labels_sit_on_their_own_nets(tech, kind, rail):
    layout, mirror = build(kind=kind)
    cell = mirror.cell
    extractor, circuit = nets(tech, cell)
    assert sorted(net.name for net in circuit.each_net()) == sorted(["IN", "OUT", rail])
    assert sorted(text.string for text, _ in placed_labels(tech, cell)) == sorted(["IN", "OUT", rail])


def test_pmos_sits_in_a_well_with_its_implant(tech):
    layout, mirror = build(kind="p")
    cell = mirror.cell
    well = region(tech, cell, "NWell")
    implant = region(tech, cell, "pSD")
    gates = region(tech, cell, "Activ") & region(tech, cell, "GatPoly")
    assert well.count() == 1
    assert (region(tech, cell, "Activ") - well).is_empty()
    assert (gates - implant).is_empty()
    # The tap ring is n+, so the implant stays inside its hole
    ring = region(tech, cell, "Activ").with_holes(1, None)
    assert ring.count() == 1
    assert (implant & ring).is_empty()


def test_nmos_has_no_well(tech):
    layout, mirror = build(kind="n")
    assert region(tech, mirror.cell, "NWell").is_empty()


@pytest.mark.parametrize("sizes, message", [
    ({"finger_width": 0.295}, "Cnt.c"),
    ({"length": 0.125}, "Gat.a1"),
    ({"finger_width": 1.002}, "grid"),
    ({"length": 0.5025}, "grid"),
    ({"fingers": 0}, "at least 1"),
    ({"fingers": 6}, "multiple of 4"),
    ({"ratio": 0}, "at least 1"),
    ({"ratio": 2.5}, "whole number"),
    ({"dummies": -1}, "dummies"),
    ({"kind": "x"}, "kind"),
    ({"ring_width": 0.295}, "Cnt.c"),
])
def test_bad_sizes_write_nothing(sizes, message):
    layout = new_layout()
    with pytest.raises(ValueError, match=message):
        current_mirror.generate(layout, "mirror", **{**SMALL, **sizes})
    assert layout.cells() == 0
