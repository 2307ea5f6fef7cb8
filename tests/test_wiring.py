import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from conftest import new_layout
from moorlc import wiring
from moorlc.tech import kit_root

CASES = Path(__file__).resolve().parent / "cases"
BUILT = Path(__file__).resolve().parents[1] / "build" / "gds" / "vco.gds"
OMEGA = 2 * math.pi * 20e9


@pytest.fixture(scope="module")
def kit():
    return wiring.read_itf(kit_root() / wiring.ITF)


def draw(tmp_path, tech, boxes, name="wires"):
    """A GDS of boxes (layer, left, bottom, right, top) in um, and its path."""
    layout = new_layout()
    cell = layout.create_cell(name)
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*tech.layer(layer))).insert(wiring.box_um(*corners))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def ohm(tmp_path, tech, kit, boxes, leg, flip=False):
    return leg.measure(wiring.Layout(draw(tmp_path, tech, boxes), tech=tech), kit, flip)


# KIT

def test_kit_values_are_the_process_targets(kit):
    """SG13G2 Process Specification Rev. 1.2, Sections 2.13 and 2.14, targets."""
    assert kit.sheet("Metal1") == 0.110 and kit.sheet("Metal2") == 0.088 and kit.sheet("TopMetal1") == 0.018
    assert kit.via("Via2")[0] == 9 and kit.via("TopVia1")[0] == 2.2 and kit.via("ContIntActiv")[0] == 17


def test_layer_without_sheet_resistance_fails(tmp_path, tech, kit):
    with pytest.raises(wiring.WiringError, match="MIM no sheet"):
        ohm(tmp_path, tech, kit, [("MIM", 0, 0, 10, 1)], wiring.Wire("MIM", ((0, 0.5), (10, 0.5))))
    short = wiring.read_itf(CASES / "wiring_no_metal3.itf")
    with pytest.raises(wiring.WiringError, match="Metal3 no sheet"):
        ohm(tmp_path, tech, short, [("Metal3", 0, 0, 10, 1)], wiring.Wire("Metal3", ((0, 0.5), (10, 0.5))))


def test_garbled_or_missing_kit_file_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="can't read"):
        wiring.read_itf(CASES / "wiring_garbled.itf")
    with pytest.raises(wiring.WiringError, match="missing"):
        wiring.read_itf(tmp_path / "none.itf")


# SQUARES AND CUTS

def test_straight_wire_against_hand(tmp_path, tech, kit):
    """Metal2 10 um long and 0.5 um wide is 20 squares, 1.76 ohm at 88 mohm/sq."""
    found = ohm(tmp_path, tech, kit, [("Metal2", 0, 0, 10, 0.5)], wiring.Wire("Metal2", ((0, 0.25), (10, 0.25))))
    assert found.squares == pytest.approx(20, abs=1e-6)
    assert found.ohm == pytest.approx(1.76, rel=1e-6)


def test_l_shaped_wire_against_hand(tmp_path, tech, kit):
    """Arms of 10 and 8 um outside, 1 um wide: 9 + 7 squares and 0.56 for the corner."""
    boxes = [("Metal2", 0, 0, 10, 1), ("Metal2", 9, 0, 10, 8)]
    found = ohm(tmp_path, tech, kit, boxes, wiring.Wire("Metal2", ((0, 0.5), (9.5, 0.5), (9.5, 8))))
    assert found.squares == pytest.approx(16.56, abs=1e-6)
    assert found.ohm == pytest.approx(16.56 * 0.088, rel=1e-6)


def test_spread_load_counts_a_third(tmp_path, tech, kit):
    found = ohm(tmp_path, tech, kit, [("Metal2", 0, 0, 10, 0.5)], wiring.Wire("Metal2", ((0, 0.25), (10, 0.25)), load="spread"))
    assert found.ohm == pytest.approx(1.76 / 3, rel=1e-6)


def via_array(columns, rows, upper=True):
    """Via1 cuts of 0.19 um at 0.41 um pitch on Metal1, under Metal2 unless upper is False for the last cut."""
    boxes = [("Metal1", 0, 0, 2, 2)]
    boxes += [("Metal2", 0, 0, 2, 2)] if upper else [("Metal2", 0, 0, 2, 1.0)]
    boxes += [("Via1", 0.2 + 0.41 * column, 0.2 + 0.41 * row, 0.39 + 0.41 * column, 0.39 + 0.41 * row)
              for column in range(columns) for row in range(rows)]
    return boxes


def test_via_count_against_hand(tmp_path, tech, kit):
    """Nine cuts of 9 ohm are 1 ohm, and a cut that only one metal covers does not count."""
    found = ohm(tmp_path, tech, kit, via_array(3, 3), wiring.Cuts("Via1", (0, 0, 2, 2)))
    assert found.cuts == 9 and found.ohm == pytest.approx(1.0)
    (tmp_path / "second").mkdir()
    short = ohm(tmp_path / "second", tech, kit, via_array(3, 3, upper=False), wiring.Cuts("Via1", (0, 0, 2, 2)))
    assert short.cuts == 6 and short.ohm == pytest.approx(1.5)


def test_no_cut_fails(tmp_path, tech, kit):
    with pytest.raises(wiring.WiringError, match="no Via2"):
        ohm(tmp_path, tech, kit, via_array(3, 3), wiring.Cuts("Via2", (0, 0, 2, 2)))


def test_comb_against_hand(tmp_path, tech, kit):
    """Three equal taps at 1, 2 and 3 um on a 0.5 um Metal2 fed at 0: 2 squares at 1, 4/9 and 1/9 of the loss."""
    boxes = [("Metal1", 0, 0, 3.5, 0.5), ("Metal2", 0, 0, 3.5, 0.5)]
    boxes += [("Via1", x - 0.095, 0.155, x + 0.095, 0.345) for x in (1, 2, 3)]
    found = ohm(tmp_path, tech, kit, boxes, wiring.Comb("Metal2", (0, 0.25), (3.5, 0.25), "Via1"))
    assert found.ohm == pytest.approx(0.088 * 2 * (1 + 4 / 9 + 1 / 9), rel=1e-6)


def strapped_case(ties=(1, 2, 3)):
    boxes = [("Metal1", 0, 0, 3.5, 0.5), ("Metal2", 0, 0, 3.5, 0.5), ("Metal3", 0, 0, 3.5, 0.5)]
    boxes += [("Via1", x - 0.095, 0.155, x + 0.095, 0.345) for x in (1, 2, 3)]
    boxes += [("Via2", x - 0.095, 0.155, x + 0.095, 0.345) for x in ties]
    run = wiring.Strapped(wiring.Comb("Metal2", (0, 0.25), (3.5, 0.25), "Via1"),
                          wiring.Comb("Metal3", (0, 0.25), (3.5, 0.25), "Via1"), "Via2", "strapped")
    return boxes, run


def test_strapped_comb_against_hand(tmp_path, tech, kit):
    """The comb above on Metal2 and Metal3 alike: half of it, and the ties carry half of each tap's third,
    9 x 3 x (1/6)^2 = 0.75 ohm."""
    boxes, run = strapped_case()
    found = ohm(tmp_path, tech, kit, boxes, run)
    assert found.ohm == pytest.approx(0.088 * 2 * (1 + 4 / 9 + 1 / 9) / 2 + 0.75, rel=1e-6)


def test_strapped_comb_with_a_tap_untied_fails(tmp_path, tech, kit):
    boxes, run = strapped_case(ties=(1, 2))
    with pytest.raises(wiring.WiringError, match="1 of its 3 taps have no Via2 tie"):
        ohm(tmp_path, tech, kit, boxes, run)


def test_strap_shares(tmp_path, tech, kit):
    """Two fingers between three straps: the middle strap takes half the row's current, each end a quarter."""
    boxes = [("Metal1", 0, 0, 3, 0.5), ("Metal2", 0, 0, 3, 0.5), ("Metal1", 0, 1, 3, 1.5), ("Metal2", 0, 1, 3, 1.5)]
    boxes += [("Via1", x - 0.095, 0.155, x + 0.095, 0.345) for x in (0.5, 1.5, 2.5)]
    boxes += [("Via1", x - 0.095, 1.155, x + 0.095, 1.345) for x in (1.0, 2.0)]
    layout = wiring.Layout(draw(tmp_path, tech, boxes), tech=tech)
    straps = wiring.Comb("Metal2", (3, 0.25), (0, 0.25), "Via1")
    gates = wiring.Comb("Metal2", (3, 1.25), (0, 1.25), "Via1")
    positions = straps.positions(layout, kit)[4]
    shares = dict(zip(positions, wiring.strap_shares(gates, straps)(layout, kit, False, positions)))
    assert shares == {2500: 0.25, 1500: 0.5, 500: 0.25}


# FAILURES

def test_missing_layout_or_cell_fails(tmp_path, tech):
    with pytest.raises(wiring.WiringError, match="no layout"):
        wiring.Layout(tmp_path / "none.gds", tech=tech)
    path = draw(tmp_path, tech, [("Metal2", 0, 0, 1, 1)])
    with pytest.raises(wiring.WiringError, match="no cell vco"):
        wiring.Layout(path, "vco", tech=tech)


def test_unconnected_run_fails(tmp_path, tech, kit):
    """Two Metal2 pieces with a gap: a run across the gap, and a run whose two segments lie on separate pieces."""
    boxes = [("Metal2", 0, 0, 4, 1), ("Metal2", 5, 0, 10, 1), ("Metal2", 0, 2, 1, 6)]
    with pytest.raises(wiring.WiringError, match="does not cover"):
        ohm(tmp_path, tech, kit, boxes, wiring.Wire("Metal2", ((0, 0.5), (10, 0.5))))
    (tmp_path / "second").mkdir()
    with pytest.raises(wiring.WiringError, match="does not cover"):
        ohm(tmp_path / "second", tech, kit, boxes, wiring.Wire("Metal2", ((0.5, 0.5), (0.5, 5))))


def test_diagonal_run_fails(tmp_path, tech, kit):
    with pytest.raises(wiring.WiringError, match="not along x or y"):
        ohm(tmp_path, tech, kit, [("Metal2", 0, 0, 10, 10)], wiring.Wire("Metal2", ((1, 1), (5, 5))))


# LOSS

def test_added_fraction_against_hand():
    """0.25 ohm with 120 fF against an Rp of 700 ohm: 0.25 (w 120 fF)^2 350 = 1.99 %, and 0.26 ohm gives 2.07 %."""
    under = wiring.added_fraction(0.25, "C", 120e-15, 700)
    over = wiring.added_fraction(0.26, "C", 120e-15, 700)
    assert under == pytest.approx(0.25 * (OMEGA * 120e-15) ** 2 * 350, rel=1e-12, abs=0)
    assert under == pytest.approx(0.019897, abs=2e-6) and over == pytest.approx(0.020693, abs=2e-6)
    assert wiring.within([under]) and not wiring.within([over])
    assert not wiring.within([0.01, 0.011]) and wiring.within([0.011, 0.0089])


def test_inductive_fraction_against_hand():
    """0.1 ohm a side in series with 593 pH differential and an Rp of 691 ohm: 2 x 0.1 x 691 / (w L)^2 = 2.49 %."""
    assert wiring.added_fraction(0.1, "L", 593e-12, 691) == pytest.approx(0.2 * 691 / (OMEGA * 593e-12) ** 2, rel=1e-12, abs=0)
    assert wiring.added_fraction(0.1, "L", 593e-12, 691) == pytest.approx(0.02489, abs=2e-5)


@pytest.mark.parametrize("args", [(-0.1, "C", 1e-13, 700), (0.1, "C", 0, 700), (0.1, "C", 1e-13, float("nan")), (0.1, "R", 1e-13, 700)])
def test_garbled_fraction_input_fails(args):
    with pytest.raises(wiring.WiringError):
        wiring.added_fraction(*args)


def test_added_fraction_against_ngspice(tmp_path):
    """A second look: the real part of the tank's admittance at 20 GHz with the series R, by an ngspice AC run."""
    shutil.copy(CASES / "wiring_rc_tank.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "wiring_rc_tank.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = dict(re.findall(r"^(\w+_fraction) = (\S+)", done.stdout, re.MULTILINE))
    assert set(found) == {"c_fraction", "l_fraction"}, done.stdout + done.stderr
    assert float(found["c_fraction"]) == pytest.approx(wiring.added_fraction(0.25, "C", 111.3e-15, 691), rel=0.01)
    assert float(found["l_fraction"]) == pytest.approx(wiring.added_fraction(0.1, "L", 593e-12, 691), rel=0.01)


def test_heated_kit_against_hand(kit):
    hot = wiring.heated(kit, 125.0)
    assert hot.sheet("Metal2") == pytest.approx(0.088 * (1 + 3500e-6 * 98))
    assert hot.sheet("TopMetal2") == pytest.approx(0.011 * (1 + 3800e-6 * 98))
    assert wiring.heated(kit, -40.0).sheet("Metal1") == pytest.approx(0.110 * (1 - 3400e-6 * 67))
    assert hot.via("Via2") == kit.via("Via2")
    with pytest.raises(wiring.WiringError, match="GatPoly no sheet resistance"):
        hot.sheet("GatPoly")


def test_path_coefficient_against_hand():
    # 1 ohm of Metal2 in series with 9 ohm of Via2: only the metal's tenth of the path rises
    cold, hot = 10.0, 9.0 + 1.0 * (1 + 3500e-6 * 98)
    assert wiring.path_coefficient(cold, hot) == pytest.approx(350e-6)
    assert wiring.path_coefficient(hot, cold) < 0  # a path that falls when heated gives a falling coefficient


@pytest.mark.parametrize("cold, hot, temperature", [(0.0, 1.0, 125.0), (1.0, -1.0, 125.0), (1.0, 1.1, 27.0)])
def test_path_coefficient_garbled_input_fails(cold, hot, temperature):
    with pytest.raises(wiring.WiringError, match="no coefficient"):
        wiring.path_coefficient(cold, hot, temperature)


def test_tc1_against_ngspice(tmp_path):
    """ngspice applies an R element's tc1 about 27 C: 10 ohm with 350 ppm/K reads 1 + 350e-6 * 98 at 125 C."""
    shutil.copy(CASES / "wiring_tc1.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "wiring_tc1.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.findall(r"^ratio = (\S+)", done.stdout, re.MULTILINE)
    assert len(found) == 1, done.stdout + done.stderr
    assert float(found[0]) == pytest.approx(1 + 350e-6 * 98, rel=1e-6)


def test_table_takes_the_worse_side_in_both_orders(tmp_path, tech, kit):
    """Metal2 runs of 10 um, 0.5 um wide on one side of x = 0 and 0.25 um on the other: 1.76 and 3.52 ohm. The
    table counts 3.52 ohm, whichever side it is on."""
    expected = wiring.added_fraction(3.52, "C", 120e-15, 700)
    for name, (left, right) in (("wide_left", (0.5, 0.25)), ("wide_right", (0.25, 0.5))):
        gds = draw(tmp_path, tech, [("Metal2", -12, 0, -2, left), ("Metal2", 2, 0, 12, right)], name)
        path = wiring.TankPath("run", wiring.Wire("Metal2", ((-2, 0.125), (-12, 0.125))), ("C", 120e-15), "")
        found = wiring.measure(gds, paths=[path], kit=kit)
        assert sorted(result.ohm for result in found[0][1:]) == pytest.approx([1.76, 3.52])
        row = wiring.table(found, rp_ohm=700).splitlines()[1]
        assert row.split()[-1] == f"{100 * expected:.2f}%"
    assert wiring.worse(1.0, 2.0) == 2.0 and wiring.worse(2.0, 1.0) == 2.0


# THE VCO

@pytest.fixture(scope="module")
def vco(kit):
    assert BUILT.is_file(), f"{BUILT} is missing: run make gds first"
    return {path.name: (tp, tn) for path, tp, tn in wiring.measure(BUILT, kit=kit)}


def leaves(result):
    return [result] if not result.parts else [leaf for part in result.parts for leaf in leaves(part)]


def test_pair_geometry_of_the_generator():
    points = wiring.pair_geometry()
    assert points["strap_y"] == pytest.approx(-62.725)
    assert points["cs_tracks"] == pytest.approx((-65.0, -60.45))
    assert points["landing"][0] < points["landing"][2] < points["pair_spine_x"] < 0


def test_pair_geometry_fails_without_the_generator_boxes(monkeypatch):
    from moorlc.blocks import vco as block

    drawn = block.draw
    monkeypatch.setattr(block, "draw", lambda sizes, vco_sizes: (drawn(sizes, vco_sizes)[0], {}))
    with pytest.raises(wiring.WiringError, match="generator gives no pair wiring"):
        wiring.pair_geometry()


def test_vco_sides_agree(vco):
    for name, (tp, tn) in vco.items():
        assert tp.ohm == pytest.approx(tn.ohm, rel=1e-9), name


def test_vco_gate_path_against_hand(vco):
    """The drawn gate path: a landing of 12 TopVia1 (2.2 ohm each), 36 Via4 and 36 Via3 cuts, 4.82 um tall, then
    four bars of 0.26 um that feed 19 fingers at 0.51 um pitch through a Via1 each, the first 1.545 um from the
    spine. Each bar is Metal2 with Metal3 over it, the Metal3 part of the spine, tied by a Via2 on each Via1.

    The Metal3 alone carries the current to the first finger, 1.545 / 0.26 = 5.94 squares. From there one metal
    counts (0.51 / 0.26) x (sum of k^2 for k = 1 to 18) / 19^2 = 11.46 squares at full current, and the two take
    half each, so the ties carry half of each finger's share: 9 x 19 x (0.5 / 19)^2 = 9 / 76 ohm. Each bar takes a
    quarter of the current, so its branch counts a sixteenth.
    """
    tp = vco["gate"][0]
    cuts = {leaf.label: leaf.cuts for leaf in leaves(tp) if leaf.cuts}
    assert cuts["TopVia1 of the landing"] == 12 and cuts["Via4 of the landing"] == 36 and cuts["Via3 of the landing"] == 36
    bars = [leaf for leaf in leaves(tp) if leaf.label.startswith(("Metal2 gate bar", "Metal3 over the gate bar"))]
    assert len(bars) == 8
    bar = 0.088 * 0.51 / 0.26 * sum(k * k for k in range(1, 19)) / 19 ** 2
    assert all(leaf.ohm == pytest.approx(bar, rel=1e-3) for leaf in bars)
    assert [cuts[f"Via1 on the gate bar at {y:g}"] for y in wiring.GATE_BARS] == [19] * 4
    spine = 0.088 * (wiring.GATE_SPINE[0] - wiring.GATE_BARS[0]) / 0.38
    branch_inner = 0.088 * 1.545 / 0.26 + bar / 2 + 9 / 76 + 9 / 19
    plate = 0.018 * 14.0 / 2 / 14.0 / 3  # TopMetal1, 14 um of the plate 14 um wide, spread
    stub = 0.018 * 1.8 / 5.46  # to the middle of the landing, as wide as the landing
    run = 0.088 * 2.54 / 4.82  # Metal3 from the landing's middle to the spine
    hand = plate + stub + 2.2 / 12 + 9 / 36 + 9 / 36 + run + (2 * branch_inner + 2 * (branch_inner + spine)) / 16
    assert tp.ohm == pytest.approx(hand, rel=0.01)


def test_vtune_path_against_hand(vco):
    """One strap: 6 contacts of 17 ohm, a Via1 of 9 ohm and its Metal1. Each row has 19 fingers, so the straps weigh
    (19 - 0.5) / 19^2 of one strap, and each row's track, Metal2 with Metal3 over it, adds its own comb."""
    tp = vco["vtune"][0]
    found = {leaf.label: leaf for leaf in leaves(tp)}
    assert found["contacts of one strap"].cuts == 6 and found["Via1 of one strap"].cuts == 1
    strap = 17 / 6 + 9 + found["Metal1 strap, lower half"].ohm / 2
    row = tp.parts[0]
    assert row.parts[0].ohm == pytest.approx(strap * 18.5 / 361, rel=1e-3)
    metal2, metal3 = found["Metal2 VTUNE track at -38.545"], found["Metal3 over the VTUNE track at -38.545"]
    assert metal2.ohm == pytest.approx(metal3.ohm, rel=1e-9)
    assert row.parts[1].ohm == pytest.approx(metal2.ohm / 2 + found["Via2 ties"].ohm, rel=1e-9)


def test_pair_path_drop_onto_the_spine(vco):
    """Two Via3 cuts carry the pair's whole current onto its drain spine."""
    found = {leaf.label: leaf.cuts for leaf in leaves(vco["pair"][0]) if leaf.cuts}
    assert found["Via3 onto the drain spine"] == 2


# STUDY NETLIST

def test_insert_wiring_edits_each_path():
    text = (CASES / "wiring_vco.spice").read_text()
    ohms = {"feed": 0.1, "plate": 0.2, "gate": 5.0, "vtune": 1.0, "pair": 5.0, "cs": 9.0}
    edited = wiring.insert_wiring(text, ohms, ".ends")
    resistors = [line.split() for line in edited.splitlines() if line.startswith("Rwire")]
    assert len(resistors) == 11
    assert ["Rwire_gate_P", "xvar_GP", "xvar_GP_gate", "5"] in resistors
    assert ["Rwire_cs", "CS_pair", "CS", "4.5"] in resistors
    assert "X54 VTUNE_P xvar_GP_gate VTUNE_P VSS sg13_lv_nmos" in edited
    assert "X166 TP_feed VDD TN_feed VSS inductor3" in edited
    assert edited.splitlines()[-1] == ".ends vco"


def test_insert_wiring_fails_on_a_missing_device():
    text = (CASES / "wiring_vco_no_spiral.spice").read_text()
    with pytest.raises(wiring.WiringError, match="0 instances for feed"):
        wiring.insert_wiring(text, {"feed": 0.1}, ".ends")
    assert "Rwire_gate_P" in wiring.insert_wiring(text, {"gate": 1.0}, ".ends")


def test_insert_wiring_fails_without_its_anchor_or_path():
    text = (CASES / "wiring_vco.spice").read_text()
    with pytest.raises(wiring.WiringError, match="0 lines start with .control"):
        wiring.insert_wiring(text, {"gate": 1.0}, ".control")
    with pytest.raises(wiring.WiringError, match="no edit for buffer"):
        wiring.insert_wiring(text, {"buffer": 1.0}, ".ends")


def test_strip_wiring_gives_back_the_netlist():
    text = (CASES / "wiring_vco.spice").read_text()
    ohms = {"feed": 0.1, "plate": 0.2, "gate": 5.0, "vtune": 1.0, "pair": 5.0, "cs": 9.0}
    assert wiring.strip_wiring(wiring.insert_wiring(text, ohms, ".ends")) == text
    assert wiring.strip_wiring(wiring.insert_wiring(text, {"gate": 5.0}, ".ends")) == text


def test_strip_wiring_fails_on_a_netlist_without_wiring():
    with pytest.raises(wiring.WiringError, match="no wiring"):
        wiring.strip_wiring((CASES / "wiring_vco.spice").read_text())


def test_strip_wiring_fails_on_a_wired_net_outside_an_instance():
    text = wiring.insert_wiring((CASES / "wiring_vco.spice").read_text(), {"pair": 5.0}, ".ends")
    with pytest.raises(wiring.WiringError, match="TP_pair"):
        wiring.strip_wiring(text.replace(".ends vco", "C99 TP_pair 0 1f\n.ends vco"))


def test_node_of_wired_and_plain_nets():
    assert [wiring.node(net) for net in ("TP_pair", "CS_pair", "xvar_GN_gate", "VTUNE_P", "TN_feed", "TP", "OUTP", "GBP")] == \
        ["tp", "cs", "xvar_gn", "vtune", "tn", "tp", "outp", "gbp"]


def test_insert_wiring_writes_each_coefficient():
    text = (CASES / "wiring_vco.spice").read_text()
    edited = wiring.insert_wiring(text, {"gate": 5.0, "cs": 9.0}, ".ends", {"gate": 1e-4, "cs": 3e-4})
    resistors = [line.split() for line in edited.splitlines() if line.startswith("Rwire")]
    assert ["Rwire_gate_N", "xvar_GN", "xvar_GN_gate", "5", "tc1=0.0001"] in resistors
    assert ["Rwire_cs", "CS_pair", "CS", "4.5", "tc1=0.0003"] in resistors
    with pytest.raises(wiring.WiringError, match="coefficient without a resistance for pair"):
        wiring.insert_wiring(text, {"gate": 5.0}, ".ends", {"pair": 1e-4})


def test_wired_counts_of_the_case():
    counts = wiring.wired_counts((CASES / "wiring_vco.spice").read_text())
    assert counts == wiring.EXPECTED
    assert wiring.wired_counts((CASES / "wiring_vco_no_spiral.spice").read_text())["feed"] == 0


def cut_varactors(text):
    """The case without its varactors and coupling capacitors, as the varactor_cut fault draws the VCO."""
    return "\n".join(line for line in text.splitlines() if line.split()[:1] not in (["X54"], ["X85"], ["X172"], ["X173"])) + "\n"


@pytest.mark.parametrize("cut, fails", [(False, True), (True, False)])
def test_wire_leaves_out_only_a_path_without_devices(monkeypatch, cut, fails):
    text = (CASES / "wiring_vco.spice").read_text()
    text = cut_varactors(text) if cut else text
    # The plate's strip and vias stay drawn without the capacitors, as in the varactor_cut fault
    measured = {"feed": 0.035, "plate": 0.05, "pair": 5.2, "cs": 9.6}
    monkeypatch.setattr(wiring, "values", lambda gds, cell=None: (
        measured, dict.fromkeys(measured, 3e-4), {name: "not drawn" for name in ("gate", "vtune")}))
    if fails:
        with pytest.raises(wiring.WiringError, match="the gate path can't be measured \\(not drawn\\), but the netlist holds 2"):
            wiring.wire(text, "vco.gds", "vco")
    else:
        wired, absent = wiring.wire(text, "vco.gds", "vco")
        assert absent == ["gate", "plate", "vtune"]
        assert sum(line.startswith("Rwire_") for line in wired.splitlines()) == 5


def test_wire_on_the_built_vco_against_its_table(kit):
    assert BUILT.is_file(), f"{BUILT} is missing: run make gds first"
    text = (CASES / "wiring_vco.spice").read_text()
    wired, absent = wiring.wire(text, BUILT, "vco")
    assert absent == []
    found = {words[0]: words for words in (line.split() for line in wired.splitlines()) if words[0].startswith("Rwire_")}
    table = {path.name: wiring.worse(tp.ohm, tn.ohm) for path, tp, tn in wiring.measure(BUILT, "vco", kit)}
    assert float(found["Rwire_gate_P"][3]) == pytest.approx(table["gate"], rel=1e-5)
    assert float(found["Rwire_cs"][3]) == pytest.approx(table["cs"] / 2, rel=1e-5)
    # The gate path is mostly vias, which Section 2.14 gives no coefficient: well under a metal's 3500 ppm/K
    gate = float(found["Rwire_gate_P"][4].split("=")[1])
    assert 0 < gate < 1500e-6
    feed = float(found["Rwire_feed_P"][4].split("=")[1])
    assert 3700e-6 <= feed <= 3800e-6  # the feed is top metal alone


# SECOND LOOK

def network(name="wiring_network.spice"):
    return wiring.read_network((CASES / name).read_text(), name)


def test_network_gate_side_against_hand():
    """0.5 A in at each MIM node through 1 ohm to the contact's Metal1 end: 2 x 1 x 0.25 = 0.5 W for 1 A, 0.5 ohm.
    The poly and the contact are left to the model."""
    resistors, devices = network()
    assert wiring.gate_check(resistors, devices, "G") == (pytest.approx(0.5), 1, 1)


def test_network_vtune_against_hand():
    """Each finger's source and drain reach VT through 1 ohm each, so a side is 0.5 ohm."""
    resistors, devices = network()
    ohm, counts = wiring.vtune_check(resistors, devices, ["G", "H"])
    assert ohm == pytest.approx(0.5) and counts == [1, 1]


def test_network_failures():
    resistors, devices = network()
    with pytest.raises(wiring.WiringError, match="not connected"):
        wiring.loss_resistance(resistors, {"A": 1.0, "VT": -1.0})
    with pytest.raises(wiring.WiringError, match="no resistor reaches"):
        wiring.loss_resistance(resistors, {"A": 1.0, "Q": -1.0})
    with pytest.raises(wiring.WiringError, match="sum to 0"):
        wiring.loss_resistance(resistors, {"A": 1.0, "B": -0.5})
    with pytest.raises(wiring.WiringError, match="0 gate contacts"):
        wiring.gate_check(resistors, devices, "H")
    with pytest.raises(wiring.WiringError, match="can't read the resistor"):
        network("wiring_network_garbled.spice")
