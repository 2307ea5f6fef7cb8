import importlib.util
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


def points(length=30e-9, drop=None):
    return {f"vt{round(tune * 100)}": {"length_s": length} for tune in TUNES if tune != drop}


@pytest.mark.parametrize("length", [30e-9 * (1 - 0.9e-6), 30e-9 * (1 + 0.9e-6)])
def test_run_length_inside_the_tolerance(length):
    assert study.check_points("run", points(length), TUNES) == points(length)


@pytest.mark.parametrize("length", [30e-9 * (1 - 1.1e-6), 30e-9 * (1 + 1.1e-6), 20e-9])
def test_run_length_outside_the_tolerance(length):
    with pytest.raises(study.StudyError, match="where every study runs 30 ns"):
        study.check_points("run", points(length), TUNES)


@pytest.mark.parametrize("found", [points(drop=0.4), points() | {"vt70": {"length_s": 30e-9}}, {}])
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
