import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from moorlc import characterise
from moorlc.characterise import MIRROR_COLUMNS, VARACTOR_COLUMNS, DataError, read_wrdata
from moorlc.tech import kit_root

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def mirror_case(name):
    return read_wrdata(CASES / name, MIRROR_COLUMNS)


def varactor_case(name):
    return read_wrdata(CASES / name, VARACTOR_COLUMNS)


def run_bench(deck, cells, folder):
    """Run a bench deck by hand, with stand-in cells in place of the built netlists, in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", folder)
    title, *rest = (ROOT / deck).read_text().splitlines()
    (folder / "run.sp").write_text("\n".join([title, f'.include "{CASES / cells}"', *rest]) + "\n")
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    assert not [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))], log[-2000:]
    return folder


# READING

@pytest.mark.parametrize("name, message", [
    ("mirror_garbled.data", "not a number"),
    ("mirror_short_row.data", "5 columns, where 6"),
    ("mirror_nan.data", "not finite"),
    ("mirror_empty.data", "sweep is empty"),
    ("mirror_swapped_header.data", "header"),
    ("mirror_absent.data", "can't be read"),
])
def test_bad_mirror_files_fail(name, message):
    with pytest.raises(DataError, match=message):
        mirror_case(name)


def test_main_prints_no_figure_when_a_file_is_missing(tmp_path, capsys):
    shutil.copy(CASES / "mirror_hand.data", tmp_path / "mirror_n.data")
    assert characterise.main(["mirror", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "mirror_p.data" in captured.err


def test_main_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert characterise.main(["varactor"]) != 0
    assert characterise.main(["capacitor", "."]) != 0
    assert "=" not in capsys.readouterr().out


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "varactor_hand.data", tmp_path / "varactor.data")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert characterise.main(["varactor"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["c_max_ff"]) == pytest.approx(100)
    assert float(printed["q_mid"]) == pytest.approx(60)


# MIRROR

def test_mirror_against_hand_calculation():
    # 2.85 mA at 0.25 V against 15 x 200 uA is 5 % low; 3.015 mA at the gate voltage 0.65 V is 0.5 % high.
    # The 2 % band around 3.015 mA ends at 2.9547 mA, between 3.0 mA at 0.4 V and 2.9 mA at 0.3 V.
    figures = characterise.mirror_figures(mirror_case("mirror_hand.data"), "n", -1)
    assert figures["n_i_out_ua"] == pytest.approx(2850)
    assert figures["n_i_ref_ua"] == pytest.approx(200)
    assert figures["n_error_pct"] == pytest.approx(-5.0)
    assert figures["n_v_gate"] == pytest.approx(0.65)
    assert figures["n_error_gate_pct"] == pytest.approx(0.5)
    assert figures["n_compliance_v"] == pytest.approx(0.3547)
    assert figures["n_ratio"] == 15 and figures["n_v_point"] == 0.25


def test_mirror_point_just_outside_the_sweep_fails():
    with pytest.raises(DataError, match="outside the sweep"):
        characterise.mirror_figures(mirror_case("mirror_point_outside.data"), "n", -1)
    figures = characterise.mirror_figures(mirror_case("mirror_point_at_edge.data"), "n", -1)
    assert figures["n_i_out_ua"] == pytest.approx(2900)


def test_ratio_error_sign_and_scale():
    assert characterise.ratio_error_pct(3.3e-3, 200e-6, 15) == pytest.approx(10.0)
    assert characterise.ratio_error_pct(2.7e-3, 200e-6, 15) == pytest.approx(-10.0)
    with pytest.raises(DataError):
        characterise.ratio_error_pct(3e-3, -200e-6, 15)


def test_compliance_band_edge():
    volts = np.array([0.2, 0.3, 0.4, 0.5])
    inside = np.array([0.9, 0.981, 1.0, 1.0])  # 1.9 % low at 0.3 V
    outside = np.array([0.9, 0.979, 1.0, 1.0])  # 2.1 % low at 0.3 V
    assert 0.2 < characterise.compliance(volts, inside, 0.5, -1) < 0.3
    assert 0.3 < characterise.compliance(volts, outside, 0.5, -1) < 0.4


def test_compliance_takes_the_first_exit_both_ways():
    # Out of the band at 0.4 V, back in at 0.3 V: the edge of the band nearest the gate voltage counts.
    volts = np.array([0.1, 0.2, 0.3, 0.4, 0.5, 0.6])
    current = np.array([0.5, 0.8, 1.0, 0.9, 1.0, 1.0])
    assert characterise.compliance(volts, current, 0.6, -1) == pytest.approx(0.48)
    # The same curve turned end for end, as a PMOS source sees it towards VDD.
    assert characterise.compliance(1.2 - volts[::-1], current[::-1], 0.6, +1) == pytest.approx(0.72)


def test_compliance_that_never_leaves_the_band_fails():
    volts = np.array([0.0, 0.5, 1.0])
    with pytest.raises(DataError, match="stays within 2 %"):
        characterise.compliance(volts, np.array([1.0, 1.0, 1.0]), 0.5, -1)


def test_mirror_deck_on_stand_in(tmp_path):
    # At OUT equal to the gate voltage each output device is an exact copy of the reference.
    folder = run_bench("benches/mirror_dc.sp", "mirror_standin.spice", tmp_path / "mirror")
    figures = {}
    for name, prefix, direction in characterise.MIRRORS:
        figures |= characterise.mirror_figures(read_wrdata(folder / name, MIRROR_COLUMNS), prefix, direction)
    assert figures["n_i_ref_ua"] == pytest.approx(200) and figures["p_i_ref_ua"] == pytest.approx(50)
    assert figures["n_ratio"] == 11 and figures["p_ratio"] == 2
    assert abs(figures["n_error_gate_pct"]) < 0.01 and abs(figures["p_error_gate_pct"]) < 0.01
    assert 0 < figures["n_compliance_v"] < figures["n_v_gate"] and figures["p_v_gate"] < figures["p_compliance_v"] < 1.2
    assert 0.8 * 2200 < figures["n_i_out_ua"] < 2200 and 90 < figures["p_i_out_ua"] < 100


# VARACTOR

def test_varactor_against_hand_calculation():
    figures = characterise.varactor_figures(varactor_case("varactor_hand.data"))
    assert figures["c_max_ff"] == pytest.approx(100)
    assert figures["c_min_ff"] == pytest.approx(40)
    assert figures["c_ratio"] == pytest.approx(2.5)
    assert figures["q_min"] == pytest.approx(40)
    assert figures["q_min_vtune"] == 0
    assert figures["q_mid"] == pytest.approx(60)


def test_varactor_picks_in_the_other_order():
    data = varactor_case("varactor_hand.data")
    for name in ("y_re", "y_im"):
        data[name] = data[name][::-1]
    figures = characterise.varactor_figures(data)
    assert figures["c_max_ff"] == pytest.approx(100)
    assert figures["c_min_ff"] == pytest.approx(40)
    assert figures["q_min"] == pytest.approx(40)
    assert figures["q_min_vtune"] == pytest.approx(1.2)


@pytest.mark.parametrize("name, message", [
    ("varactor_mid_outside.data", "outside the sweep"),
    ("varactor_two_frequencies.data", "frequency changes"),
    ("varactor_negative_loss.data", "not a lossy capacitance"),
])
def test_bad_varactor_data_fails(name, message):
    with pytest.raises(DataError, match=message):
        characterise.varactor_figures(varactor_case(name))


def test_varactor_deck_on_series_rc(tmp_path):
    # Ideal 5 ohm and 100 fF per half, so Q is 1/(2 pi f R C) at every VTUNE.
    folder = run_bench("benches/varactor_ac.sp", "varactor_rc.spice", tmp_path / "varactor")
    data = read_wrdata(folder / "varactor.data", VARACTOR_COLUMNS)
    assert np.allclose(data["vtune"], np.arange(13) * 0.1)
    vtune, capacitance, quality = characterise.varactor_points(data)
    assert quality == pytest.approx(np.full(13, 1 / (2 * math.pi * 20e9 * 5 * 100e-15)), rel=0.01)
    assert capacitance == pytest.approx(np.full(13, 100.0), rel=0.01)


def test_varactor_deck_drives_differentially(tmp_path):
    # A common-mode drive would miss the VP to VN capacitance, which adds twice its value to each side.
    folder = run_bench("benches/varactor_ac.sp", "varactor_coupled.spice", tmp_path / "varactor")
    _, capacitance, _ = characterise.varactor_points(read_wrdata(folder / "varactor.data", VARACTOR_COLUMNS))
    series = 2 * math.pi * 20e9 * 5 * 100e-15
    assert capacitance == pytest.approx(np.full(13, 100 / (1 + series**2) + 20), rel=1e-3)


def test_varactor_deck_on_stand_in(tmp_path):
    folder = run_bench("benches/varactor_ac.sp", "varactor_standin.spice", tmp_path / "varactor")
    figures = characterise.varactor_figures(read_wrdata(folder / "varactor.data", VARACTOR_COLUMNS))
    assert 1.3 < figures["c_ratio"] < 3
    assert figures["c_min_ff"] > 10 and figures["q_min"] > 5
