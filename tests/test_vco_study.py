import importlib.util
import tomllib
from pathlib import Path

import numpy as np
import pytest

from moorlc import wiring

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load("vco_study")
inline = load("inline_vco")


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


# PAIR WIDTH

CASES = Path(__file__).parent / "cases"


def pair(name):
    return study.subcircuits((CASES / f"study_pair_{name}.spice").read_text())["xcp_pair"]


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.split()[:1] and line[0] in "XC"}


def test_width_on_the_schematic():
    before = pair("schematic")
    after = lines_of(study.scale_pair(before, 0.5, study.PAIR_DEVICES))
    assert after["XM1"] == "XM1 DA DB CS VSS sg13_lv_nmos w=6u l=0.13u ng=8 m=1"
    assert after["XM2"] == "XM2 DB DA CS VSS sg13_lv_nmos w=6u l=0.13u ng=8 m=1"
    assert after["XMD1"] == lines_of(before)["XMD1"] and after["XMD2"] == lines_of(before)["XMD2"]


def test_width_on_the_extracted_pair():
    # Four fingers on the pair's nets, X7 and X11 with source and drain exchanged; the dummies on VSS stay
    before = pair("extracted")
    after = lines_of(study.scale_pair(before, 0.375))
    assert after["X1"] == "X1 DA DB CS VSS sg13_lv_nmos ad=0.106875p pd=0.705u as=0.106875p ps=0.705u w=0.5625u l=0.13u pre_layout=0"
    assert after["X7"] == "X7 CS DA DB VSS sg13_lv_nmos ad=0.106875p pd=0.705u as=0.19125p ps=1.38u w=0.5625u l=0.13u pre_layout=0"
    assert after["X11"] == "X11 CS DB DA VSS sg13_lv_nmos ad=0.106875p pd=0.705u as=0 ps=0 w=0.5625u l=0.13u pre_layout=0"
    assert "w=0.5625u" in after["X3"]
    for name in ("X0", "X2", "Cw0", "Cw3"):
        assert after[name] == lines_of(before)[name]


@pytest.mark.parametrize("text, expected, message", [
    (pair("no_device"), None, "changed nothing"),
    (pair("no_device"), 2, "changed nothing"),
    # a third device off the dummies' gate, one more than the schematic's two
    (pair("schematic").replace(".ends", "XM3 DA CS CS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends"), 2, "3 devices"),
    # a finger whose gate is on none of the pair's nets, one more than the four on them
    (pair("extracted").replace("Cw0", "X20 DA BIAS CS VSS sg13_lv_nmos w=1.5u l=0.13u\nCw0"), None, "5 devices"),
    (pair("schematic").replace("XM2 DB DA CS VSS sg13_lv_nmos w=12u", "XM2 DB DA CS VSS sg13_lv_nmos w={width}"), 2, "can be scaled"),
    (pair("schematic").replace("w=12u l=0.13u ng=8", "l=0.13u ng=8"), 2, "no w="),
    (pair("schematic").replace("XM2 DB DA CS VSS", "XM2 DB DA CS"), 2, "3 nodes"),
])
def test_width_edit_that_fails(text, expected, message):
    with pytest.raises(study.StudyError, match=message):
        study.scale_pair(text, 0.5, expected)


@pytest.mark.parametrize("scale", [1.0, 0.0])
def test_width_scale_that_changes_nothing(scale):
    with pytest.raises(study.StudyError, match="changes nothing"):
        study.scale_pair(pair("schematic"), scale, 2)


# RF FORM AND ROUTING

def vco_case():
    return study.subcircuits((CASES / "study_vco.spice").read_text())


def test_rf_form_leaves_the_dummies():
    cells = vco_case()
    vco = lines_of(study.rf_form(cells["vco"], "vco"))
    assert vco["XMBP"] == "XMBP OUTP GBP VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1 rfmode=1"
    assert vco["XMBN"] == "XMBN OUTN GBN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1 rfmode=1"
    varactor = lines_of(study.rf_form(cells["varactor_coupled"], "varactor_coupled"))
    assert varactor["X0"].endswith("pre_layout=0 rfmode=1") and varactor["X1"].endswith("pre_layout=0 rfmode=1")
    assert "rfmode" not in varactor["X7"] and "rfmode" not in varactor["X17"]
    pair_lines = lines_of(study.rf_form(pair("schematic"), "xcp_pair"))
    assert [name for name, line in pair_lines.items() if "rfmode=1" in line] == ["XM1", "XM2"]


def test_rf_form_needs_a_device():
    with pytest.raises(study.StudyError, match="no device"):
        study.rf_form(pair("no_device").replace("XMD1", "* XMD1"), "xcp_pair")


def test_routing_allowance():
    vco = study.add_routing(vco_case()["vco"])
    assert "xtank SPIRAL_P SPIRAL_N VDD VSS spiral_tank" in vco.splitlines()
    assert {"Lroute_p TP SPIRAL_P 2e-11", "Lroute_n TN SPIRAL_N 2e-11", "Croute TP TN 1e-14"} <= set(vco.splitlines())
    assert vco.splitlines()[-1] == ".ends"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("xtank TP TN VDD VSS spiral_tank\n", ""), "0 instances"),
    (lambda text: text.replace("xtank TP TN", "xtank TN TP"), "sits on TN and TP"),
])
def test_routing_needs_the_tank_on_tp_and_tn(edit, message):
    with pytest.raises(study.StudyError, match=message):
        study.add_routing(edit(vco_case()["vco"]))


def test_extracted_netlist_missing(tmp_path, monkeypatch):
    (tmp_path / "build/netlist").mkdir(parents=True)
    (tmp_path / "build/netlist/vco.spice").write_text((CASES / "study_vco.spice").read_text())
    monkeypatch.setattr(study, "ROOT", tmp_path)
    with pytest.raises(study.StudyError, match="varactor_coupled.spice is missing"):
        study.tran("extracted_tt", "tt", extracted=True)


# RUNS

TUNES = (0.0, 0.3, 0.4, 0.5, 0.6, 1.2)
LOOP = (CASES / "study_tran.sp").read_text()


def test_tuning_points_of_the_deck():
    assert study.bench_tunes(LOOP) == TUNES


def test_tuning_points_of_the_bench():
    tunes = study.bench_tunes(study.BENCH.read_text())
    assert tunes and all(0 <= tune <= 1.2 for tune in tunes)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("let tunes[3] = 0.5\n", ""), "sets tunes"),
    (lambda text: text.replace("let tunes[3] = 0.5", "let tunes[2] = 0.5"), "sets tunes"),
    (lambda text: text.replace("while point < 6", "while point < 5"), "loop count"),
    (lambda text: text.replace("let tunes = vector(6)", "let tunes = vector(7)"), "loop count"),
    (lambda text: text.replace("let tunes = vector(6)\n", ""), "can't be read"),
    (lambda text: "", "can't be read"),
])
def test_tuning_points_of_a_garbled_deck(edit, message):
    with pytest.raises(study.StudyError, match=message):
        study.bench_tunes(edit(LOOP))


def points(length=study.RUN_S, drop=None):
    return {f"vt{round(tune * 100)}": {"length_s": length} for tune in TUNES if tune != drop}


@pytest.mark.parametrize("length", [study.RUN_S * (1 - 0.9e-6), study.RUN_S * (1 + 0.9e-6)])
def test_run_length_inside_the_tolerance(length):
    assert study.check_points("run", points(length), TUNES) == points(length)


@pytest.mark.parametrize("length", [study.RUN_S * (1 - 1.1e-6), study.RUN_S * (1 + 1.1e-6), 30e-9])
def test_run_length_outside_the_tolerance(length):
    # 30 ns is the length before the bench ran 1 ns ahead of the IBIAS step
    with pytest.raises(study.StudyError, match="where every study runs 31 ns"):
        study.check_points("run", points(length), TUNES)


@pytest.mark.parametrize("found", [points(drop=0.4), points() | {"vt70": {"length_s": study.RUN_S}}, {}])
def test_run_needs_the_bench_tuning_points(found):
    with pytest.raises(study.StudyError, match="were expected"):
        study.check_points("run", found, TUNES)


@pytest.mark.parametrize("setting, count", [(None, 6), ("1", 1), ("5", 5), ("6", 6), ("7", 6)])
def test_workers(monkeypatch, setting, count):
    if setting is None:
        monkeypatch.delenv("MOORLC_WORKERS", raising=False)
    else:
        monkeypatch.setenv("MOORLC_WORKERS", setting)
    assert study.workers() == count


@pytest.mark.parametrize("setting", ["0", "", "two", "-1", "2.5"])
def test_workers_garbled(monkeypatch, setting):
    monkeypatch.setenv("MOORLC_WORKERS", setting)
    with pytest.raises(study.StudyError, match="MOORLC_WORKERS"):
        study.workers()


def fake_tran(name, corner, *lines, **keywords):
    if keywords.get("pair_scale") == 0.25:
        raise study.StudyError("the pair scale changed nothing in xcp_pair")
    found = {label: {"frequency_hz": 20e9 + 1e8 * index, "swing_v": 0.5, "settled": index != 2, "startup_s": 4e-9}
             for index, label in enumerate(["vt0", "vt30", "vt40", "vt50", "vt60", "vt120"])}
    return {"f_min_ghz": 20, "f_max_ghz": 20.5, "swing_vpk": 0.5}, found


def test_main_prints_every_point(monkeypatch, capsys):
    monkeypatch.setattr(study, "tran", fake_tran)
    monkeypatch.setenv("MOORLC_WORKERS", "2")
    assert study.main(["vco_study.py", "allowance"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 5 * 7
    assert lines[:7] == [
        "allowance tt vt0: f 20 GHz, swing 0.5 V, settled yes, startup 4 ns",
        "allowance tt vt30: f 20.1 GHz, swing 0.5 V, settled yes, startup 4 ns",
        "allowance tt vt40: f 20.2 GHz, swing 0.5 V, settled no, startup 4 ns",
        "allowance tt vt50: f 20.3 GHz, swing 0.5 V, settled yes, startup 4 ns",
        "allowance tt vt60: f 20.4 GHz, swing 0.5 V, settled yes, startup 4 ns",
        "allowance tt vt120: f 20.5 GHz, swing 0.5 V, settled yes, startup 4 ns",
        "allowance tt: f_min_ghz 20, f_max_ghz 20.5, swing_vpk 0.5",
    ]


def test_main_fails_with_a_run(monkeypatch):
    monkeypatch.setattr(study, "tran", fake_tran)
    with pytest.raises(study.StudyError, match="changed nothing"):
        study.main(["vco_study.py", "width"])


def test_main_refuses_an_unknown_study(capsys):
    assert study.main(["vco_study.py", "loss"]) == 2
    assert "extracted_bare" in capsys.readouterr().err


# START-UP MARGIN ON THE WHOLE EXTRACTED VCO

def whole():
    return study.subcircuits((CASES / "study_vco_whole.spice").read_text())["vco"]


PAIR_FINGERS = [f"X{index}" for index in range(3, 11)]


def merged_pair(text, count="m=2"):
    """The whole VCO with X4's finger counted in X10, as our extraction writes fingers in parallel."""
    lines = [line for line in text.splitlines() if not line.startswith("X4 ")]
    return "\n".join(f"{line} {count}" if line.startswith("X10 ") else line for line in lines)


def test_width_on_the_whole_vco():
    before = whole()
    after = lines_of(study.scale_pair(before, 0.5, 8, study.VCO_PAIR_NETS, "vco"))
    assert after["X3"] == ("X3 CS TP TN VSS sg13_lv_nmos w=1.75e-06 l=1.3e-07 as=5.95e-13 ad=3.325e-13 ps=3.84e-06 "
                           "pd=1.94e-06 pre_layout=0 rfmode=1")
    assert all("w=1.75e-06" in after[name] for name in PAIR_FINGERS)
    for name in ("X1", "X2", "X11", "X12", "X13", "C1"):
        assert after[name] == lines_of(before)[name]


def test_width_on_the_whole_vco_with_merged_fingers():
    after = lines_of(study.scale_pair(merged_pair(whole()), 0.5, 8, study.VCO_PAIR_NETS, "vco"))
    assert after["X10"].startswith("X10 TP TN CS VSS sg13_lv_nmos w=1.75e-06") and after["X10"].endswith(" m=2")


@pytest.mark.parametrize("edit, expected, message", [
    # a ninth finger on the pair's nets, one more than the eight expected
    (lambda text: text.replace("C1 TP TN", "X14 TP TN CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07\nC1 TP TN"), 8, "9 devices"),
    # one finger short
    (lambda text: text.replace("X10 TP TN CS VSS", "X10 TP TN TAIL VSS"), 8, "7 devices"),
    # X4's finger written into X10 as m=2, and one more: nine
    (lambda text: merged_pair(text, "m=3"), 8, "9 devices"),
    (lambda text: merged_pair(text, "m=two"), 8, "m=two is not one whole count"),
    (lambda text: text, None, "needs the count"),
])
def test_width_on_the_whole_vco_that_fails(edit, expected, message):
    with pytest.raises(study.StudyError, match=message):
        study.scale_pair(edit(whole()), 0.5, expected, study.VCO_PAIR_NETS, "vco")


def test_whole_vco_in_the_rf_form():
    study.require_rf_form(whole(), "vco", study.VCO_PAIR_NETS, 8)
    study.require_rf_form(merged_pair(whole()), "vco", study.VCO_PAIR_NETS, 8)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("pd=3.88e-06 pre_layout=0 rfmode=1\nX5", "pd=3.88e-06 pre_layout=0\nX5"), "1 of them not"),
    (lambda text: text.replace("X10 TP TN CS VSS", "X10 TP TN TAIL VSS"), "7 devices"),
    (lambda text: merged_pair(text, "m=1"), "7 devices"),
    (lambda text: merged_pair(text, "m=3"), "9 devices"),
])
def test_whole_vco_not_in_the_rf_form(edit, message):
    with pytest.raises(study.StudyError, match=message):
        study.require_rf_form(edit(whole()), "vco", study.VCO_PAIR_NETS, 8)


def test_whole_vco_missing(tmp_path, monkeypatch):
    (tmp_path / "build/netlist").mkdir(parents=True)
    (tmp_path / "build/netlist/vco.spice").write_text((CASES / "study_vco.spice").read_text())
    monkeypatch.setattr(study, "ROOT", tmp_path)
    monkeypatch.setattr(study, "EXTRACTED_VCO", tmp_path / "build/pex/vco.spice")
    with pytest.raises(study.StudyError, match="vco.spice is missing"):
        study.tran("startup", "ss_hot", whole=True, tunes=(0.3,))


@pytest.mark.parametrize("tunes", [(0.3,), (0.0, 1.2), TUNES])
def test_deck_cut_to_tuning_points(tunes):
    cut = study.with_tunes(LOOP, tunes)
    assert study.bench_tunes(cut) == tunes
    if len(tunes) == 1:
        # ngspice can't index a vector of one element, so the one-point deck pads it
        assert "let tunes = vector(2)" in cut and "while point < 1" in cut


@pytest.mark.parametrize("tunes", [(0.25,), (), (0.3, 0.7)])
def test_deck_cut_to_points_it_does_not_hold(tunes):
    with pytest.raises(study.StudyError, match="where the deck's are"):
        study.with_tunes(LOOP, tunes)


@pytest.mark.parametrize("tunes", [(0.7,), (0.5, 0.9)])
def test_deck_set_to_points_of_its_own_when_asked(tunes):
    cut = study.with_tunes(LOOP, tunes, own_only=False)
    assert study.bench_tunes(cut) == tunes


def test_deck_set_to_no_points_is_refused():
    with pytest.raises(study.StudyError, match="tuning points none"):
        study.with_tunes(LOOP, (), own_only=False)


@pytest.mark.parametrize("words", [[], ["1.3"], ["-0.1"], ["half"]])
def test_tuning_study_refuses_points_outside_the_range(words, capsys):
    assert study.main(["vco_study.py", "tuning", *words]) == 2
    assert "each from 0 to 1.2 V" in capsys.readouterr().err


def test_padded_vector_only_for_one_point():
    one = study.with_tunes(LOOP, (0.3,))
    with pytest.raises(study.StudyError, match="loop count"):
        study.bench_tunes(one.replace("let tunes = vector(2)", "let tunes = vector(3)"))
    with pytest.raises(study.StudyError, match="sets tunes"):
        study.bench_tunes(one.replace("let tunes[0] = 0.3", "let tunes[0] = 0.3\nlet tunes[1] = 0.4"))


def point_at(settled=True, startup_ns=5.0, frequency=20e9, swing=0.8):
    return {"frequency_hz": frequency, "swing_v": swing, "settled": settled, "startup_s": startup_ns * 1e-9,
            "core_a": 2.5e-3, "stress_v": 1.5}


def test_runs_of_one_name_are_joined():
    runs = [("startup ss_hot 14 um", {"f_min_ghz": 0}, {"vt0": point_at(frequency=19.5e9)}),
            ("startup ss_cold 14 um", {"f_min_ghz": 0}, {"vt0": point_at()}),
            ("startup ss_hot 14 um", {"f_min_ghz": 0}, {"vt120": point_at(frequency=21.5e9, swing=0.7)})]
    joined = study.merged(runs)
    assert [name for name, _, _ in joined] == ["startup ss_hot 14 um", "startup ss_cold 14 um"]
    assert set(joined[0][2]) == {"vt0", "vt120"}
    assert joined[0][1]["f_min_ghz"] == pytest.approx(19.5) and joined[0][1]["f_max_ghz"] == pytest.approx(21.5)
    assert joined[0][1]["swing_vpk"] == pytest.approx(0.7)
    assert joined[1][1] == {"f_min_ghz": 0}  # a name that ran once keeps its own figures


def test_a_point_that_ran_twice_fails():
    runs = [("startup ss_hot 14 um", {}, {"vt0": point_at()}), ("startup ss_hot 14 um", {}, {"vt0": point_at()})]
    with pytest.raises(study.StudyError, match="ran twice"):
        study.merged(runs)


def width_runs(starts):
    """Runs of the startup study from {(corner, width): (settled, startup_ns)} in the order given."""
    return [(f"startup {corner} {width:g} um", {}, {"vt25": point_at(*outcome)}) for (corner, width), outcome in starts.items()]


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_width_that_starts(order):
    starts = {("ss_hot", 14): (True, 8.0), ("ss_hot", 7): (True, 19.9), ("ss_hot", 5.25): (True, 20.1),
              ("ss_cold", 7): (True, 6.0), ("ss_cold", 5.25): (False, 30.0)}
    lines = study.smallest_widths(width_runs(dict(list(starts.items())[::order])))
    assert sorted(lines) == sorted([
        "startup ss_hot: smallest width that starts within 20 ns at every point: 7 um; fails at 5.25 um",
        "startup ss_cold: smallest width that starts within 20 ns at every point: 7 um; fails at 5.25 um"])


def test_start_up_that_is_not_monotonic_in_width():
    starts = {("ss_hot", 14): (False, 30.0), ("ss_hot", 7): (True, 12.0)}
    assert study.smallest_widths(width_runs(starts)) == [
        "startup ss_hot: smallest width that starts within 20 ns at every point: 7 um; fails at 14 um, wider"]


def test_no_width_starts():
    assert study.smallest_widths(width_runs({("ss_hot", 7): (True, 20.5)})) == [
        "startup ss_hot: smallest width that starts within 20 ns at every point: none; fails at 7 um"]


def test_width_run_name_garbled():
    with pytest.raises(study.StudyError, match="not a startup study's run name"):
        study.smallest_widths([("width ss_hot 7 um", {}, {"vt25": point_at()})])


# LOOP GAIN ON THE WHOLE EXTRACTED VCO

LOOPGAIN_OUTPUT = "\n".join(f"{figure}_vt{label} = {value}" for label in (0, 25, 120)
                            for figure, value in (("gm_ms", 5.5), ("vcs_v", 0.38), ("core_ma", 2.4), ("f_res_ghz", 20.5),
                                                  ("rp_ohm", 515.2), ("loop_gain", 1.42)))


def test_loopgain_figures():
    figures = study.loopgain_figures(LOOPGAIN_OUTPUT, (0.0, 0.25, 1.2), "run")
    assert list(figures)[:3] == ["gm_ms_vt0", "gm_ms_vt25", "gm_ms_vt120"]
    assert figures["loop_gain_vt25"] == 1.42 and "vcs_v_vt0" not in figures


@pytest.mark.parametrize("output, message", [
    (LOOPGAIN_OUTPUT.replace("loop_gain_vt25 = 1.42\n", ""), "no loop_gain_vt25"),
    (LOOPGAIN_OUTPUT.replace("rp_ohm_vt0 = 515.2", "rp_ohm_vt0 = nan-ish"), "not a number"),
    (LOOPGAIN_OUTPUT + "\nloop_gain_vt0 = 1.5", "printed twice"),
    ("", "no core_ma_vt0, core_ma_vt120"),
])
def test_loopgain_output_that_fails(output, message):
    with pytest.raises(study.StudyError, match=message):
        study.loopgain_figures(output, (0.0, 0.25, 1.2), "run")


# THE PAIR'S GM IN THE LOOP-GAIN BENCH

def test_pair_gm_of_the_schematic():
    assert inline.pair_gm(["xpair TP TN CS 0 xcp_pair", "XM1 outp G 0 0 sg13_lv_nmos w=6u l=0.13u"]) == inline.SCHEMATIC_GM


def test_pair_gm_of_the_extraction():
    lines = inline.body((CASES / "study_vco_whole.spice").read_text())
    assert inline.pair_gm(lines) == " + ".join(f"@n.x{index}.nsg13_lv_nmos[gm]" for index in (4, 5, 7, 10))


def test_pair_gm_of_the_wired_extraction():
    """The extraction writes the pair on TP_pair, TN_pair and CS_pair behind the wiring's resistance."""
    wired = wiring.insert_wiring((CASES / "study_vco_whole.spice").read_text(), {"pair": 5.0, "cs": 9.0}, ".ends")
    assert "TN_pair" in wired
    assert inline.pair_gm(inline.body(wired)) == " + ".join(f"@n.x{index}.nsg13_lv_nmos[gm]" for index in (4, 5, 7, 10))


def test_pair_gm_of_merged_fingers():
    """The kit's model gives the gm of all m fingers, so X10 of m=2 appears once."""
    lines = inline.body(merged_pair(whole()))
    assert inline.pair_gm(lines) == " + ".join(f"@n.x{index}.nsg13_lv_nmos[gm]" for index in (5, 7, 10))


@pytest.mark.parametrize("count, message", [
    ("m=1", "3 extracted fingers with their gate on TN"),
    ("m=3", "5 extracted fingers with their gate on TN"),
    ("m=0", "m=0 is not one whole count"),
])
def test_pair_gm_of_fingers_that_fail(count, message):
    lines = inline.body(merged_pair(whole(), count))
    with pytest.raises(SystemExit, match=message):
        inline.pair_gm(lines)


@pytest.mark.parametrize("lines, message", [
    (["XM1 outp G 0 0 sg13_lv_nmos w=6u l=0.13u"], "0 xpair instances and 0"),
    (["xpair TP TN CS 0 xcp_pair", "X4 TP TN CS 0 sg13_lv_nmos w=3.5e-06"], "1 xpair instances and 1"),
    (["xpair TN TP CS 0 xcp_pair"], "one xpair on TP TN CS VSS"),
])
def test_pair_gm_that_fails(lines, message):
    with pytest.raises(SystemExit, match=message):
        inline.pair_gm(lines)


# THE CHECK OF THE xcp_half_width FAULT

CHECK_LABELS = ("vt0", "vt25", "vt120")
CHECK_FREQUENCIES = {"vt0": 19.0e9, "vt25": 19.6e9, "vt120": 21.0e9}  # a range of 10 %


def check_point(label, settled=True, startup_ns=8.0, swing=0.8, stress=1.5, core_ma=2.5, frequency=None):
    point = point_at(settled, startup_ns, CHECK_FREQUENCIES[label] if frequency is None else frequency, swing)
    point["stress_v"] = stress
    point["core_a"] = core_ma * 1e-3
    return point


def check_run(changes):
    """A check run at ss_hot whose three points hold every row, but for the changes {label: point keywords}."""
    return [("check ss_hot", {}, {label: check_point(label, **changes.get(label, {})) for label in CHECK_LABELS})]


def spread(frequencies, order):
    """Changes that give the points these frequencies in GHz, from vt0 up (order 1) or from vt120 down (-1)."""
    return {label: {"frequency": frequency * 1e9} for label, frequency in zip(CHECK_LABELS[::order], frequencies)}


def test_check_passes_when_every_point_holds(capsys):
    changes = {"vt25": {"startup_ns": 20.0, "swing": 0.6, "stress": 1.65, "core_ma": 6.0}}
    assert study.check_verdict(check_run(changes)) == 0
    assert capsys.readouterr().out == (
        "check ss_hot: band_low, band_high, tuning_range, core_current, swing, startup and device_stress hold: "
        "f_min 19 GHz at vt0 (at most 20), f_max 21 GHz at vt120 (at least 20), range 10 % (at least 8), and every "
        "point draws at most 6 mA in the core, starts within 20 ns, swings at least 0.6 V and stresses a device "
        "by at most 1.65 V\n")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("frequencies, held", [
    ((20.0, 21.0, 22.0), "f_min 20 GHz"),  # band_low at its limit
    ((19.99, 21.0, 22.0), "f_min 19.99 GHz"),
    ((18.0, 19.0, 20.0), "f_max 20 GHz"),  # band_high at its limit
    ((18.0, 19.0, 20.01), "f_max 20.01 GHz"),
    ((19.2, 20.0, 20.8), "range 8 %"),  # tuning_range at its limit
    ((19.2, 20.0, 20.81), "range 8.048 %"),
])
def test_check_band_at_and_inside_its_limits(capsys, frequencies, held, order):
    assert study.check_verdict(check_run(spread(frequencies, order))) == 0
    assert held in capsys.readouterr().out


@pytest.mark.parametrize("order", [1, -1])
def test_check_names_the_points_of_f_min_and_f_max(capsys, order):
    assert study.check_verdict(check_run(spread((19.5, 20.5, 21.5), order))) == 0
    low, high = CHECK_LABELS[::order][0], CHECK_LABELS[::order][2]
    said = capsys.readouterr().out
    assert f"f_min 19.5 GHz at {low} (" in said and f"f_max 21.5 GHz at {high} (" in said


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("frequencies, said", [
    ((20.01, 21.0, 22.0), "band_low (f_min 20.01 GHz at {0}, over 20)"),
    ((18.0, 19.0, 19.99), "band_high (f_max 19.99 GHz at {2}, under 20)"),
    ((19.2, 20.0, 20.79), "tuning_range (7.952 % from f_min at {0} to f_max at {2}, under 8)"),
    ((21.0, 22.0, 23.0), "band_low (f_min 21 GHz at {0}, over 20)"),
    ((17.0, 18.0, 19.0), "band_high (f_max 19 GHz at {2}, under 20)"),
    ((20.5, 20.5, 20.5), "band_low (f_min 20.5 GHz at vt0, vt25 and vt120, over 20), "
                         "tuning_range (0 % from f_min at vt0, vt25 and vt120 to f_max at vt0, vt25 and vt120, under 8)"),
])
def test_check_fails_a_run_outside_the_band(capsys, frequencies, said, order):
    assert study.check_verdict(check_run(spread(frequencies, order))) == 1
    labels = CHECK_LABELS[::order]
    assert capsys.readouterr().out == f"check ss_hot: outside the specification in {said.format(*labels)}\n"


@pytest.mark.parametrize("order", [1, -1])
def test_check_names_every_point_at_the_least_frequency(capsys, order):
    assert study.check_verdict(check_run(spread((20.2, 20.2, 21.0), order))) == 1
    tied = "vt0 and vt25" if order == 1 else "vt25 and vt120"
    assert f"band_low (f_min 20.2 GHz at {tied}, over 20)" in capsys.readouterr().out


@pytest.mark.parametrize("changes, said", [
    # measure writes 0 for a point that does not oscillate, which as f_min would hold band_low
    ({"vt25": {"frequency": 0.0}}, "in band_low, band_high and tuning_range (no frequency at vt25, so undecided)"),
    ({"vt120": {"frequency": 0.0}, "vt0": {"frequency": 0.0}},
     "in band_low, band_high and tuning_range (no frequency at vt0 and vt120, so undecided)"),
    ({label: {"frequency": 0.0} for label in CHECK_LABELS},
     "in band_low, band_high and tuning_range (no frequency at vt0, vt25 and vt120, so undecided)"),
    ({"vt0": {"settled": False, "startup_ns": 29.99, "swing": 9.4e-14, "frequency": 0.0}},
     "at vt0 (not settled, start-up 29.99 ns, over 20, swing 9.4e-14 V, under 0.6); "
     "in band_low, band_high and tuning_range (no frequency at vt0, so undecided)"),
])
def test_check_fails_a_run_with_a_point_that_does_not_oscillate(capsys, changes, said):
    assert study.check_verdict(check_run(changes)) == 1
    assert capsys.readouterr().out == f"check ss_hot: outside the specification {said}\n"


def test_check_fails_a_point_and_the_band_together(capsys):
    changes = {"vt0": {"frequency": 20.01e9}, "vt25": {"frequency": 21e9, "core_ma": 6.2}, "vt120": {"frequency": 22e9}}
    assert study.check_verdict(check_run(changes)) == 1
    assert capsys.readouterr().out == ("check ss_hot: outside the specification at vt25 (core current 6.2 mA, over 6); "
                                       "in band_low (f_min 20.01 GHz at vt0, over 20)\n")


@pytest.mark.parametrize("core_ma", [5.99, 6.0])
def test_check_core_current_at_and_inside_its_limit(core_ma):
    assert study.check_verdict(check_run({"vt120": {"core_ma": core_ma}})) == 0


@pytest.mark.parametrize("changes, said", [
    ({"vt25": {"startup_ns": 20.1}}, "vt25 (start-up 20.1 ns, over 20)"),
    ({"vt0": {"settled": False, "startup_ns": 30.0}}, "vt0 (not settled, start-up 30 ns, over 20)"),
    ({"vt0": {"settled": False, "startup_ns": 12.0}}, "vt0 (not settled)"),
    ({"vt120": {"stress": 1.66}}, "vt120 (stress 1.66 V, over 1.65)"),
    ({"vt25": {"swing": 0.59}}, "vt25 (swing 0.59 V, under 0.6)"),
    ({"vt0": {"stress": 1.7}, "vt120": {"swing": 0.5}}, "vt0 (stress 1.7 V, over 1.65), vt120 (swing 0.5 V, under 0.6)"),
    ({"vt120": {"core_ma": 6.01}}, "vt120 (core current 6.01 mA, over 6)"),
    ({"vt0": {"core_ma": 6.5, "swing": 0.55}}, "vt0 (swing 0.55 V, under 0.6, core current 6.5 mA, over 6)"),
])
def test_check_fails_when_a_point_misses_a_row(capsys, changes, said):
    assert study.check_verdict(check_run(changes)) == 1
    assert capsys.readouterr().out == f"check ss_hot: outside the specification at {said}\n"


def spec_rows():
    return {row["name"]: row for row in tomllib.loads((ROOT / "signoff/vco.limits.toml").read_text())["spec"]}


def test_check_limits_are_the_specification_s():
    rows = spec_rows()
    assert (rows["startup"]["max"], rows["swing"]["min"], rows["device_stress"]["max"]) == (
        study.STARTUP_LIMIT_NS, study.SWING_MIN_V, study.STRESS_MAX_V)
    assert (rows["band_low"]["max"], rows["band_high"]["min"], rows["tuning_range"]["min"], rows["core_current"]["max"]) == (
        study.BAND_GHZ, study.BAND_GHZ, study.RANGE_MIN_PCT, study.CORE_MAX_MA)


def test_check_judges_every_tran_row():
    rows = spec_rows()
    assert sorted(name for name, row in rows.items() if row["figure"].startswith("tran.")) == sorted(study.CHECKED_ROWS)
    assert {name: rows[name]["figure"] for name in study.CHECKED_ROWS} == {
        "band_low": "tran.f_min_ghz", "band_high": "tran.f_max_ghz", "tuning_range": "tran.range_pct",
        "core_current": "tran.core_ma", "swing": "tran.swing_vpk", "startup": "tran.startup_ns",
        "device_stress": "tran.stress_v"}
    assert rows["tuning_range"]["about"] == "200 (f_max - f_min) / (f_max + f_min)"


def test_check_with_a_point_missing():
    run = check_run({})
    del run[0][2]["vt25"]
    with pytest.raises(study.StudyError, match="one run of 3 points"):
        study.check_verdict(run)


def test_check_with_a_point_that_is_not_the_study_s():
    run = check_run({})
    run[0][2]["vt30"] = run[0][2].pop("vt25")
    with pytest.raises(study.StudyError, match="tuning points vt0, vt30, vt120, where vt0, vt25, vt120 were expected"):
        study.check_verdict(run)


@pytest.mark.parametrize("key", ["frequency_hz", "core_a", "swing_v", "startup_s", "stress_v", "settled"])
def test_check_with_a_figure_missing(key):
    run = check_run({})
    del run[0][2]["vt120"][key]
    with pytest.raises(study.StudyError, match=f"check ss_hot vt120: no {key},"):
        study.check_verdict(run)


@pytest.mark.parametrize("key, value", [
    ("frequency_hz", float("nan")), ("frequency_hz", "20e9"), ("frequency_hz", None), ("frequency_hz", -20e9),
    ("core_a", float("inf")), ("swing_v", True), ("startup_s", "8n"), ("stress_v", float("nan")), ("settled", "yes"),
    ("settled", 1),
])
def test_check_with_a_garbled_figure(key, value):
    run = check_run({})
    run[0][2]["vt0"][key] = value
    with pytest.raises(study.StudyError, match=f"check ss_hot vt0: {key} is"):
        study.check_verdict(run)


def fault_tran(name, corner, whole=False, tunes=None):
    """A run of the half-width pair at ss_hot, as the VCO note gives it: no oscillation at VTUNE 0 and 0.25 V."""
    label = f"vt{round(tunes[0] * 100)}"
    live = label == "vt120"
    point = {"frequency_hz": 21.4e9 if live else 0.0, "swing_v": 0.71 if live else 9.4e-14, "settled": live,
             "startup_s": 15.05e-9 if live else 29.99e-9, "core_a": 2.4e-3, "stress_v": 1.5 if live else 0.9}
    return {}, {label: point}


def test_main_check_fails_the_half_width_pair(monkeypatch, capsys):
    monkeypatch.setattr(study, "tran", fault_tran)
    monkeypatch.setenv("MOORLC_WORKERS", "1")
    assert study.main(["vco_study.py", "check", "ss_hot"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == (
        "check ss_hot: outside the specification at vt0 (not settled, start-up 29.99 ns, over 20, swing 9.4e-14 V, "
        "under 0.6), vt25 (not settled, start-up 29.99 ns, over 20, swing 9.4e-14 V, under 0.6); "
        "in band_low, band_high and tuning_range (no frequency at vt0 and vt25, so undecided)")


def test_check_needs_a_corner(capsys):
    assert study.main(["vco_study.py", "check", "nokit"]) == 2
    assert "usage" in capsys.readouterr().err


# ENVELOPE GROWTH, A SECOND LOOK AT THE LOOP GAIN

def growing(rate, frequency=20e9, start=1e-4):
    time = np.arange(0, 4e-9, 0.5e-12)
    return time, start * np.exp(rate * time) * np.sin(2 * np.pi * frequency * time)


@pytest.mark.parametrize("rate", [5e9, -2e9])
def test_envelope_growth_of_a_known_rate(rate):
    time, difference = growing(rate)
    assert study.envelope_growth(time, difference, 1e-9, 3e-9) == pytest.approx(rate, rel=0.03)


@pytest.mark.parametrize("start, stop, message", [(1e-9, 1.5e-9, "fewer than three windows"), (3e-9, 1e-9, "fewer than three"),
                                                  (3e-9, 5e-9, "no tank voltage")])
def test_envelope_growth_that_fails(start, stop, message):
    time, difference = growing(5e9)
    with pytest.raises(study.StudyError, match=message):
        study.envelope_growth(time, difference, start, stop)


def test_predicted_growth_by_hand():
    # gm 5.516 mS a side and Rp 684.5 ohm leave 1.297 mS; 593 pH resonates at 18.95 GHz with 118.9 fF,
    # so the envelope grows at 1.297e-3 / (2 x 118.9e-15) = 5.45e9 per second
    assert study.predicted_growth(5.516e-3, 684.5, 18.95e9, 593e-12) == pytest.approx(5.45e9, rel=0.005)


# FINGER DESCRIPTIONS OF THE WHOLE EXTRACTED VCO

def described():
    return study.subcircuits((CASES / "study_vco_describe.spice").read_text())["vco"]


def new_lines(text):
    return [line for line in text.splitlines() if line.startswith("Xdescribe_")]


def test_describe_pair_and_buffers_as_one_device():
    before = described()
    after = study.describe_fingers(before, study.DESCRIBE_ALTERNATIVES["device"])
    # The pair's TP side: X77 and X83 drain first, X78 and X80 source first; the buffer's OUTP side likewise
    assert sorted(new_lines(after)) == [
        "Xdescribe_buffer1_1 OUTP GBP VSS VSS sg13_lv_nmos w=6e-06 ng=4 m=1 ad=1.14e-12 as=1.59e-12 pd=7.52e-06 ps=1.112e-05 "
        "l=1.3e-07 pre_layout=0 rfmode=1",
        "Xdescribe_buffer2_1 OUTN GBN VSS VSS sg13_lv_nmos w=6e-06 ng=4 m=1 ad=1.14e-12 as=1.59e-12 pd=7.52e-06 ps=1.112e-05 "
        "l=1.3e-07 pre_layout=0 rfmode=1",
        "Xdescribe_pair1_1 TP TN CS VSS sg13_lv_nmos w=1.4e-05 ng=4 m=1 ad=3.71e-12 as=2.66e-12 pd=2.312e-05 ps=1.552e-05 "
        "l=1.3e-07 pre_layout=0 rfmode=1",
        "Xdescribe_pair2_1 TN TP CS VSS sg13_lv_nmos w=1.4e-05 ng=4 m=1 ad=3.71e-12 as=2.66e-12 pd=2.312e-05 ps=1.552e-05 "
        "l=1.3e-07 pre_layout=0 rfmode=1",
    ]
    gone = {f"X{number}" for number in [*range(76, 84), *range(107, 111), *range(153, 157)]}
    assert {name for name in lines_of(after) if not name.startswith("Xdescribe_")} == lines_of(before).keys() - gone
    assert all(lines_of(after)[name] == line for name, line in lines_of(before).items() if name not in gone)


def test_describe_varactors_as_groups_and_as_one_device():
    groups = new_lines(study.describe_fingers(described(), study.DESCRIBE_ALTERNATIVES["groups"]))
    assert [line for line in groups if "xvar_GN" in line] == [
        "Xdescribe_varactor2_1 VTUNE xvar_GN VTUNE VSS sg13_lv_nmos w=8e-06 ng=4 m=8 ad=1.52e-12 as=1.52e-12 pd=9.52e-06 "
        "ps=9.52e-06 l=1.3e-07 pre_layout=0 rfmode=1",
        "Xdescribe_varactor2_2 VTUNE xvar_GN VTUNE VSS sg13_lv_nmos w=6e-06 ng=3 m=2 ad=1.14e-12 as=1.14e-12 pd=7.14e-06 "
        "ps=7.14e-06 l=1.3e-07 pre_layout=0 rfmode=1",
    ]
    assert sum(" ng=4 m=1 " in line for line in groups) == 4  # the pair and the buffers, whose group is the device
    whole = new_lines(study.describe_fingers(described(), study.DESCRIBE_ALTERNATIVES["all_device"]))
    assert [line for line in whole if "xvar_GP" in line] == [
        "Xdescribe_varactor1_1 VTUNE xvar_GP VTUNE VSS sg13_lv_nmos w=7.6e-05 ng=38 m=1 ad=1.444e-11 as=1.444e-11 "
        "pd=9.044e-05 ps=9.044e-05 l=1.3e-07 pre_layout=0 rfmode=1"]


def test_describe_keeps_the_wired_nets_of_the_extraction():
    wired = wiring.insert_wiring(described(), {"pair": 5.0, "cs": 9.0}, ".ends")
    pair = [line.split()[:4] for line in new_lines(study.describe_fingers(wired, study.DESCRIBE_ALTERNATIVES["device"]))
            if line.startswith("Xdescribe_pair")]
    assert sorted(pair) == [["Xdescribe_pair1_1", "TP_pair", "TN_pair", "CS_pair"],
                            ["Xdescribe_pair2_1", "TN_pair", "TP_pair", "CS_pair"]]


@pytest.mark.parametrize("edit, parts, message", [
    (lambda text: text.replace("X77 TP TN CS", "X77 TP TN TAIL"), "device", "3 fingers with the gate on TN"),
    (lambda text: text.replace("C78 TP TN", "X90 OUTP GBP VSS VSS sg13_lv_nmos w=1.5e-06 l=1.3e-07 as=2.85e-13 ad=2.85e-13 "
                                            "ps=1.88e-06 pd=1.88e-06 pre_layout=0 rfmode=1\nC78 TP TN"), "device", "5 fingers"),
    (lambda text: text.replace("ps=3.88e-06 pd=3.88e-06 pre_layout=0 rfmode=1\nX78", "ps=3.88e-06 pd=3.88e-06 pre_layout=0\nX78"),
     "device", "differ in bulk or parameters"),
    (lambda text: text.replace("X83 TP TN CS VSS", "X83 TP TN CS TAIL"), "device", "differ in bulk or parameters"),
    (lambda text: text.replace("w=2e-06 l=1.3e-07 as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06 pre_layout=0 rfmode=1 m=38",
                               "w=7.6e-05 l=1.3e-07 ng=38 as=1.444e-11 ad=1.444e-11 ps=9.044e-05 pd=9.044e-05 pre_layout=0 rfmode=1"),
     "groups", "ng=38, where our extraction writes single fingers"),
    (lambda text: text, {"spiral": "device"}, "no part 'spiral'"),
])
def test_describe_that_fails(edit, parts, message):
    parts = study.DESCRIBE_ALTERNATIVES[parts] if isinstance(parts, str) else parts
    with pytest.raises(study.StudyError, match=message):
        study.describe_fingers(edit(described()), parts)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X74 VSS VSS VSS VSS sg13_lv_nmos w=3.5e-06", "X74 VSS VSS VSS VSS sg13_lv_nmos w=3e-06"),
     "changed lines other than"),
    (lambda text: text.replace("C78 TP TN 4.26309e-15\n", ""), "changed lines other than"),
    (lambda text: text.replace("ad=3.71e-12 as=2.66e-12", "ad=2.66e-12 as=3.71e-12", 1), "sums to"),
    (lambda text: text.replace("Xdescribe_pair1_1 TP TN CS VSS sg13_lv_nmos w=1.4e-05 ng=4 m=1 ad=3.71e-12 as=2.66e-12 pd=2.312e-05 ps=1.552e-05",
                               "Xdescribe_pair1_1 TP TN CS VSS sg13_lv_nmos w=3.5e-06 ng=1 m=4 ad=9.275e-13 as=6.65e-13 pd=5.78e-06 ps=3.88e-06"),
     "written as"),
])
def test_describe_check_finds_a_wrong_edit(change, message):
    before = described()
    parts = study.DESCRIBE_ALTERNATIVES["device"]
    after = study.describe_fingers(before, parts)
    with pytest.raises(study.StudyError, match=message):
        study.check_described(before, change(after), parts)


def describe_run(low, high, points=3):
    labels = ["vt0", "vt25", "vt120"][:points]
    return {"f_min_ghz": low, "f_max_ghz": high, "swing_vpk": 0.71, "stress_v": 1.43, "startup_ns": 7.2}, {label: {} for label in labels}


def test_band_spread_by_hand():
    # band_low at 19.468 GHz: (20 - 19.468) / 20 = 2.66 %; band_high at 19.9 GHz: -0.5 %
    lines = study.band_spread([("describe device ss_cold", *describe_run(19.468, 21.567)),
                               ("describe groups ff_hot", *describe_run(20.4, 19.9))])
    assert lines[1].split() == ["device", "ss_cold", "19.4680", "2.66", "21.5670", "7.84", "0.7100", "1.4300", "7.200"]
    assert lines[2].split() == ["groups", "ff_hot", "20.4000", "-2.00", "19.9000", "-0.50", "0.7100", "1.4300", "7.200"]


def test_band_spread_with_a_dead_point():
    figures, points = describe_run(19.5, 21.5)
    del figures["f_min_ghz"], figures["f_max_ghz"]
    line = study.band_spread([("describe all_device ss_hot", figures, points)])[1]
    assert line.split() == ["all_device", "ss_hot", "none", "0.7100", "1.4300", "7.200"]


@pytest.mark.parametrize("name, points, message", [
    ("describe rows ss_cold", 3, "not a describe study's run name"), ("startup ss_cold 14 um", 3, "not a describe"),
    ("describe device ss_cold", 2, "2 tuning points, where 3"),
])
def test_band_spread_that_fails(name, points, message):
    with pytest.raises(study.StudyError, match=message):
        study.band_spread([(name, *describe_run(19.5, 21.5, points))])


def test_band_limit_is_the_specification_s():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/vco.limits.toml").read_text())["spec"]}
    assert rows["band_low"]["max"] == rows["band_high"]["min"] == study.BAND_GHZ
    assert (rows["band_low"]["figure"], rows["band_high"]["figure"]) == ("tran.f_min_ghz", "tran.f_max_ghz")


def test_main_describe_runs_every_alternative(monkeypatch, capsys):
    calls = []

    def fake(name, corner, whole=False, tunes=None, edit=None):
        if edit is not None:
            assert new_lines(edit(described()))
        calls.append((name, corner, whole, tunes, edit is not None))
        label = f"vt{round(tunes[0] * 100)}"
        return {}, {label: {"frequency_hz": (19.5 + tunes[0]) * 1e9, "swing_v": 0.8, "settled": True, "startup_s": 5e-9,
                            "stress_v": 1.3, "core_a": 4e-3}}

    monkeypatch.setattr(study, "tran", fake)
    monkeypatch.setenv("MOORLC_WORKERS", "2")
    assert study.main(["vco_study.py", "describe"]) == 0
    assert len(calls) == 4 * 4 * 3 and all(whole for _, _, whole, _, _ in calls)
    assert sum(edited for *_, edited in calls) == 3 * 4 * 3
    lines = capsys.readouterr().out.splitlines()
    assert lines[-17].split()[:3] == ["alternative", "corner", "f_min_ghz"]
    assert lines[-16].split() == ["extracted", "ss_cold", "19.5000", "2.50", "20.7000", "3.50", "0.8000", "1.3000", "5.000"]
