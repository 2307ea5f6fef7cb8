from pathlib import Path

import pytest

from moorlc import cp_long
from moorlc.cp_long import DataError, compliance, mismatch_pct, read_sweep, summarize, worst_mismatch

CASES = Path(__file__).parent / "cases"


# READING

def test_hand_file_reads_every_column():
    sweep = read_sweep(CASES / "cp_sweep_up_hand.data")
    assert sweep["v-sweep"] == pytest.approx([0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0])
    assert sweep["i_ua"][4] == pytest.approx(100.0)
    assert sweep["vsd_source"][0] == pytest.approx(1.0)


@pytest.mark.parametrize("name, message", [
    ("cp_sweep_missing.data", "can't be read"),
    ("cp_sweep_empty.data", "empty"),
    ("cp_sweep_header.data", "header"),
    ("cp_sweep_short_row.data", "a row of 6 columns"),
    ("cp_sweep_garbled.data", "not a number"),
    ("cp_sweep_nan.data", "not finite"),
    ("cp_sweep_backwards.data", "does not rise"),
])
def test_bad_file_is_refused(name, message):
    with pytest.raises(DataError, match=message):
        read_sweep(CASES / name)


def test_sweep_without_its_centre_is_refused():
    sweep = read_sweep(CASES / "cp_sweep_no_centre.data")
    with pytest.raises(DataError, match="no point at 0.6 V"):
        compliance(sweep["v-sweep"], sweep["i_ua"])


# COMPLIANCE

def test_point_just_inside_the_limit_counts_and_just_past_it_does_not():
    out = [0.4, 0.5, 0.6, 0.7, 0.8]
    assert compliance(out, [94.99, 95.01, 100.0, 104.99, 105.01]) == pytest.approx((0.5, 0.7))
    assert compliance(out, [105.01, 104.99, 100.0, 95.01, 94.99]) == pytest.approx((0.5, 0.7))


def test_range_stops_at_the_first_failing_point_even_if_later_ones_pass():
    out = [0.4, 0.5, 0.6, 0.7, 0.8]
    assert compliance(out, [100.0, 90.0, 100.0, 100.0, 100.0]) == pytest.approx((0.6, 0.8))


def test_range_reaching_the_sweep_ends():
    assert compliance([0.2, 0.6, 1.0], [100.0, 100.0, 100.0]) == pytest.approx((0.2, 1.0))


def test_dead_current_at_the_centre_is_refused():
    with pytest.raises(DataError, match="must be positive"):
        compliance([0.5, 0.6, 0.7], [1.0, 0.0, 1.0])


# MISMATCH

def test_mismatch_is_the_same_in_both_orders():
    assert mismatch_pct(101.0, 90.0) == pytest.approx(200 * 11 / 191)
    assert mismatch_pct(90.0, 101.0) == pytest.approx(200 * 11 / 191)


def test_worst_mismatch_is_found_in_either_order():
    low = {"mismatch": {0.2: 1.0, 1.0: 3.0}}
    high = {"mismatch": {0.2: 4.0, 1.0: 2.0}}
    assert worst_mismatch({"a": low, "b": high}) == ("b", 0.2, 4.0)
    assert worst_mismatch({"a": high, "b": low}) == ("a", 0.2, 4.0)


def test_sweeps_on_different_points_are_refused():
    up = read_sweep(CASES / "cp_sweep_up_hand.data")
    down = dict(read_sweep(CASES / "cp_sweep_dn_hand.data"))
    down["v-sweep"] = [value + 0.01 for value in down["v-sweep"]]
    with pytest.raises(DataError, match="do not share"):
        summarize(up, down)


# HAND CASE

def test_hand_case_figures():
    figures = summarize(read_sweep(CASES / "cp_sweep_up_hand.data"), read_sweep(CASES / "cp_sweep_dn_hand.data"))
    # UP holds down to the sweep's end and up to 0.8 V (95.01 uA), and 94.99 uA at 0.9 V is out.
    assert figures["up_range"] == pytest.approx((0.2, 0.8))
    # DN holds from 0.4 V (104.99 uA), since 105.01 uA at 0.3 V is out, up to the sweep's end.
    assert figures["dn_range"] == pytest.approx((0.4, 1.0))
    assert figures["mismatch"][0.2] == pytest.approx(11.518, abs=1e-3)
    assert figures["mismatch"][0.6] == 0
    assert figures["mismatch"][1.0] == pytest.approx(12.5)


def test_main_prints_the_hand_case(capsys):
    assert cp_long.main([str(CASES)]) == 0
    printed = capsys.readouterr().out
    assert "hand 100.00 100.00 | 0.20 to 0.80 | 0.40 to 1.00 | 11.52 0.00 12.50" in printed
    assert "worst mismatch 12.50 % at hand, OUT 1 V" in printed


def test_main_fails_on_a_folder_without_sweeps(tmp_path, capsys):
    assert cp_long.main([str(tmp_path)]) == 1
    assert "no cp_sweep_up_" in capsys.readouterr().err


def test_main_fails_when_the_dn_sweep_is_missing(tmp_path, capsys):
    (tmp_path / "cp_sweep_up_tt27.data").write_text((CASES / "cp_sweep_up_hand.data").read_text())
    assert cp_long.main([str(tmp_path)]) == 1
    assert "cp_sweep_dn_tt27.data: can't be read" in capsys.readouterr().err
