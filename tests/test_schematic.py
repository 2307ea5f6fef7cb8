from pathlib import Path

import pytest

from moorlc import schematic

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("name", sorted(schematic.SCHEMATICS))
def test_committed_schematic_is_current(name):
    # The schematics are written from the cells' size table; rerun python -m moorlc.schematic after a change
    assert (ROOT / "xschem" / f"{name}.sch").read_text() == schematic.SCHEMATICS[name]()


def test_mirror_devices_follow_the_sizes():
    devices = schematic.mirror(kind="n", finger_width=8.0, fingers=4, ratio=16, length=1.0, dummies=1)
    reference, output, *dummies = devices
    assert reference[2] == {"D": "IN", "G": "IN", "S": "VSS", "B": "VSS"}
    assert reference[3]["w"] == 32.0 and output[3]["w"] == 512.0 and output[3]["ng"] == 64
    assert len(dummies) == 4 and all(set(nets.values()) == {"VSS"} for _, _, nets, _ in dummies)


@pytest.mark.parametrize("name", sorted(schematic.SYMBOLS))
def test_committed_symbol_is_current(name):
    assert (ROOT / "xschem" / f"{name}.sym").read_text() == schematic.SYMBOLS[name]()


def test_vco_places_every_cell_once():
    text = schematic.vco()
    for cell in ("xcp_pair", "spiral_tank", "varactor_coupled", "mirror_n", "cmim_array", "spiral_tail"):
        assert text.count(f"C {{{cell}.sym}}") == 1, cell


def test_rf_devices_carry_the_rf_form():
    # R11: the pair, the varactor fingers and the buffers run rfmode=1; the dummies stay quasi-static
    pair = schematic.pair(finger_width=3.5, fingers=4, length=0.13, dummies=1)
    varactor = schematic.varactor(finger_width=2.0, fingers=2, rows=2, length=0.13, dummies=1)
    for name, model, nets, values in pair + varactor:
        dummy = name.startswith("MD")
        assert (model == "sg13_lv_rf_nmos") != dummy, name
        assert (values.get("rfmode") == 1) != dummy, name
    text = schematic.vco()
    for buffer in ("MBP", "MBN"):
        head = text.split(f"name={buffer}\n")[0].rsplit("C {", 1)[1]
        assert head.startswith("sg13g2_pr/sg13_lv_rf_nmos.sym"), buffer
    assert text.count("rfmode=1") == 2


def test_rf_symbol_writes_the_kit_model():
    line = schematic.text("t", [schematic.mos("M1", "sg13_lv_rf_nmos", "D", "G", "S", "B", 4.0, 0.13, 2)], ["D"])
    assert "model=sg13_lv_nmos\n" in line and "rfmode=1\n" in line and "sg13_lv_rf_nmos.sym" in line
