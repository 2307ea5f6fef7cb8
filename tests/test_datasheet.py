import math
from pathlib import Path

import numpy as np
import pytest

from moorlc import datasheet
from moorlc.datasheet import DataError, fundamental_dbm, kvco, leeson, margin, read_noise, read_values, spec_table, worst

CASES = Path(__file__).parent / "cases"
MOST = {"name": "band_low", "max": 20.0, "unit": "GHz", "cell": "vco", "about": "lowest frequency"}
LEAST = {"name": "swing", "min": 0.6, "unit": "V", "cell": "vco", "about": "least swing"}
COMMITS = ["--signoff-commit", "aaaaaaa", "--study-commit", "aaaaaaa", "--cp-commit", "aaaaaaa", "--schematic-commit", "aaaaaaa"]


# WORST AND MARGIN

@pytest.mark.parametrize("entries", [[("tt", 19.1), ("ss_cold", 19.3)], [("ss_cold", 19.3), ("tt", 19.1)]])
def test_worst_of_a_maximum_is_the_greatest_in_either_order(entries):
    assert worst(MOST, entries) == ("ss_cold", 19.3)


@pytest.mark.parametrize("entries", [[("tt", 0.86), ("ss_hot", 0.80)], [("ss_hot", 0.80), ("tt", 0.86)]])
def test_worst_of_a_minimum_is_the_least_in_either_order(entries):
    assert worst(LEAST, entries) == ("ss_hot", 0.80)


def test_row_without_values_is_refused():
    with pytest.raises(DataError, match="no values"):
        worst(MOST, [])


def test_margin_by_hand():
    assert margin(MOST, 19.2867) == pytest.approx(0.7133)
    assert margin(LEAST, 0.80178) == pytest.approx(0.20178)


def test_value_just_past_a_limit_is_missed():
    lines = spec_table([MOST, LEAST], {"band_low": [("tt", 20.01)], "swing": [("tt", 0.5999)]}, "vco")
    assert margin(MOST, 20.01) == pytest.approx(-0.01)
    assert "| -0.01 GHz" in lines[2] and lines[2].endswith("| missed |")
    assert lines[3].endswith("| missed |")


def test_value_at_the_limit_is_met():
    lines = spec_table([MOST], {"band_low": [("tt", 20.0)]}, "vco")
    assert lines[2].endswith("| met |")


def test_row_missing_from_values_is_refused():
    with pytest.raises(DataError, match="band_low: values.csv holds no value"):
        spec_table([MOST], {"swing": [("tt", 0.8)]}, "vco")


# VALUES FILE

def test_values_read_in_order():
    values = read_values(CASES / "datasheet_values_good.csv")
    assert values["band_low"] == [("tt", 18.9733, "GHz"), ("ss_cold", 19.2867, "GHz")]
    assert values["cp_mismatch"] == [("tt sample 4", 1.1544, "%")]


@pytest.mark.parametrize("name, message", [
    ("datasheet_values_missing.csv", "can't be read"),
    ("datasheet_values_empty.csv", "empty"),
    ("datasheet_values_header.csv", "header"),
    ("datasheet_values_short_row.csv", "4 fields"),
    ("datasheet_values_garbled.csv", "'abc' is not a number"),
])
def test_bad_values_file_is_refused(name, message):
    with pytest.raises(DataError, match=message):
        read_values(CASES / name)


def test_command_fails_on_a_build_without_values(tmp_path, capsys):
    assert datasheet.main([str(tmp_path), "--to", str(tmp_path / "doc"), *COMMITS]) == 1
    assert "values.csv: can't be read" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet_vco.md").exists()


def test_command_fails_on_a_missing_build(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "nowhere"), *COMMITS]) == 1
    assert "is not a folder" in capsys.readouterr().err


def test_tuning_points_missing_is_refused(tmp_path):
    with pytest.raises(DataError, match="0 tuning points of whole at tt"):
        datasheet.tuning_files(tmp_path, "whole")


def test_charge_pump_sweeps_missing_are_refused(tmp_path):
    with pytest.raises(DataError, match="can't be read"):
        datasheet.cp_curves(tmp_path)


# FIGURES BY HAND

def test_kvco_from_two_points_by_hand():
    points = [{"tune_v": 0.0, "frequency_hz": 19.0e9}, {"tune_v": 0.25, "frequency_hz": 19.5e9}]
    assert kvco(points) == [pytest.approx((0.125, 2.0))]


def test_kvco_refuses_two_points_at_one_voltage():
    points = [{"tune_v": 0.25, "frequency_hz": 19.0e9}, {"tune_v": 0.25, "frequency_hz": 19.5e9}]
    with pytest.raises(DataError, match="two tuning points at 0.25 V"):
        kvco(points)


def test_fundamental_power_by_hand():
    # 0.3 V peak into 50 ohm is 0.9 mW, -0.4576 dBm; the offset and the second harmonic must not count
    hertz = 20e9
    time = np.arange(0, 4e-9, 0.5e-12)
    volts = 0.5 + 0.3 * np.sin(2 * math.pi * hertz * time + 0.4) + 0.1 * np.sin(4 * math.pi * hertz * time)
    assert fundamental_dbm(time, volts, hertz, float(time[-1])) == pytest.approx(10 * math.log10(0.9), abs=0.01)


def test_fundamental_needs_a_whole_cycle():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(DataError, match="no whole cycle"):
        fundamental_dbm(time, np.sin(time), 0.4e9, 1e-9, span=1e-9)


def test_fundamental_needs_samples_over_its_window():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(DataError, match="after the window's start"):
        fundamental_dbm(time, np.sin(time), 20e9, 1e-9)


def test_tuning_voltage_from_the_name():
    assert datasheet.tune_of("whole_tt_vt25/tran_vt25.raw") == pytest.approx(0.25)
    with pytest.raises(DataError, match="does not give the tuning voltage"):
        datasheet.tune_of("tran_vtx.raw")


# PHASE NOISE

def test_noise_table_and_leeson_by_hand():
    # tt, vt25: 2 F k T / Psig = 2 x 3.352 x 1.380649e-23 x 300.15 / 0.5559 mW is -163.01 dB, and
    # (f0 / (2 Q 1 MHz))^2 = (19.893e9 / 18.352e6)^2 is +60.70 dB, so -102.31 dBc/Hz
    label, points = read_noise(CASES / "datasheet_noise_tt.post")
    assert label == "vt25"
    assert points["vt25"]["q"] == pytest.approx(9.176)
    assert leeson(points["vt25"], 300.15, [1e6])[0] == pytest.approx(-102.31, abs=0.02)


def test_leeson_falls_20_db_a_decade():
    _, points = read_noise(CASES / "datasheet_noise_tt.post")
    near, far = leeson(points["vt25"], 300.15, [1e5, 1e6])
    assert near - far == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("name, message", [
    ("datasheet_noise_missing.post", "can't be read"),
    ("datasheet_noise_no_noisiest.post", "no noisiest point"),
    ("datasheet_noise_no_q.post", "no column q"),
    ("datasheet_values_empty.csv", "0 table headers"),
])
def test_bad_noise_log_is_refused(name, message):
    with pytest.raises(DataError, match=message):
        read_noise(CASES / name)


def test_signoff_frequencies_and_their_largest_difference_in_either_order(tmp_path):
    folder = tmp_path / "signoff/vco/spec/tran"
    for corner in ("tt", "ss_hot"):
        (folder / corner).mkdir(parents=True)
        (folder / corner / "post.log").write_text((CASES / "datasheet_tran_post.post").read_text())
    near = [{"tune_v": 0.0, "frequency_hz": 18.9833e9}, {"tune_v": 0.2, "frequency_hz": 19.5e9}]
    far = [{"tune_v": 0.0, "frequency_hz": 18.9433e9}, {"tune_v": 1.2, "frequency_hz": 21.2811e9}]
    for points in ({"tt": near, "ss_hot": far}, {"tt": far, "ss_hot": near}):
        difference, corner, tune = datasheet.largest_difference(points, tmp_path)
        assert (difference, tune) == (pytest.approx(-0.03), 0.0)
        assert points[corner] is far


def test_signoff_frequencies_missing_are_refused():
    with pytest.raises(DataError, match="no freq_ghz_vtNNN"):
        datasheet.signoff_frequencies(CASES / "datasheet_noise_tt.post")


def test_impulse_sensitivity_of_the_same_sizes_is_kept():
    _, points = read_noise(CASES / "datasheet_noise_tt.post")
    datasheet.check_isf("tt", points)


def test_impulse_sensitivity_of_other_sizes_is_refused():
    _, points = read_noise(CASES / "datasheet_noise_tt.post")
    points["vt25"]["pn_1mhz_dbc"] = -102.33
    with pytest.raises(DataError, match="run benches/vco_isf.py again"):
        datasheet.check_isf("tt", points)


def tuning_point(tune, gigahertz, swing=0.9, power=-20.0):
    return {"tune_v": tune, "frequency_hz": gigahertz * 1e9, "swing_v": swing, "power_dbm": [power, power - 0.1]}


@pytest.mark.parametrize("series", [
    [tuning_point(0.0, 19.0), tuning_point(0.25, 19.5, 0.8), tuning_point(1.2, 21.0)],
    [tuning_point(0.0, 19.0, 0.8), tuning_point(0.25, 19.2), tuning_point(1.2, 21.5)],
])
def test_tuning_table_picks_the_steepest_step_and_the_least_swing(series):
    line = datasheet.tuning_table({"tt": series})[2]
    slopes = [slope for _, slope in kvco(series)]
    start = slopes.index(max(slopes))
    assert f"{max(slopes):.2f} ({series[start]['tune_v']:g} to {series[start + 1]['tune_v']:g} V)" in line
    assert "| 0.800 | -20.10 |" in line


def test_tuning_table_refuses_a_short_range():
    with pytest.raises(DataError, match="where 0 to 1.2 V was expected"):
        datasheet.tuning_table({"tt": [tuning_point(0.0, 19.0), tuning_point(0.35, 19.5)]})


def test_study_command_names_the_points_beyond_the_bench():
    series = [tuning_point(tune, 19.0 + tune) for tune in (0.0, 0.2, 0.25, 0.3, 0.35, 0.5, 0.9, 1.2)]
    command = datasheet.study_command({"tt": series, "ff_hot": series})
    assert command == "`python3 benches/vco_study.py whole` and `python3 benches/vco_study.py tuning 0.5 0.9`"


def test_study_command_of_the_bench_alone():
    series = [tuning_point(tune, 19.0 + tune) for tune in (0.0, 0.2, 0.25, 0.3, 0.35, 1.2)]
    assert datasheet.study_command({"tt": series}) == "`python3 benches/vco_study.py whole`"


def test_corners_with_other_tuning_points_are_refused():
    full = [tuning_point(tune, 19.0 + tune) for tune in (0.0, 0.5, 1.2)]
    with pytest.raises(DataError, match="another corner"):
        datasheet.study_command({"tt": full, "ss_hot": full[::2]})


# SCHEMATIC VIEW

def test_gap_by_hand_and_its_sense():
    assert datasheet.gap_pct(21.0, 20.0) == pytest.approx(5.0)
    assert datasheet.gap_pct(19.0, 20.0) == pytest.approx(-5.0)


@pytest.mark.parametrize("lines", [
    ["freq_ghz_vt0 = 18.9733", "freq_ghz_vt25 = 19.8927", "freq_ghz_vt120 = 21.2811"],
    ["freq_ghz_vt120 = 21.2811", "freq_ghz_vt25 = 19.8927", "freq_ghz_vt0 = 18.9733"],
])
def test_tran_band_takes_the_least_and_the_greatest_in_either_order(tmp_path, lines):
    (tmp_path / "post.log").write_text("\n".join(lines) + "\n")
    assert datasheet.tran_band(tmp_path / "post.log") == (18.9733, 21.2811)


def test_tran_band_of_one_point_is_refused(tmp_path):
    (tmp_path / "post.log").write_text("freq_ghz_vt0 = 18.9733\n")
    with pytest.raises(DataError, match="1 tuning point"):
        datasheet.tran_band(tmp_path / "post.log")


def test_schematic_band_of_a_missing_corner_is_refused(tmp_path):
    folder = tmp_path / datasheet.SCHEMATIC_TRAN
    for corner in datasheet.CORNERS[:-1]:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "post.log").write_text((CASES / "datasheet_tran_post.post").read_text())
    with pytest.raises(DataError, match="can't be read"):
        datasheet.schematic_band(tmp_path)


def band_values(skip=None, twice=None):
    values = {"band_low": [], "band_high": []}
    for index, corner in enumerate(datasheet.CORNERS):
        for name, base in (("band_low", 19.0), ("band_high", 21.0)):
            if (name, corner) == skip:
                continue
            values[name].append((corner, base + index / 10, "GHz"))
            if (name, corner) == twice:
                values[name].append((corner, base, "GHz"))
    return values


def test_extracted_band_takes_each_corner():
    band = datasheet.extracted_band(band_values())
    assert band["tt"] == (19.0, 21.0) and band["ff_hot"] == (pytest.approx(19.4), pytest.approx(21.4))


@pytest.mark.parametrize("values, message", [
    (band_values(skip=("band_high", "ss_hot")), "0 values of band_high at ss_hot"),
    (band_values(twice=("band_low", "tt")), "2 values of band_low at tt"),
])
def test_extracted_band_without_one_value_a_corner_is_refused(values, message):
    with pytest.raises(DataError, match=message):
        datasheet.extracted_band(values)


def test_schematic_table_by_hand():
    extracted = {corner: (19.0, 21.0) for corner in datasheet.CORNERS}
    before = {corner: (20.9, 24.15) for corner in datasheet.CORNERS}
    after = {corner: (19.95, 22.05) for corner in datasheet.CORNERS}
    lines = datasheet.schematic_table(extracted, before, after)
    assert lines[2] == "| tt | 19.000 / 21.000 | 20.900 / 24.150 | +10.0 / +15.0 % | 19.950 / 22.050 | +5.0 / +5.0 % |"
    assert len(lines) == 2 + len(datasheet.CORNERS)


def test_schematic_table_without_a_corner_is_refused():
    extracted = {corner: (19.0, 21.0) for corner in datasheet.CORNERS}
    after = {corner: (19.95, 22.05) for corner in datasheet.CORNERS if corner != "ff_cold"}
    with pytest.raises(DataError, match="ff_cold"):
        datasheet.schematic_table(extracted, extracted, after)


@pytest.mark.parametrize("missing", ["before", "after"])
def test_schematic_section_without_a_corner_is_refused(monkeypatch, missing):
    extracted = {corner: (19.0, 21.0) for corner in datasheet.CORNERS}
    short = {corner: (19.95, 22.05) for corner in datasheet.CORNERS if corner != "ss_hot"}
    whole = {corner: (19.95, 22.05) for corner in datasheet.CORNERS}
    monkeypatch.setattr(datasheet, "SCHEMATIC_BEFORE_GHZ", short if missing == "before" else whole)
    with pytest.raises(DataError, match="ss_hot"):
        datasheet.schematic_section(extracted, whole if missing == "before" else short, {"schematic": "run"})
