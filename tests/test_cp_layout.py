import copy

import klayout.db as db
import pytest

from conftest import labels, new_layout, region
from moorlc import cells
from moorlc.blocks import cp
from moorlc.cells import CP_SIZES
from moorlc.checks import rf_layout


@pytest.fixture(scope="module")
def layout():
    return new_layout()


@pytest.fixture(scope="module")
def built(layout):
    return cp.generate(layout, "cp", CP_SIZES)


def sizes_with(role, **changes):
    sizes = copy.deepcopy(CP_SIZES)
    sizes[role].update(changes)
    return sizes


def gate_count(sizes):
    count = 0
    for role in cp.MIRROR_KINDS:
        mirror = sizes[role]
        count += (mirror["ratio"] + 1) * mirror["fingers"] + 4 * mirror["dummies"]
    return count + sum(sizes[role]["fingers"] for role in cp.DEVICES)


@pytest.mark.parametrize("net", cp.PORTS + cp.INTERNAL)
def test_net_labelled_on_its_metal(tech, built, net):
    found = [(text, metal) for metal in ("Metal1", "Metal2", "Metal3") for text in labels(tech, built.cell, metal) if text.string == net]
    assert found, f"no label {net}"
    for text, metal in found:
        spot = db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))
        assert not region(tech, built.cell, metal).interacting(spot).is_empty(), f"{net} is not on {metal}"


def test_every_gate_sits_in_its_own_kind_of_ring(layout, built):
    gates = rf_layout.guard(layout)
    assert len(gates) == gate_count(CP_SIZES)
    assert [gate.fault for gate in gates if gate.fault] == []
    assert {gate.kind for gate in gates} == {"nmos", "pmos"}


def test_a_deleted_ring_leaves_its_gates_unguarded(tech, layout, built):
    copied = layout.dup()
    cell = copied.cell("cp")
    ring = built.parts["switch_n"]
    width = tech.nm(cp.RING)
    band = db.Region(ring) - db.Region(ring.enlarged(-width, -width))
    index = copied.find_layer(*tech.layer("Activ"))
    kept = db.Region(cell.shapes(index)) - band
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)
    faults = [gate for gate in rf_layout.guard(copied) if gate.fault]
    assert len(faults) == CP_SIZES["switch_n"]["fingers"]


def test_dimensions(built):
    box = built.sketch.bbox()
    parts = built.parts
    assert 10_000 < box.width() < 300_000 and 10_000 < box.height() < 300_000
    assert box.area() < 3 * sum(part.area() for part in parts.values())
    names = list(parts)
    for index, name in enumerate(names):
        for other in names[index + 1:]:
            assert not parts[name].overlaps(parts[other]), f"{name} overlaps {other}"

    # The NMOS mirrors side by side and drawn alike, the PMOS row above them
    feed, sink = parts["feed"], parts["sink"]
    assert (feed.width(), feed.height(), feed.bottom) == (sink.width(), sink.height(), sink.bottom)
    assert feed.right < sink.left
    assert min(parts[name].bottom for name in ("source", "switch_p", "inverter_p")) > max(feed.top, sink.top)


@pytest.mark.parametrize("role, changes", [
    ("switch_n", dict(fingers=3)),
    ("inverter_p", dict(fingers=2, finger_width=3.0)),
    ("inverter_n", dict(finger_width=0.3)),
    ("sink", dict(fingers=8, ratio=2)),
    ("source", dict(fingers=4, ratio=3)),
])
def test_other_sizes_still_guarded(role, changes):
    sizes = sizes_with(role, **changes)
    layout = new_layout()
    cp.generate(layout, "cp", sizes)
    gates = rf_layout.guard(layout)
    assert len(gates) == gate_count(sizes)
    assert not [gate for gate in gates if gate.fault]


@pytest.mark.parametrize("sizes, message", [
    (sizes_with("switch_n", fingers=0), "fingers"),
    (sizes_with("switch_p", fingers=2.0), "fingers"),
    (sizes_with("inverter_n", finger_width=0.29), "finger width"),
    (sizes_with("inverter_p", length=0.125), "length"),
    (sizes_with("switch_n", finger_width="5"), "finger width"),
    (sizes_with("switch_p", kind="p"), "switch_p sizes"),
    (sizes_with("sink", fingers=6), "multiple of 4"),
    (sizes_with("source", kind="n"), "source mirror"),
    ({role: values for role, values in CP_SIZES.items() if role != "inverter_n"}, "lack inverter_n"),
])
def test_refused_sizes(sizes, message):
    layout = new_layout()
    with pytest.raises(ValueError, match=message):
        cp.generate(layout, "cp", sizes)
    assert layout.cells() == 0


def test_command_writes_the_cell(tmp_path):
    assert cells.main(["cp", "--to", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "cp.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["cp"]
