import klayout.db as db
import pytest

from conftest import labels, nets, new_layout, placed_labels, region, terminals
from moorlc.primitives import xcp_pair

DRAWN = ["Activ", "GatPoly", "pSD", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]


def build(**sizes):
    layout = new_layout()
    pair = xcp_pair.generate(layout, "xcp_pair", **sizes)
    return layout, pair


def fingers(tech, cell):
    """{'A': [(x, y)], 'B': [...], 'dummy': [...]} in nm, from the devices that KLayout finds."""
    found = {"A": [], "B": [], "dummy": []}
    extractor, circuit = nets(tech, cell)
    for device in circuit.each_device():
        ends = terminals(device)
        place = device.trans.disp
        point = (round(place.x * 1000), round(place.y * 1000))
        if set(ends.values()) == {"VSS"}:
            found["dummy"].append(point)
        elif ends["G"] == "DB" and {ends["S"], ends["D"]} == {"DA", "CS"}:
            found["A"].append(point)
        elif ends["G"] == "DA" and {ends["S"], ends["D"]} == {"DB", "CS"}:
            found["B"].append(point)
        else:
            raise AssertionError(f"a finger is wired to {ends}")
    return found


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


@pytest.mark.parametrize("count", [4, 8, 12])
def test_order_is_common_centroid(tech, count):
    layout, pair = build(fingers=count)
    found = fingers(tech, pair.cell)
    assert len(found["A"]) == len(found["B"]) == count
    assert centroid(found["A"]) == pytest.approx(centroid(found["B"]), abs=1)


@pytest.mark.parametrize("count", [4, 8])
def test_order_is_mirror_symmetric(tech, count):
    layout, pair = build(fingers=count)
    found = fingers(tech, pair.cell)
    everything = found["A"] + found["B"]
    twice_x = min(x for x, _ in everything) + max(x for x, _ in everything)
    twice_y = min(y for _, y in everything) + max(y for _, y in everything)
    a, b = set(found["A"]), set(found["B"])
    # Each row reads the same from either end, and the rows are each other's mirror with the devices exchanged.
    assert {(twice_x - x, y) for x, y in a} == a
    assert {(x, twice_y - y) for x, y in a} == b
    top, bottom = pair.order
    assert top == top[::-1] and bottom == top.translate(str.maketrans("AB", "BA"))


def test_first_cut_order():
    assert xcp_pair.finger_order(8) == ["ABBAABBA", "BAABBAAB"]


def test_layout_turns_onto_itself(tech):
    layout, pair = build()
    cell = pair.cell
    box = cell.bbox()
    turn = db.Trans(db.Trans.R180, db.Vector(box.left + box.right, box.bottom + box.top))
    for name in DRAWN:
        drawn = region(tech, cell, name)
        assert (drawn.transformed(turn) ^ drawn).is_empty(), name
    placed = {text.string: turn * text.position() for text in labels(tech, cell, "Metal3")}
    at = {text.string: text.position() for text in labels(tech, cell, "Metal3")}
    assert placed["DA"] == at["DB"] and placed["DB"] == at["DA"]


@pytest.mark.parametrize("count", [0, 1, 2])
def test_dummies_are_present_and_tied(tech, count):
    layout, pair = build(dummies=count)
    found = fingers(tech, pair.cell)
    assert len(found["dummy"]) == 4 * count
    # Each dummy sits beyond the end of a row.
    xs = [x for x, _ in found["A"] + found["B"]]
    assert all(x < min(xs) or x > max(xs) for x, _ in found["dummy"])


def test_device_sizes(tech):
    layout, pair = build(finger_width=1.5, fingers=8, length=0.13)
    widths = {"A": 0.0, "B": 0.0}
    extractor, circuit = nets(tech, pair.cell)
    for device in circuit.each_device():
        ends = terminals(device)
        assert device.parameter("L") == pytest.approx(0.13)
        if ends["G"] == "DB":
            widths["A"] += device.parameter("W")
        elif ends["G"] == "DA":
            widths["B"] += device.parameter("W")
    assert widths == pytest.approx({"A": 12.0, "B": 12.0})


def test_pin_labels_sit_on_their_own_nets(tech):
    layout, pair = build()
    cell = pair.cell
    extractor, circuit = nets(tech, cell)
    assert sorted(net.name for net in circuit.each_net()) == ["CS", "DA", "DB", "VSS"]
    assert sorted(text.string for text, _ in placed_labels(tech, cell)) == ["CS", "DA", "DB", "VSS"]


@pytest.mark.parametrize("sizes, message", [
    ({"finger_width": 0.295}, "Cnt.c"),
    ({"length": 0.125}, "Gat.a1"),
    ({"finger_width": 1.502}, "grid"),
    ({"length": 0.1325}, "grid"),
    ({"fingers": 0}, "at least 1"),
    ({"fingers": 6}, "multiple of 4"),
    ({"fingers": 8.0}, "whole number"),
    ({"dummies": -1}, "dummies"),
    ({"ring_width": 0.295}, "Cnt.c"),
])
def test_bad_sizes_write_nothing(sizes, message):
    layout = new_layout()
    with pytest.raises(ValueError, match=message):
        xcp_pair.generate(layout, "xcp_pair", **sizes)
    assert layout.cells() == 0


@pytest.mark.parametrize("sizes", [{"finger_width": 0.3}, {"length": 0.13}, {"ring_width": 0.3}, {"fingers": 4}])
def test_smallest_sizes_are_drawn(tech, sizes):
    layout, pair = build(**sizes)
    assert len(fingers(tech, pair.cell)["A"]) == sizes.get("fingers", 8)
