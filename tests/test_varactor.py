import math
from pathlib import Path

import pytest

from moorlc import varactor
from moorlc.varactor import DataError

OUTPUT = (Path(__file__).parent / "cases" / "varactor_q_tt.out").read_text()


# HAND EXPRESSIONS

def test_series_resistance_by_hand():
    # W 2 um, L 0.13 um, 40 fingers, Vov 0.0901 V at 27 C.
    # Channel 0.13e-6 / (12 x 0.02 x 15.41e-3 x 2e-6 x 0.0901) = 195.0 ohm a finger, 4.876 ohm for 40.
    # Gate 7.0 x 2 / 0.13 / 12 = 8.97 ohm and (15 + 9) / 2 = 12 ohm a finger, 0.524 ohm for 40.
    assert varactor.series_resistance(0.0901, 27, 2.0, 0.13, 40) == pytest.approx(5.400, abs=0.005)
    assert varactor.gate_resistance(2.0, 0.13) == pytest.approx(20.97, abs=0.01)


def test_hot_channel_is_more_resistive():
    cold, hot = varactor.series_resistance(0.1, -40, 2.0, 0.18), varactor.series_resistance(0.1, 125, 2.0, 0.18)
    assert hot > cold
    assert varactor.series_resistance(0.05, 27, 2.0, 0.18) > varactor.series_resistance(0.1, 27, 2.0, 0.18)


def test_whole_capacitance_q_by_hand():
    # C 107.6 fF behind 5.400 ohm: 1 / (1.2566e11 x 5.400 x 107.6e-15) = 13.70.
    assert varactor.hand_q(107.6e-15, 5.400) == pytest.approx(13.70, abs=0.01)


def test_channel_share_by_hand():
    # 100 fF with 40 fF behind the channel: Q = C / (w (Cch^2 (R - Rg) + C^2 Rg)) with R 5 ohm and Rg 0.5 ohm,
    # = 1e-13 / (1.2566e11 x (1.6e-27 x 4.5 + 1e-26 x 0.5)) = 1e-13 / (1.2566e11 x 1.22e-26) = 65.2.
    assert varactor.hand_q(100e-15, 5.0, channel=40e-15, gate=0.5) == pytest.approx(65.2, abs=0.1)
    # With the whole capacitance behind the channel it is the plain 1 / (w R C) = 15.92
    whole = varactor.hand_q(100e-15, 5.0, channel=100e-15, gate=0.5)
    assert whole == pytest.approx(1 / (2 * math.pi * 20e9 * 5.0 * 100e-15), rel=1e-9)


# MODEL AGAINST HAND

def test_rf_form_near_the_hand_figure_in_strong_inversion(tmp_path):
    result = varactor.sweep("tt", 2.0, 0.13, 0.9, folder=tmp_path)
    row = result["rows"][0]
    assert row["vtune"] == 0.0 and row["overdrive"] > 0.3
    assert 0.5 < row["q_rf"] / row["hand_whole"] < 2.0, f"RF Q {row['q_rf']:.1f}, hand {row['hand_whole']:.1f}"


# GEOMETRY AND LEAST Q

def test_length_under_the_model_range_is_refused():
    varactor.check_geometry(2.0, 0.13)
    with pytest.raises(ValueError, match="length of 0.12 um"):
        varactor.sweep("tt", 2.0, 0.12, ngspice="no-such-ngspice")


@pytest.mark.parametrize("values", [(20.0, 12.0), (12.0, 20.0)])
def test_least_q_in_either_order(values):
    rows = [{"vtune": tune, "q_rf": value} for tune, value in zip((0.3, 0.5), values)]
    assert varactor.least(rows, "q_rf")["vtune"] == (0.3, 0.5)[values.index(12.0)]


# READING

def test_output_is_read():
    found = varactor.parse(OUTPUT, varactor.TUNES)
    assert found[0.0]["c_rf"] == pytest.approx(4.728, abs=0.001) and found[1.2]["q_qs"] == pytest.approx(64.2, abs=0.1)


@pytest.mark.parametrize("old, new, message", [
    ("varactor 0.4 ", "skipped 0.4 ", "0 operating points at VTUNE 0.4"),
    ("40.7689", "40.7.689", "not a number"),
    ("15.8692", "inf", "not finite"),
    ("4.72829E-15 15.8692", "4.72829E-15", "5 fields, where 6"),
])
def test_bad_output_raises(old, new, message):
    assert old in OUTPUT
    with pytest.raises(DataError, match=message):
        varactor.parse(OUTPUT.replace(old, new), varactor.TUNES)


def test_missing_ngspice_raises(tmp_path):
    with pytest.raises(DataError, match="can't be found"):
        varactor.run_ngspice(tmp_path / "run", "* empty\n.end\n", ngspice=str(tmp_path / "no-such-ngspice"))


def test_failing_ngspice_raises(tmp_path):
    failing = tmp_path / "ngspice"
    failing.write_text("#!/bin/sh\necho 'varactor 0 0.45 1e-15 10 1e-15 10'\necho fatal error >&2\nexit 1\n")
    failing.chmod(0o755)
    with pytest.raises(DataError, match="exited with 1"):
        varactor.sweep("tt", folder=tmp_path, ngspice=str(failing))
