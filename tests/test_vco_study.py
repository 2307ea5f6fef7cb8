import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load("vco_study")
inline = load("inline_vco")


def test_series_resistance_by_hand():
    # The primitives note's point: W 2 um, L 0.13 um, 40 fingers, Vov 0.0901 V at 27 C.
    # Channel 0.13e-6 / (12 x 0.02 x 15.41e-3 x 2e-6 x 0.0901) = 195.0 ohm a finger, 4.876 ohm for 40.
    # Gate 7.0 x 2 / 0.13 / 12 = 8.97 ohm and (15 + 9) / 2 = 12 ohm a finger, 0.524 ohm for 40.
    assert study.series_resistance(0.0901, 27, 2.0, 0.13, 40) == pytest.approx(5.400, abs=0.005)


def test_hot_channel_is_more_resistive():
    cold, hot = study.series_resistance(0.1, -40, 2.0, 0.18, 40), study.series_resistance(0.1, 125, 2.0, 0.18, 40)
    assert hot > cold
    assert study.series_resistance(0.05, 27, 2.0, 0.18, 40) > study.series_resistance(0.1, 27, 2.0, 0.18, 40)


def test_added_resistance_by_hand():
    # C 107.6 fF and 5.400 ohm give Q 13.70; against a model Q of 59.0 the missing conductance is
    # w C (1 / 13.70 - 1 / 59.0) = 1.3521e-2 x 0.05605 = 7.578e-4 S a side, so 2639 ohm across the tank.
    resistance, hand_q = study.added_resistance(107.6e-15, 59.0, 5.400)
    assert hand_q == pytest.approx(13.70, abs=0.01)
    assert resistance == pytest.approx(2 / (2 * math.pi * 20e9 * 107.6e-15 * (1 / hand_q - 1 / 59.0)), rel=1e-9)
    assert resistance == pytest.approx(2639, rel=0.002)


def test_no_resistance_where_the_model_is_lossier():
    resistance, hand_q = study.added_resistance(100e-15, 10.0, 1.0)
    assert hand_q > 10.0 and resistance is None


VCO = """* vco
.subckt vco VDD VSS VTUNE IBIAS OUTP OUTN
*.PININFO VDD:B VSS:B
XM1 OUTP G VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1
xpair TP TN CS VSS xcp_pair
.ends
"""


def test_inline_renames_the_ports(tmp_path):
    (tmp_path / "t.sp").write_text("* bench\nvdd vdd 0 1.2\n* VCO\n.end\n")
    (tmp_path / "vco.spice").write_text(VCO)
    inline.main(tmp_path / "t.sp", tmp_path / "vco.spice", tmp_path / "out.sp")
    text = (tmp_path / "out.sp").read_text()
    assert "XM1 outp G 0 0 sg13_lv_nmos w=6u l=0.13u ng=4 m=1" in text
    assert "xpair TP TN CS 0 xcp_pair" in text
    assert ".subckt" not in text and "PININFO" not in text


@pytest.mark.parametrize("template, netlist, message", [
    ("* bench\n.end\n", VCO, "needs one line"),
    ("* bench\n* VCO\n.end\n", VCO.replace("IBIAS OUTP", "OUTP IBIAS"), "ports"),
    ("* bench\n* VCO\n.end\n", VCO.replace(".subckt vco", ".subckt other"), "no .subckt vco"),
])
def test_inline_refuses_a_bad_input(tmp_path, template, netlist, message):
    (tmp_path / "t.sp").write_text(template)
    (tmp_path / "vco.spice").write_text(netlist)
    with pytest.raises(SystemExit, match=message):
        inline.main(tmp_path / "t.sp", tmp_path / "vco.spice", tmp_path / "out.sp")


def test_channel_share_by_hand():
    # 100 fF with 40 fF behind the channel: Q = C / (w (Cch^2 (R - Rg) + C^2 Rg)) with R 5 ohm and Rg 0.5 ohm,
    # = 1e-13 / (1.2566e11 x (1.6e-27 x 4.5 + 1e-26 x 0.5)) = 1e-13 / (1.2566e11 x 1.22e-26) = 65.2.
    _, hand_q = study.added_resistance(100e-15, 1e3, 5.0, channel=40e-15, gate=0.5)
    assert hand_q == pytest.approx(65.2, abs=0.1)
    # With the whole capacitance behind the channel it is the plain 1 / (w R C) = 15.92
    _, whole = study.added_resistance(100e-15, 1e3, 5.0, channel=100e-15, gate=0.5)
    assert whole == pytest.approx(1 / (2 * math.pi * 20e9 * 5.0 * 100e-15), rel=1e-9)
