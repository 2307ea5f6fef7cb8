from pathlib import Path

import pytest

from moorlc import node_capacitance
from moorlc.node_capacitance import NodeCapacitanceError

HAND = Path(__file__).parent / "cases" / "nodecap_hand.spice"
HAND_FIGURES = {"A": 15.0, "B": 8.0, "VSS": 17.0}  # fF, summed in the case's own comment


# HAND CASE

def test_node_figures_equal_the_hand_sums(tmp_path):
    figures, bias, defaulted = node_capacitance.measure("nodecap_hand", HAND, tmp_path, {"B": 0.3})
    assert bias == {"A": 0.6, "B": 0.3, "VSS": 0.0} and defaulted == ["A"]
    # 1e-4 is far inside a swapped sign (-15 fF), a lost 2 pi (94 fF) or a node taken for another (8 or 17 fF)
    for port, hand in HAND_FIGURES.items():
        assert figures[port] == pytest.approx(hand, rel=1e-4), port


def test_table_against_a_second_netlist(tmp_path, capsys):
    # C1 at 12 fF puts A at 17 fF and VSS at 19 fF, so ours is 2 fF under on both
    other = tmp_path / "other.spice"
    other.write_text(HAND.read_text().replace("C1 A VSS 10f", "C1 A VSS 12f"))
    assert node_capacitance.main(["nodecap_hand", "--ours", str(HAND), "--magic", str(other),
                                  "--bias", "A=0.2", "--out", str(tmp_path / "runs")]) == 0
    words = [line.split() for line in capsys.readouterr().out.splitlines()]
    rows = {line[0]: line[1:] for line in words if line and line[0] in HAND_FIGURES}
    assert [float(value) for value in rows["A"]] == pytest.approx([15.0, 17.0, -100 * 2 / 17], abs=0.05)
    assert [float(value) for value in rows["B"]] == pytest.approx([8.0, 8.0, 0.0], abs=0.05)
    assert [float(value) for value in rows["VSS"]] == pytest.approx([17.0, 19.0, -100 * 2 / 19], abs=0.05)


# NETLISTS THAT FAIL

def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(NodeCapacitanceError, match="not other"):
        node_capacitance.measure("other", HAND, tmp_path)
    with pytest.raises(NodeCapacitanceError, match="no subcircuit"):
        node_capacitance.read_ports("* nothing here\n", "nodecap_hand")
    with pytest.raises(NodeCapacitanceError, match="is missing"):
        node_capacitance.measure("nodecap_hand", tmp_path / "absent.spice", tmp_path)


# ngspice reads 3q as 3 and carries on, so these must be caught before it runs
@pytest.mark.parametrize("change, message", [
    (("C2 A B 3f", "C2 A B 3q"), "not a SPICE number"),
    (("C2 A B 3f", "C2 A B"), "can't read"),
    (("C2 A B 3f", "L2 A B 3n"), "can't read"),
    (("R1 n1 VSS 1e9", "X1 n1 VSS rppd w=0.5u l"), "not a parameter"),
    (("R1 n1 VSS 1e9", "X1 n1 VSS VSS rppd w=0.5x"), "not a SPICE number"),
    (("+ 4f", "+"), "can't read"),
    ((".ends nodecap_hand", ""), "no .ends"),
    ((".ends nodecap_hand", ".ends nodecap_hand\nC9 A VSS 1f"), "outside the subcircuit"),
    (("C1 A VSS 10f", ".subckt again A\nC1 A VSS 10f"), "second .subckt"),
    ((".subckt nodecap_hand A B VSS", ".subckt nodecap_hand A B A"), "port twice"),
])
def test_garbled_netlists_fail(change, message):
    text = HAND.read_text()
    assert change[0] in text
    with pytest.raises(NodeCapacitanceError, match=message):
        node_capacitance.read_ports(text.replace(*change), "nodecap_hand")


def test_netlists_with_other_ports_fail(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(HAND.read_text().replace("A B VSS\n", "A C VSS\n", 1))
    with pytest.raises(NodeCapacitanceError, match="other ports"):
        node_capacitance.compare("nodecap_hand", HAND, other, tmp_path)


# BIAS

def test_bias_table():
    bias, defaulted = node_capacitance.bias_table("varactor_coupled", ["VP", "VN", "VTUNE", "VB", "VSS"], {"vn": 1.2})
    assert bias == {"VP": 0.6, "VN": 1.2, "VTUNE": 0.0, "VB": 0.8, "VSS": 0.0}
    assert defaulted == ["VP"]
    assert node_capacitance.parse_bias(["DA=1.2", "CS=300m"]) == pytest.approx({"DA": 1.2, "CS": 0.3})


@pytest.mark.parametrize("items, message", [
    (["DA"], "not a bias"), (["DA="], "not a bias"), (["DA=high"], "not a bias"), (["=0.6"], "not a bias"),
])
def test_garbled_bias_fails(items, message):
    with pytest.raises(NodeCapacitanceError, match=message):
        node_capacitance.parse_bias(items)


def test_bias_of_a_port_the_cell_lacks_fails():
    with pytest.raises(NodeCapacitanceError, match="no port VTUNE"):
        node_capacitance.bias_table("xcp_pair", ["DA", "DB", "CS", "VSS"], {"VTUNE": 0.0})
    with pytest.raises(NodeCapacitanceError, match="no port VB"):
        node_capacitance.bias_table("varactor_coupled", ["VP", "VN", "VTUNE", "VSS"])


def test_deck_holds_every_port_at_its_bias():
    text = node_capacitance.deck("nodecap_hand", ["A", "B", "VSS"], {"A": 0.6, "B": 0.3, "VSS": 0.0}, 1e8, "hand")
    assert "vport_A A 0 dc 0.6 ac 0" in text and "vport_B B 0 dc 0.3 ac 0" in text and "vport_VSS VSS 0 dc 0 ac 0" in text
    assert "set num_threads=1" in text
    assert text.count("alter vport_B acmag = 1") == 1


# NGSPICE AND ITS OUTPUT

def test_ngspice_failing_raises(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(HAND.read_text().replace("R1 n1 VSS 1e9", "X1 n1 VSS no_such_model"))
    with pytest.raises(NodeCapacitanceError, match="ngspice exited with 1"):
        node_capacitance.measure("nodecap_hand", broken, tmp_path / "run")
    with pytest.raises(NodeCapacitanceError, match="can't be found"):
        node_capacitance.measure("nodecap_hand", HAND, tmp_path / "run", ngspice="no-such-ngspice")


@pytest.mark.parametrize("output, message", [
    ("nodecap A 1.5E-14\nnodecap B 8E-15\n", "no figure for VSS"),
    ("nodecap A 1.5E-14\nnodecap A 1.5E-14\nnodecap B 8E-15\nnodecap VSS 1.7E-14\n", "second figure"),
    ("nodecap A -1.5E-14\nnodecap B 8E-15\nnodecap VSS 1.7E-14\n", "above 0"),
    ("nodecap A $&node\nnodecap B 8E-15\nnodecap VSS 1.7E-14\n", "not a number"),
    ("nodecap A\nnodecap B 8E-15\nnodecap VSS 1.7E-14\n", "expected"),
    ("nodecap C 1E-15\nnodecap A 1.5E-14\nnodecap B 8E-15\nnodecap VSS 1.7E-14\n", "expected"),
    ("", "no figure"),
])
def test_bad_output_fails(output, message):
    with pytest.raises(NodeCapacitanceError, match=message):
        node_capacitance.parse(output, ["A", "B", "VSS"])


def test_output_in_femtofarad():
    figures = node_capacitance.parse("nodecap A 1.5E-14\nnoise\nnodecap B 8E-15\nnodecap VSS 1.7E-14\n", ["A", "B", "VSS"])
    assert figures == pytest.approx({"A": 15.0, "B": 8.0, "VSS": 17.0}, rel=1e-12)
