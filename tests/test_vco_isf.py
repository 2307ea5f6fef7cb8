import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import vco_isf  # noqa: E402

TABLE = """point  f_res_ghz  f0_ghz  loop_gain  g_ms       q  noise_f   a_v  psig_dbm  pdc_mw  pn_1mhz_dbc  fom_db
vt0       18.561  18.973      2.215 1.501   9.360    3.308 0.959     -1.61   3.043      -103.90  184.63
vt25      19.275  19.893      2.254 1.476   9.176    3.352 0.868     -2.55   3.070      -102.31  183.41
"""

PAIR = """.subckt vco TP TN CS VSS
X1 TP_pair TN_pair CS_pair VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07
X2 CS_pair TN_pair TP_pair VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07
X3 TP_pair TN_pair CS_pair VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07
X4 CS_pair TN_pair TP_pair VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07
X5 TN_pair TP_pair CS_pair VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07
X6 CS_pair TP_pair TN_pair VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07
X7 TN_pair TP_pair CS_pair VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07
X8 CS_pair TP_pair TN_pair VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07
X9 TP TN_pair VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07
.ends vco
"""


def test_bench_point_reads_its_row(tmp_path):
    (tmp_path / "post.log").write_text(TABLE)
    figures = vco_isf.bench_point(tmp_path)
    assert figures["f0_ghz"] == 19.893 and figures["pn_1mhz_dbc"] == -102.31 and figures["q"] == 9.176


@pytest.mark.parametrize("text, message", [
    (TABLE.replace("vt25 ", "vt30 "), "no table row for vt25"),
    (TABLE + TABLE.splitlines()[2] + "\n", "no table row for vt25"),
    (TABLE.replace("-102.31", "n/a"), "not a number"),
    (TABLE.replace("183.41", ""), "no table row for vt25"),
])
def test_bench_point_that_fails(tmp_path, text, message):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(vco_isf.IsfError, match=message):
        vco_isf.bench_point(tmp_path)


def test_bench_point_missing(tmp_path):
    with pytest.raises(vco_isf.DataError, match="can't be read"):
        vco_isf.bench_point(tmp_path)


def test_pair_sides_by_gate():
    sides = vco_isf.pair_sides(PAIR)
    assert sides == {"tp": ["x1", "x2", "x3", "x4"], "tn": ["x5", "x6", "x7", "x8"]}
    assert vco_isf.gm_vector("x1") == "@n.xdut.x1.nsg13_lv_nmos[gm]"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("X4 CS_pair TN_pair TP_pair VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07\n", ""), r"\[3, 4\]"),
    (lambda text: text.replace("X8 CS_pair TP_pair TN_pair VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07",
                               "X8 CS_pair TP_pair TN_pair VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 m=2"), "carries an m"),
    pytest.param(lambda text: text.replace(".ends vco\n", ""), "vco", marks=pytest.mark.xfail(
        reason="listed miss: pair_sides reads instance lines only, and the block's closure is checked by "
               "vco_study.subcircuits, which hands it the text", strict=True)),
])
def test_pair_sides_that_fail(edit, message):
    with pytest.raises(vco_isf.IsfError, match=message):
        vco_isf.pair_sides(edit(PAIR))


def test_harmonics_against_hand():
    """0.1 + 0.3 cos(2 phi + 0.4) - 0.05 sin(3 phi): c0 = 0.2, c1 = 0, c2 = 0.3, c3 = 0.05, at unevenly spaced phases
    fine enough for the trapezoid rule."""
    phases = np.sort(np.random.default_rng(7).uniform(0, 2 * math.pi, 400))
    values = 0.1 + 0.3 * np.cos(2 * phases + 0.4) - 0.05 * np.sin(3 * phases)
    found = vco_isf.harmonics(phases, values)
    assert found == pytest.approx([0.2, 0, 0.3, 0.05], abs=2e-3)


@pytest.mark.parametrize("site", sorted(vco_isf.SITES))
def test_template_leaves_only_the_runner_s_placeholders(site):
    text = vco_isf.template("tt", site, 34e-9, ["@n.xdut.x1.nsg13_lv_nmos[gm]"])
    assert "@VTUNE@" not in text and "@FROM@" not in text and "@STOP@" not in text and "@SAVED@" not in text
    assert text.count("ISF_PULSES") == 1 and "ISF_STEP" in text
    plus, minus = vco_isf.SITES[site]
    assert f"iinj {plus} {minus} ISF_PULSES" in text
    assert ".lib" in text and ".temp 27" in text


def test_plot_holds_each_curve():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    text = vco_isf.svg_plot([("tank", "#000", phases, -np.sin(phases)), ("pair", "#f00", phases, 0.5 * np.cos(phases))], "t")
    assert text.count("<polyline") == 2 and text.count("<circle") == 32 and text.startswith("<svg")
