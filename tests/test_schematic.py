import re
from pathlib import Path

import pytest

from moorlc import schematic
from moorlc.cells import CP_SIZES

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


def test_cp_joins_the_mirrors_switches_and_inverter():
    devices = {name: (model, nets, values) for name, model, nets, values in schematic.cp_devices(CP_SIZES)}
    assert devices["MSINK1"][1] == {"D": "IREF", "G": "IREF", "S": "VSS", "B": "VSS"}
    assert devices["MSINK2"][1] == {"D": "NS", "G": "IREF", "S": "VSS", "B": "VSS"}
    assert devices["MFEED1"][1] == {"D": "IREF", "G": "IREF", "S": "VSS", "B": "VSS"}
    assert devices["MFEED2"][1] == {"D": "PB", "G": "IREF", "S": "VSS", "B": "VSS"}
    assert devices["MSOURCE1"][1] == {"D": "PB", "G": "PB", "S": "VDD", "B": "VDD"}
    assert devices["MSOURCE2"][1] == {"D": "PS", "G": "PB", "S": "VDD", "B": "VDD"}
    assert devices["MSN"][:2] == ("sg13_lv_nmos", {"D": "OUT", "G": "DN", "S": "NS", "B": "VSS"})
    assert devices["MSP"][:2] == ("sg13_lv_pmos", {"D": "OUT", "G": "UPB", "S": "PS", "B": "VDD"})
    assert devices["MIN"][:2] == ("sg13_lv_nmos", {"D": "UPB", "G": "UP", "S": "VSS", "B": "VSS"})
    assert devices["MIP"][:2] == ("sg13_lv_pmos", {"D": "UPB", "G": "UP", "S": "VDD", "B": "VDD"})
    assert all(values["m"] == 1 for _, _, values in devices.values())

    dummies = {name: nets for name, (_, nets, _) in devices.items() if re.fullmatch(r"M(SINK|FEED|SOURCE)D\d", name)}
    assert sorted(dummies) == sorted(f"M{role}D{index}" for role in ("SINK", "FEED", "SOURCE") for index in range(1, 5))
    for name, nets in dummies.items():
        assert set(nets.values()) == ({"VDD"} if name.startswith("MSOURCE") else {"VSS"}), name


def test_cp_widths_follow_the_sizes():
    sizes = {**CP_SIZES, "sink": dict(kind="n", finger_width=3.0, fingers=4, ratio=5, length=2.5, dummies=1),
             "switch_p": dict(finger_width=7.0, fingers=3, length=0.15)}
    devices = {name: values for name, _, _, values in schematic.cp_devices(sizes)}
    assert devices["MSINK1"] == {"w": 12.0, "l": 2.5, "ng": 4, "m": 1}
    assert devices["MSINK2"] == {"w": 60.0, "l": 2.5, "ng": 20, "m": 1}
    assert devices["MSP"] == {"w": 21.0, "l": 0.15, "ng": 3, "m": 1}
