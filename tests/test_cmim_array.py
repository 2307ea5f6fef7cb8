import klayout.db as db
import pytest

from conftest import labels, new_layout, region, terminals
from moorlc.draw import Sketch
from moorlc.primitives import cmim_array


def build(**sizes):
    layout = new_layout()
    array = cmim_array.generate(layout, "cmim_array", **sizes)
    return layout, array


def capacitors(tech, cell):
    """KLayout's own extraction over Metal5, TopVia1, TopMetal1 and Vmim, with MIM as the top electrode that only Vmim reaches."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def make(name, purpose="drawing"):
        index = layout.find_layer(*tech.layer(name, purpose))
        return l2n.make_layer(index if index is not None else layout.layer(), f"{name}.{purpose}")

    mim, metal5, topvia, vmim, topmetal = (make(name) for name in ("MIM", "Metal5", "TopVia1", "Vmim", "TopMetal1"))
    texts = {name: l2n.make_text_layer(layout.layer(*tech.layer(name, "text")), name + "_text") for name in ("Metal5", "TopMetal1")}
    l2n.extract_devices(db.DeviceExtractorCapacitor("CMIM", 1.5e-15), {"P1": mim, "P2": metal5})
    for layer in (mim, metal5, topvia, vmim, topmetal):
        l2n.connect(layer)
    for lower, upper in ((metal5, topvia), (topvia, topmetal), (mim, vmim), (vmim, topmetal)):
        l2n.connect(lower, upper)
    l2n.connect(metal5, texts["Metal5"])
    l2n.connect(topmetal, texts["TopMetal1"])
    l2n.extract_netlist()
    return l2n, l2n.netlist().top_circuit()


def placed(device):
    box = device.trans.disp
    return db.Point(round(box.x * 1000), round(box.y * 1000))


def test_plates_enclose_every_mim(tech):
    layout, array = build(rows=2, columns=3, dummies=1)
    cell = array.cell
    nm = tech.nm
    mim, vmim = region(tech, cell, "MIM"), region(tech, cell, "Vmim")
    assert (mim.sized(nm(tech.rule("Mim.c"))) - region(tech, cell, "Metal5")).is_empty()
    assert (vmim - mim.sized(-nm(tech.rule("Mim.d")))).is_empty()
    assert (vmim.sized(nm(tech.rule("TV1.d"))) - region(tech, cell, "TopMetal1")).is_empty()
    assert mim.not_interacting(vmim).is_empty(), "a MIM has no Vmim"
    assert vmim.outside(mim).is_empty()
    assert region(tech, cell, "TopVia1").interacting(mim).is_empty()


@pytest.mark.parametrize("rows, columns, dummies", [(1, 1, 0), (2, 2, 0), (3, 2, 0), (2, 3, 1), (1, 1, 2)])
def test_unit_count(tech, rows, columns, dummies):
    layout, array = build(width=4.0, length=6.0, rows=rows, columns=columns, dummies=dummies)
    assert len(array.units) == rows * columns
    assert len(array.dummies) == (rows + 2 * dummies) * (columns + 2 * dummies) - rows * columns
    assert region(tech, array.cell, "MIM").count() == len(array.units) + len(array.dummies)
    assert sorted((column, row) for column, row, _ in array.units) == [(c, r) for c in range(columns) for r in range(rows)]


def test_labels_sit_on_their_own_nets(tech):
    layout, array = build()
    cell = array.cell
    extractor, circuit = capacitors(tech, cell)
    assert sorted(net.name for net in circuit.each_net()) == ["BOTTOM", "TOP"]
    spots = {}
    for name, text in (("TopMetal1", "TOP"), ("Metal5", "BOTTOM")):
        found = labels(tech, cell, name)
        assert [label.string for label in found] == [text]
        spots[text] = db.Region(db.Box(found[0].position(), found[0].position()).enlarged(1, 1))
        assert not region(tech, cell, name).interacting(spots[text]).is_empty(), f"{text} is not on {name}"
    # BOTTOM sits clear of every MIM, where Magic reads it as Metal5
    assert region(tech, cell, "MIM").interacting(spots["BOTTOM"]).is_empty()


@pytest.mark.parametrize("rows, columns", [(2, 2), (3, 4)])
def test_active_plates_are_joined(tech, rows, columns):
    layout, array = build(width=5.0, length=5.0, rows=rows, columns=columns)
    extractor, circuit = capacitors(tech, array.cell)
    devices = list(circuit.each_device())
    assert len(devices) == rows * columns
    assert all(terminals(device) == {"A": "TOP", "B": "BOTTOM"} for device in devices)


@pytest.mark.parametrize("tie, nets", [(None, ["BOTTOM", "TOP"]), ("VSS", ["BOTTOM", "TOP", "VSS"])])
def test_dummies_are_tied(tech, tie, nets):
    layout, array = build(width=5.0, length=7.0, rows=2, columns=3, dummies=1, tie=tie)
    extractor, circuit = capacitors(tech, array.cell)
    assert sorted(net.name for net in circuit.each_net()) == nets
    inner = db.Box()
    for *_, unit in array.units:
        inner += unit.mim
    found = {"active": 0, "dummy": 0}
    for device in circuit.each_device():
        ends = terminals(device)
        if inner.contains(placed(device)):
            assert ends == {"A": "TOP", "B": "BOTTOM"}
            found["active"] += 1
        else:
            assert ends == {"A": tie or "BOTTOM", "B": tie or "BOTTOM"}
            found["dummy"] += 1
    assert found == {"active": 6, "dummy": 14}


def test_default_is_the_tail_shunt(tech):
    layout, array = build()
    total = sum(cmim_array.capacitance(unit.mim.width() / 1000, unit.mim.height() / 1000) for *_, unit in array.units)
    assert total == pytest.approx(2.0e-12, rel=0.01, abs=0)
    assert not array.dummies


def test_unit_alone(tech):
    sketch = Sketch(tech)
    unit = cmim_array.unit(sketch, 1000, 2000, 6000, 4000, "PLUS", "MINUS")
    assert unit.mim == db.Box(1000, 2000, 7000, 6000)
    assert sketch.bbox() == unit.box
    layout = new_layout()
    sketch.label("TopMetal1", "PLUS", unit.top.center().x, unit.top.center().y)
    sketch.label("Metal5", "MINUS", unit.bottom.left + 100, unit.bottom.center().y)
    cell = sketch.write(layout, "unit")
    assert region(tech, cell, "TopMetal1").bbox() == unit.top
    assert region(tech, cell, "Metal5").bbox() == unit.bottom
    extractor, circuit = capacitors(tech, cell)
    devices = list(circuit.each_device())
    assert len(devices) == 1 and terminals(devices[0]) == {"A": "PLUS", "B": "MINUS"}
    assert devices[0].parameter("A") == pytest.approx(24.0)


@pytest.mark.parametrize("sizes, message", [
    ({"width": 1.1}, "Mim.a"),
    ({"length": 1.5}, "TM1.a"),
    ({"width": 18.201}, "grid"),
    ({"length": 18.2025}, "grid"),
    ({"width": 76.0, "length": 75.0}, "Mim.g"),
    ({"width": 75.0, "length": 75.0, "rows": 6, "columns": 6}, "Mim.gR"),
    ({"rows": 0}, "at least 1"),
    ({"columns": 2.0}, "whole number"),
    ({"dummies": -1}, "dummies"),
    ({"dummies": True}, "dummies"),
])
def test_bad_sizes_write_nothing(sizes, message):
    layout = new_layout()
    with pytest.raises(ValueError, match=message):
        cmim_array.generate(layout, "cmim_array", **sizes)
    assert layout.cells() == 0


@pytest.mark.parametrize("place, message", [
    ((0, 0, 1100, 5000), "Mim.a"),
    ((0, 0, 5000, 1600), "TM1.a"),
    ((0, 0, 5002, 5000), "grid"),
    ((3, 0, 5000, 5000), "grid"),
])
def test_bad_unit_draws_nothing(tech, place, message):
    sketch = Sketch(tech)
    with pytest.raises(ValueError, match=message):
        cmim_array.unit(sketch, *place, "PLUS", "MINUS")
    assert not sketch.shapes and not sketch.labels


def test_smallest_unit_is_drawn(tech):
    layout, array = build(width=1.64, length=1.64, rows=1, columns=1)
    assert region(tech, array.cell, "Vmim").count() == 1
