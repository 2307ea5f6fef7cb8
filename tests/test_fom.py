import math

import pytest

from moorlc.fom import FomError, fom_db, fom_t_db

# Table II of A 25-GHz Differential LC-VCO in 90-nm CMOS, "This work": 25.3 GHz, 8.7 % tuning, 6.6 mW,
# -105.8 dBc/Hz at 1 MHz, printed as FOM 185 dB and FOM_T 184 dB.
PAPER = {"carrier_hz": 25.3e9, "offset_hz": 1e6, "noise_dbc": -105.8, "power_w": 6.6e-3}
PAPER_TUNING_PCT = 8.7
PAPER_FOM_DB = 185.67
PAPER_FOM_T_DB = 184.46
TOLERANCE_DB = 0.05


def test_paper_row():
    # 105.8 + 20 log10(25300) - 10 log10(6.6) = 105.8 + 88.062 - 8.195 = 185.667 dB;
    # 20 log10(8.7 / 10) = -1.210 dB gives 184.457 dB.
    assert fom_db(**PAPER) == pytest.approx(PAPER_FOM_DB, abs=TOLERANCE_DB)
    assert fom_t_db(**PAPER, tuning_pct=PAPER_TUNING_PCT) == pytest.approx(PAPER_FOM_T_DB, abs=TOLERANCE_DB)


@pytest.mark.parametrize("decades", [0.006, -0.006])
def test_power_just_past_the_tolerance_either_way(decades):
    # A power 10^0.006 off moves both figures by 0.06 dB, outside the tolerance; 10^0.004 stays inside.
    off = PAPER | {"power_w": PAPER["power_w"] * 10**decades}
    assert abs(fom_db(**off) - PAPER_FOM_DB) > TOLERANCE_DB
    assert abs(fom_t_db(**off, tuning_pct=PAPER_TUNING_PCT) - PAPER_FOM_T_DB) > TOLERANCE_DB
    near = PAPER | {"power_w": PAPER["power_w"] * 10 ** (decades * 2 / 3)}
    assert abs(fom_db(**near) - PAPER_FOM_DB) < TOLERANCE_DB


def test_senses():
    assert fom_db(**PAPER | {"noise_dbc": -106.8}) == pytest.approx(fom_db(**PAPER) + 1)
    assert fom_db(**PAPER | {"power_w": 2 * PAPER["power_w"]}) == pytest.approx(fom_db(**PAPER) - 10 * math.log10(2))
    doubled = fom_db(**PAPER | {"carrier_hz": 2 * PAPER["carrier_hz"]})
    assert doubled == pytest.approx(fom_db(**PAPER) + 20 * math.log10(2))
    assert fom_t_db(**PAPER, tuning_pct=10) == pytest.approx(fom_db(**PAPER))


def test_swapped_arguments_are_caught():
    with pytest.raises(FomError, match="exchanged"):
        fom_db(PAPER["offset_hz"], PAPER["carrier_hz"], PAPER["noise_dbc"], PAPER["power_w"])
    with pytest.raises(FomError, match="negative"):
        fom_db(**PAPER | {"noise_dbc": 105.8})
    # Power in mW where W is wanted, or a tuning fraction where % is wanted, is 30 or 40 dB off.
    assert fom_db(**PAPER | {"power_w": 6.6}) == pytest.approx(PAPER_FOM_DB - 30, abs=TOLERANCE_DB)
    assert fom_t_db(**PAPER, tuning_pct=0.087) == pytest.approx(PAPER_FOM_T_DB - 40, abs=TOLERANCE_DB)


@pytest.mark.parametrize("change", [
    {"power_w": -6.6e-3},
    {"power_w": 0.0},
    {"offset_hz": 0.0},
    {"carrier_hz": -25.3e9},
    {"noise_dbc": math.nan},
    {"carrier_hz": math.inf},
    {"power_w": "6.6m"},
])
def test_garbled_inputs_raise(change):
    with pytest.raises(FomError):
        fom_db(**PAPER | change)
    with pytest.raises(FomError):
        fom_t_db(**PAPER | change, tuning_pct=PAPER_TUNING_PCT)


@pytest.mark.parametrize("tuning_pct", [0.0, -8.7, 250.0, math.nan])
def test_garbled_tuning_range_raises(tuning_pct):
    with pytest.raises(FomError, match="tuning range"):
        fom_t_db(**PAPER, tuning_pct=tuning_pct)
