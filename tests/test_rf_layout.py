import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import new_layout, region
from moorlc import cells
from moorlc.cells import SIZES
from moorlc.checks.rf_layout import RING_REACH, LayoutCheckError, count_unguarded, keepouts, main, measure
from moorlc.primitives import current_mirror

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"
CELLS = ["xcp_pair", "mirror_n", "mirror_p", "varactor_array", "varactor_coupled"]


# DRAWING

def box(left, bottom, right, top):
    """A box given in um, in nm."""
    return db.Box(*(round(value * 1000) for value in (left, bottom, right, top)))


def put(cell, tech, name, shape, purpose="drawing"):
    cell.shapes(cell.layout().layer(*tech.layer(name, purpose))).insert(shape)


def label(cell, tech, name, text, x, y):
    put(cell, tech, name, db.Text(text, round(x * 1000), round(y * 1000)), "text")


def nmos(cell, tech, x=0.0, y=0.0):
    """Activ 2 um by 1 um at (x, y) um, crossed by a gate."""
    put(cell, tech, "Activ", box(x, y, x + 2, y + 1))
    put(cell, tech, "GatPoly", box(x + 0.93, y - 0.18, x + 1.07, y + 1.18))


def pmos(cell, tech, x=0.0, y=0.0):
    nmos(cell, tech, x, y)
    put(cell, tech, "pSD", box(x - 0.2, y - 0.2, x + 2.2, y + 1.2))
    put(cell, tech, "NWell", box(x - 0.5, y - 0.5, x + 2.5, y + 1.5))


def ring(cell, tech, hole, kind="ptap", nets=("VSS",), width=0.5, gap=False):
    """A tap ring around hole (um), Metal1 over its Activ, a contact at the top and bottom and its nets as Metal1 texts."""
    inner = box(*hole)
    step = round(width * 1000)
    outer = inner.enlarged(step, step)
    band = db.Region(outer) - db.Region(inner)
    if gap:
        middle = inner.center().y
        band -= db.Region(db.Box(inner.right, middle - 200, outer.right, middle + 200))
    put(cell, tech, "Activ", band)
    put(cell, tech, "Metal1", band)
    if kind == "ptap":
        put(cell, tech, "pSD", db.Region(outer.enlarged(30, 30)) - db.Region(inner.enlarged(-30, -30)))
    else:
        put(cell, tech, "NWell", outer.enlarged(300, 300))
    middle = inner.center().x
    for y in (outer.bottom + step // 2, outer.top - step // 2):
        put(cell, tech, "Cont", db.Box(middle - 80, y - 80, middle + 80, y + 80))
    for index, net in enumerate(nets):
        label(cell, tech, "Metal1", net, (outer.left + step // 2) / 1000, inner.bottom / 1000 + 0.1 * index)


def spiral(cell, tech, x=0.0, y=0.0, pins=True):
    """An IND marker 40 um wide at (x, y) um, a 10 um TopMetal2 turn box in its middle and two pins on its bottom edge."""
    put(cell, tech, "IND", box(x, y, x + 40, y + 40))
    put(cell, tech, "TopMetal2", box(x + 15, y + 15, x + 25, y + 25))
    if pins:
        for left in (x + 16, x + 21):
            put(cell, tech, "IND", box(left, y - 0.2, left + 3, y + 0.2), "pin")


def layout_with():
    layout = new_layout()
    return layout, layout.create_cell("top")


def write(layout, tmp_path, name="case.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def least_keepout(layout, tmp_path):
    return min(inductor.keepout_um for inductor in keepouts(write(layout, tmp_path)))


def ring_cuts(path, tech):
    """Each closed tap ring around a MOS gate in the GDS at path, with a flat copy of the layout less its Activ."""
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().flatten(-1, True)
    top = layout.top_cell()
    activ, poly = region(tech, top, "Activ"), region(tech, top, "GatPoly")
    gates = activ & poly
    for tap in (activ - poly).merged().each():
        holes = db.Region([db.Polygon(list(tap.each_point_hole(hole))) for hole in range(tap.holes())])
        if holes.is_empty() or gates.inside(holes).is_empty():
            continue
        cut = layout.dup()
        shapes = cut.top_cell().shapes(cut.find_layer(*tech.layer("Activ")))
        shapes.clear()
        shapes.insert(activ - db.Region(tap))
        yield tap, cut


def built(name):
    path = BUILT / f"{name}.gds"
    assert path.is_file(), f"{path} is missing: run make gds first"
    return path


# KEEP-OUT

@pytest.mark.parametrize("space", [14.99, 15.0])
def test_keepout_near_the_limit(tech, tmp_path, space):
    layout, cell = layout_with()
    spiral(cell, tech)
    put(cell, tech, "Metal1", box(25 + space, 15, 27 + space, 25))
    assert least_keepout(layout, tmp_path) == pytest.approx(space, abs=1e-9)


def test_keepout_is_euclidean(tech, tmp_path):
    layout, cell = layout_with()
    spiral(cell, tech)
    put(cell, tech, "Metal1", box(28, 29, 30, 31))
    assert least_keepout(layout, tmp_path) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("spaces", [(18, 16), (16, 18)])
def test_least_of_two_inductors(tech, tmp_path, spaces):
    layout, cell = layout_with()
    for x, space in zip((0, 300), spaces):
        spiral(cell, tech, x)
        put(cell, tech, "pSD", box(x + 25 + space, 15, x + 26 + space, 25))
    found = keepouts(write(layout, tmp_path))
    assert [inductor.keepout_um for inductor in sorted(found, key=lambda inductor: inductor.box.left)] == pytest.approx(spaces)
    assert min(inductor.keepout_um for inductor in found) == pytest.approx(16)


@pytest.mark.parametrize("turn", [db.Trans.R0, db.Trans.R90, db.Trans.R180, db.Trans.R270])
@pytest.mark.parametrize("left, counted", [(17, False), (24.1, True)])
def test_feeds_count_only_outside_their_corridor(tech, tmp_path, turn, left, counted):
    layout, cell = layout_with()
    spiral(cell, tech)
    put(cell, tech, "Metal1", box(45, 15, 46, 25))
    put(cell, tech, "TopMetal2", box(left, -10, left + 1, -1))
    layout.transform(db.Trans(turn, 0, 0))
    assert least_keepout(layout, tmp_path) == pytest.approx(16.0 if counted else 20.0, abs=1e-9)


@pytest.mark.parametrize("name, purpose", [("Metal1", "nofill"), ("TopMetal2", "nofill"), ("PWell", "block"), ("TEXT", "drawing")])
def test_markers_of_another_inductor_do_not_count(tech, tmp_path, name, purpose):
    layout, cell = layout_with()
    spiral(cell, tech)
    put(cell, tech, "Metal1", box(45, 15, 46, 25))
    put(cell, tech, name, box(30, 15, 35, 25), purpose)
    assert least_keepout(layout, tmp_path) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("turn", [db.Trans.R0, db.Trans.R180])
def test_keepout_counts_from_the_turns_not_the_leads(tech, tmp_path, turn):
    """A ring 0.2 um outside the marker under the feeds is 15.2 um from the turns, which the leads reach."""
    layout, cell = layout_with()
    spiral(cell, tech)
    put(cell, tech, "TopMetal2", box(16, 0, 19, 15))
    put(cell, tech, "TopMetal2", box(21, 0, 24, 15))
    put(cell, tech, "Metal1", box(-5, -1.2, 45, -0.2))
    layout.transform(db.Trans(turn, 0, 0))
    assert least_keepout(layout, tmp_path) == pytest.approx(15.2, abs=1e-9)


def test_shape_over_the_turns_reads_zero(tech, tmp_path):
    layout, cell = layout_with()
    spiral(cell, tech)
    put(cell, tech, "Metal5", box(18, 18, 19, 19))
    assert least_keepout(layout, tmp_path) == 0.0


# GUARD RINGS

def unguarded(layout, tmp_path):
    return count_unguarded(write(layout, tmp_path))


def test_nmos_in_a_closed_ring(tech, tmp_path):
    layout, cell = layout_with()
    nmos(cell, tech)
    ring(cell, tech, (-1, -1, 3, 2))
    assert unguarded(layout, tmp_path) == 0


def test_nmos_without_a_ring(tech, tmp_path):
    layout, cell = layout_with()
    nmos(cell, tech)
    ring(cell, tech, (10, 10, 14, 13))
    assert unguarded(layout, tmp_path) == 1


def test_ring_with_a_gap(tech, tmp_path):
    layout, cell = layout_with()
    nmos(cell, tech)
    ring(cell, tech, (-1, -1, 3, 2), gap=True)
    assert unguarded(layout, tmp_path) == 1


@pytest.mark.parametrize("kind, net, count", [("ptap", "VSS", 1), ("ntap", "VDD", 0), ("ntap", "VSS", 1)])
def test_pmos_needs_an_ntap_ring_on_vdd(tech, tmp_path, kind, net, count):
    layout, cell = layout_with()
    pmos(cell, tech)
    ring(cell, tech, (-1, -1, 3, 2), kind, (net,))
    assert unguarded(layout, tmp_path) == count


@pytest.mark.parametrize("space, count", [(RING_REACH - 0.01, 0), (RING_REACH, 0), (RING_REACH + 0.01, 1)])
def test_ring_reach(tech, tmp_path, space, count):
    layout, cell = layout_with()
    nmos(cell, tech)
    ring(cell, tech, (-space, -space, 2 + space, 1 + space))
    assert unguarded(layout, tmp_path) == count


def test_outer_ring_guards_nothing(tech, tmp_path):
    layout, cell = layout_with()
    nmos(cell, tech)
    ring(cell, tech, (-1, -1, 3, 2))
    nmos(cell, tech, 20)
    ring(cell, tech, (-10, -10, 32, 11))
    assert unguarded(layout, tmp_path) == 1


def test_innermost_ring_of_the_wrong_kind(tech, tmp_path):
    layout, cell = layout_with()
    nmos(cell, tech)
    ring(cell, tech, (-1, -1, 3, 2), "ntap", ("VDD",))
    ring(cell, tech, (-3, -3, 5, 4))
    assert unguarded(layout, tmp_path) == 1


@pytest.mark.parametrize("nets, count", [((), 1), (("GND",), 1), (("VSS", "SUB"), 0), (("SUB", "VSS"), 0)])
def test_ring_tied_to_vss(tech, tmp_path, nets, count):
    layout, cell = layout_with()
    nmos(cell, tech)
    ring(cell, tech, (-1, -1, 3, 2), nets=nets)
    assert unguarded(layout, tmp_path) == count


@pytest.mark.parametrize("marked, count", [(False, 0), (True, 1)])
def test_tie_through_the_stack_but_not_through_an_inductor(tech, tmp_path, marked, count):
    layout, cell = layout_with()
    nmos(cell, tech)
    ring(cell, tech, (-1, -1, 3, 2), nets=())
    put(cell, tech, "Via1", box(0.92, -1.42, 1.08, -1.26))
    put(cell, tech, "Metal2", box(0.5, -1.5, 1.5, -1.2))
    put(cell, tech, "Metal2", box(0.5, -30, 1.5, -1.2))
    put(cell, tech, "Via2", box(0.92, -29.5, 1.08, -29.34))
    put(cell, tech, "Metal3", box(0.5, -30, 1.5, -29))
    label(cell, tech, "Metal3", "VSS", 1, -29.5)
    if marked:
        put(cell, tech, "IND", box(-5, -20, 5, -10))
    assert unguarded(layout, tmp_path) == count


@pytest.mark.parametrize("name", ["Metal1", "Cont"])
def test_ring_needs_metal1_and_contacts(tech, tmp_path, name):
    layout, cell = layout_with()
    nmos(cell, tech)
    ring(cell, tech, (-1, -1, 3, 2))
    cell.shapes(layout.find_layer(*tech.layer(name))).clear()
    assert unguarded(layout, tmp_path) == 1


def test_hierarchical_layout(tech, tmp_path):
    layout, top = layout_with()
    child = layout.create_cell("child")
    nmos(child, tech)
    ring(child, tech, (-1, -1, 3, 2))
    nmos(top, tech, 50)
    for x in (0, 20000):
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.R90, x, 0)))
    assert unguarded(layout, tmp_path) == 1


# SIGN-OFF CELLS

@pytest.mark.parametrize("name", CELLS)
def test_cells_are_guarded(name):
    assert count_unguarded(built(name)) == 0


@pytest.mark.parametrize("name", CELLS)
def test_cells_lose_gates_with_any_ring(tech, name):
    path = built(name)
    before = count_unguarded(path)
    cuts = list(ring_cuts(path, tech))
    assert cuts, f"{name} has no ring around a gate"
    for tap, layout in cuts:
        assert count_unguarded(layout) > before, f"{name} without the ring at {tap.bbox()}"


# FIGURES AND FAILURES

def one_of_two_guarded(tech):
    layout, cell = layout_with()
    nmos(cell, tech, 60, 18)
    ring(cell, tech, (59, 17, 63, 20))
    nmos(cell, tech, 80, 18)
    return layout


def whole(tech):
    layout = one_of_two_guarded(tech)
    cell = layout.top_cell()
    spiral(cell, tech)
    return layout, cell


def test_figure_lines(tech, tmp_path):
    layout, _ = whole(tech)
    path = write(layout, tmp_path)
    run = subprocess.run([sys.executable, "-m", "moorlc.checks.rf_layout", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[-2:] == ["unguarded_mos = 1", "keepout_um = 33.470"]
    assert all(line.startswith("note: ") for line in lines[:-2])
    assert measure(path).unguarded_mos == 1


def two_tops(tech):
    layout, cell = whole(tech)
    layout.create_cell("other")
    return layout


def no_pin(tech):
    layout, cell = whole(tech)
    cell.shapes(layout.find_layer(*tech.layer("IND", "pin"))).clear()
    return layout


def no_inductor(tech):
    layout, cell = layout_with()
    nmos(cell, tech)
    ring(cell, tech, (-1, -1, 3, 2))
    return layout


def no_mos(tech):
    layout, cell = layout_with()
    spiral(cell, tech)
    return layout


def case_file(tech, tmp_path, case):
    """case.gds in tmp_path: absent, garbled, or the layout that case draws."""
    path = tmp_path / "case.gds"
    if case == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a record stream" * 3)
    elif case != "missing":
        write(case(tech), tmp_path)
    return path


@pytest.mark.parametrize("case, message", [
    ("missing", "no such file"),
    ("garbled", "can't be read"),
    (two_tops, "exactly one top cell"),
    (no_pin, "has no IND pin"),
    (no_inductor, "no inductor marker"),
    (no_mos, "no MOS gate"),
])
def test_failures(tech, tmp_path, capsys, case, message):
    path = case_file(tech, tmp_path, case)
    with pytest.raises(LayoutCheckError, match=message):
        measure(path)
    assert main([str(path)]) != 0
    output = capsys.readouterr()
    assert message in output.err
    assert "unguarded_mos" not in output.out and "keepout_um" not in output.out


# GATES ALONE

def mirror(tmp_path):
    """The sign-off mirror_n drawn afresh, gates in a ring and no inductor."""
    layout = new_layout()
    current_mirror.generate(layout, "mirror_n", **SIZES["mirror_n"])
    return write(layout, tmp_path, "mirror_n.gds")


def gates_only(path, capsys, *options):
    """The unguarded gates that --gates-only prints for the GDS at path, after checking it prints nothing else."""
    assert main([str(path), "--gates-only", *options]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert all(line.startswith("note: ") for line in lines[:-1])
    name, value = lines[-1].split(" = ")
    assert name == "unguarded_mos"
    return int(value)


def test_gates_only_on_the_mirror(tmp_path, capsys):
    assert gates_only(mirror(tmp_path), capsys) == 0


def test_gates_only_counts_a_deleted_ring(tech, tmp_path, capsys):
    path = mirror(tmp_path)
    before = gates_only(path, capsys)
    cuts = list(ring_cuts(path, tech))
    assert cuts, "the mirror has no ring around a gate"
    for index, (tap, layout) in enumerate(cuts):
        assert gates_only(write(layout, tmp_path, f"cut{index}.gds"), capsys) > before, f"the mirror without the ring at {tap.bbox()}"


def test_default_mode_refuses_a_layout_without_inductor(tmp_path, capsys):
    assert main([str(mirror(tmp_path))]) == 1
    output = capsys.readouterr()
    assert "no inductor marker" in output.err
    assert "unguarded_mos" not in output.out


@pytest.mark.parametrize("cell, code", [(None, 0), ("case", 0), ("merged", 0), ("other", 1)])
def test_gates_only_figure_and_netlist(tech, tmp_path, capsys, cell, code):
    path = write(one_of_two_guarded(tech), tmp_path)
    options = [] if cell is None else ["--netlist", str(ROOT / "tests/cases/rf_layout_two_mos.spice"), "--cell", cell]
    if code:
        assert main([str(path), "--gates-only", *options]) == code
        assert "not this layout's" in capsys.readouterr().err
    else:
        assert gates_only(path, capsys, *options) == 1


def no_gate(tech):
    layout, cell = layout_with()
    ring(cell, tech, (-1, -1, 3, 2))
    return layout


def two_tops_without_inductor(tech):
    layout = one_of_two_guarded(tech)
    layout.create_cell("other")
    return layout


def with_inductor(tech):
    layout, _ = whole(tech)
    return layout


@pytest.mark.parametrize("case, message", [
    ("missing", "no such file"),
    ("garbled", "can't be read"),
    ("truncated", "can't be read"),
    (two_tops_without_inductor, "exactly one top cell"),
    (no_gate, "no MOS gate"),
    (with_inductor, "has an inductor marker"),
])
def test_gates_only_failures(tech, tmp_path, capsys, case, message):
    if case == "truncated":
        path = write(one_of_two_guarded(tech), tmp_path)
        path.write_bytes(path.read_bytes()[:path.stat().st_size * 9 // 10])
    else:
        path = case_file(tech, tmp_path, case)
    with pytest.raises(LayoutCheckError, match=message):
        measure(path, gates_only=True)
    assert main([str(path), "--gates-only"]) != 0
    output = capsys.readouterr()
    assert message in output.err
    assert "unguarded_mos" not in output.out


# THE CHARGE PUMP

def test_charge_pump_gates_alone(tech, tmp_path, capsys):
    layout = new_layout()
    cells.CELLS["cp"](layout)
    path = write(layout, tmp_path, "cp.gds")
    assert gates_only(path, capsys) == 0
    cuts = list(ring_cuts(path, tech))
    assert len(cuts) >= 5, "the three mirrors, the switches and the inverter each have a ring"
    for index, (tap, copy) in enumerate(cuts):
        assert gates_only(write(copy, tmp_path, f"cut{index}.gds"), capsys) > 0, f"the charge pump without the ring at {tap.bbox()}"


# THE VCO

def test_vco_figures():
    figures = measure(built("vco"))
    assert figures.unguarded_mos == 0
    assert figures.keepout_um >= 15.0


def test_vco_loses_gates_with_any_ring(tech):
    path = built("vco")
    cuts = list(ring_cuts(path, tech))
    assert len(cuts) >= 5, "the pair, the varactors, the mirror and the two buffers each have a ring"
    for tap, layout in cuts:
        assert count_unguarded(layout) > 0, f"the VCO without the ring at {tap.bbox()}"


# THE NETLIST UNDER SIGN-OFF

@pytest.mark.parametrize("cell, code", [("case", 0), ("merged", 0), ("other", 1), ("three", 1), ("garbled", 1), ("absent", 1)])
def test_netlist_must_hold_the_layouts_gates(tech, tmp_path, capsys, cell, code):
    """case holds the layout's two MOS fingers as two devices and merged as one device with m=2; other holds
    one finger, three holds three, garbled an m that is no count, and absent is no subcircuit at all."""
    layout, _ = whole(tech)
    path = write(layout, tmp_path)
    assert main([str(path), "--netlist", str(ROOT / "tests/cases/rf_layout_two_mos.spice"), "--cell", cell]) == code
    if code:
        assert "rf_layout:" in capsys.readouterr().err


def test_missing_netlist_fails(tech, tmp_path, capsys):
    layout, _ = whole(tech)
    assert main([str(write(layout, tmp_path)), "--netlist", str(tmp_path / "none.spice"), "--cell", "case"]) == 1
    assert "no netlist" in capsys.readouterr().err
