import pytest

from moorlc import netlist
from moorlc.netlist import NetlistError

HIERARCHY = """\
* two cells
.subckt top A B VSS
x1 A n VSS half
+ w=2u
.ends top
.subckt half A B VSS p=1
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
C1 A VSS 1f
.ends
"""

CELL = """\
.subckt pair DA DB VSS
X0 DA DB VSS VSS sg13_lv_nmos w=1.5u
+ l=0.13u m=2
C0 DA DB 4f
R0 DA VSS 10
.ends pair
"""


# STATEMENTS

def test_continuation_lines_are_joined():
    assert netlist.statements("* title\nX1 a b\n+ model w=1\n\n+ l=2\nC1 a b 1f\n", "case") == [
        (2, ["X1", "a", "b", "model", "w=1", "l=2"]), (6, ["C1", "a", "b", "1f"])]


def test_continuation_with_nothing_before_fails():
    with pytest.raises(NetlistError, match="case:1: a continuation line"):
        netlist.statements("+ w=1\n.subckt a b\n.ends\n", "case")


@pytest.mark.parametrize("words, message", [
    (["a"], "needs nets and a model"),
    (["a", "b", "model", "w=1", "l"], "'l' is not a parameter"),
    (["a", "b", "model", "w=1=2"], "'w=1=2' is not a parameter"),
])
def test_garbled_instance_fails(words, message):
    with pytest.raises(NetlistError, match=message):
        netlist.split_call(words, "case:3")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="is missing"):
        netlist.read_text(tmp_path / "absent.spice")
    with pytest.raises(NetlistError, match="is missing"):
        netlist.read_text(tmp_path)


# SUBCIRCUITS

def test_subcircuits_and_their_instances():
    found = netlist.read_subcircuits(HIERARCHY, "case")
    assert list(found) == ["top", "half"]
    assert found["half"].ports == ["A", "B", "VSS"]
    assert (found["top"].first, found["top"].last) == (2, 5)
    [call] = netlist.instances(found["top"].body, "case")
    assert (call.name, call.line, call.nets, call.model, call.parameters) == ("x1", 3, ["A", "n", "VSS"], "half", [("w", "2u")])
    assert [item.name for item in netlist.instances(found["half"].body, "case")] == ["XM1"]
    assert [item.name for item in netlist.read_instances(HIERARCHY, "case")] == ["x1", "XM1"]


# EXTRACTED CELLS

def test_extracted_cell_is_read_whole():
    cell = netlist.read_cell(CELL, "pair", "case")
    assert cell.ports == ["DA", "DB", "VSS"]
    assert [item.parameters for item in cell.instances] == [[("w", "1.5u"), ("l", "0.13u"), ("m", "2")]]
    assert cell.elements == [("C", "DA", "DB", pytest.approx(4e-15, rel=1e-6, abs=0)), ("R", "DA", "VSS", 10.0)]
    assert netlist.read_cell(CELL).name == "pair"


def test_extracted_netlist_without_the_cell_fails():
    with pytest.raises(NetlistError, match="case: no subcircuit pair"):
        netlist.read_cell("* nothing here\n", "pair", "case")


# GARBLED NETLISTS

def subcircuit_instances(text):
    for block in netlist.read_subcircuits(text, "case").values():
        netlist.instances(block.body, "case")


def extracted_cell(text):
    netlist.read_cell(text, "pair", "case")


# The garbled lines that the extraction and the node capacitance readers meet are tested beside them
@pytest.mark.parametrize("read, text, change, message", [
    (subcircuit_instances, HIERARCHY, (".ends top", ""), "case:.* inside top"),
    (subcircuit_instances, HIERARCHY, (".ends\n", ""), "the subcircuit half has no .ends"),
    (subcircuit_instances, HIERARCHY, (".ends top", ".ends other"), "does not end top"),
    (subcircuit_instances, HIERARCHY, ("* two cells", ".ends"), "case:1: .ends outside any subcircuit"),
    (subcircuit_instances, HIERARCHY, (".subckt half A B VSS p=1", ".subckt top A"), "case:6: a second .subckt top"),
    (subcircuit_instances, HIERARCHY, (".subckt half A B VSS p=1", ".subckt"), "case:6: a .subckt without a name"),
    (subcircuit_instances, HIERARCHY, ("C1 A VSS 1f", "X2 A"), "case:8: an instance needs nets"),
    (extracted_cell, CELL, ("l=0.13u", "l=0.13x"), "case:2: '0.13x' is not a SPICE number"),
    (extracted_cell, CELL, (".ends pair", ".ends other"), "does not end pair"),
    (extracted_cell, CELL, (".ends pair", ".ends pair\n.subckt other A\n.ends"), "case:7: a second .subckt"),
    (extracted_cell, CELL, (".subckt pair DA DB VSS", ".subckt pair DA w=1"), "needs plain ports"),
])
def test_garbled_netlists_fail(read, text, change, message):
    assert change[0] in text
    with pytest.raises(NetlistError, match=message):
        read(text.replace(*change))


@pytest.mark.parametrize("text", ["2.8x", "", "f", "1e400", "4.9588#e-15", "1..2"])
def test_spice_numbers_that_fail(text):
    with pytest.raises(NetlistError):
        netlist.spice_number(text)
