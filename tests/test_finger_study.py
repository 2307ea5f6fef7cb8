import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from moorlc import finger_study as study
from moorlc.varactor import DataError, run_ngspice

CASES = Path(__file__).parent / "cases"
EXTRACTED = (CASES / "finger_extracted.spice").read_text()
PAIR = ("TP", "TN", "CS")
VARACTOR = ("VTUNE", "xvar_GP", "VTUNE")
OMEGA = 2 * math.pi * 20e9


def close(found, expected, tolerance=1e-9):
    return abs(found - expected) <= tolerance * abs(expected)


# JUNCTIONS

def test_junctions_of_fingers_both_ways_round():
    # X1 drain first; X2 and X4 (two fingers) source first, so their as, ps lie on the side's drain
    totals = study.junctions(EXTRACTED, PAIR, 3.5, 0.13, 4)
    expected = dict(ad=1.19e-12 + 6.65e-13 + 2 * 7e-13, as_=6.65e-13 + 1.33e-12 + 2 * 6e-13,
                    pd=7.68e-6 + 3.88e-6 + 2 * 4e-6, ps=3.88e-6 + 7.76e-6 + 2 * 3.5e-6)
    assert all(close(totals[key], value) for key, value in expected.items())


def test_junctions_of_a_varactor_side():
    totals = study.junctions(EXTRACTED, VARACTOR, 2.0, 0.13, 38)
    assert close(totals["ad"], 38 * 3.9e-13) and close(totals["as_"], 38 * 3.8e-13)
    assert close(totals["pd"], 38 * 2.4e-6) and close(totals["ps"], 38 * 2.38e-6)


def test_junctions_of_wired_nets():
    """The extraction writes the pair on TP_pair, TN_pair and CS_pair and a varactor on xvar_GP_gate and VTUNE_P."""
    wired = (EXTRACTED.replace(" TP ", " TP_pair ").replace(" TN ", " TN_pair ").replace(" CS ", " CS_pair ")
             .replace("X7 VTUNE xvar_GP VTUNE", "X7 VTUNE_P xvar_GP_gate VTUNE_P"))
    assert wired != EXTRACTED and "TP_pair TN_pair CS_pair" in wired
    assert study.junctions(wired, PAIR, 3.5, 0.13, 4) == study.junctions(EXTRACTED, PAIR, 3.5, 0.13, 4)
    assert study.junctions(wired, VARACTOR, 2.0, 0.13, 38) == study.junctions(EXTRACTED, VARACTOR, 2.0, 0.13, 38)


def test_junctions_of_described_devices():
    text = "X1 TP TN CS VSS sg13_lv_nmos w=1.4e-05 l=1.3e-07 ng=4 ad=3e-12 as=2e-12 pd=2e-05 ps=1e-05\n"
    assert study.junctions(text, PAIR, 3.5, 0.13, 4, single=False)["ad"] == 3e-12
    with pytest.raises(DataError, match="ng=4, where our extraction writes single fingers"):
        study.junctions(text, PAIR, 3.5, 0.13, 4)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("X1 TP TN CS", "X1 TP TN TAIL"), "3 fingers with the gate on TN"),
    (lambda text: text.replace("rfmode=1 m=2", "rfmode=1 m=3"), "5 fingers"),
    (lambda text: text.replace("X1 TP TN CS VSS sg13_lv_nmos w=3.5e-06", "X1 TP TN CS VSS sg13_lv_nmos w=3e-06"), "w 3 um"),
    (lambda text: text.replace("X1 TP TN CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13 ad=1.19e-12",
                               "X1 TP TN CS VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as=6.65e-13"), "has no ad"),
    (lambda text: text.replace("ad=1.33e-12", "ad=1.33x"), "not a SPICE number"),
    (lambda text: text.replace("rfmode=1 m=2", "rfmode=1 m=2.5"), "not one whole count"),
    (lambda text: "+ w=1\n" + text, "continuation line"),
])
def test_junctions_that_fail(edit, message):
    with pytest.raises(DataError, match=message):
        study.junctions(edit(EXTRACTED), PAIR, 3.5, 0.13, 4)


# DESCRIPTIONS

@pytest.mark.parametrize("fingers, rows, expected", [
    (4, 1, {4: 1}), (19, 1, {4: 4, 3: 1}), (38, 2, {4: 8, 3: 2}), (6, 1, {3: 2}), (7, 1, {4: 1, 3: 1}),
    (9, 1, {3: 3}), (10, 1, {4: 1, 3: 2}), (11, 1, {4: 2, 3: 1}), (3, 1, {3: 1}),
])
def test_groups(fingers, rows, expected):
    assert study.groups(fingers, rows) == expected
    assert sum(size * count for size, count in expected.items()) == fingers


@pytest.mark.parametrize("fingers, rows, message", [
    (5, 1, "row of 5 fingers can't be split"), (2, 1, "row of 2"), (10, 2, "row of 5"),
    (38, 3, "can't sit in 3 equal rows"), (8, 0, "0 equal rows"),
])
def test_groups_that_cannot_split(fingers, rows, message):
    with pytest.raises(ValueError, match=message):
        study.groups(fingers, rows)


TOTALS = dict(ad=1.9e-11, as_=1.5e-11, pd=9.5e-5, ps=7.6e-5)


@pytest.mark.parametrize("description, shape", [("fingers", {1: 38}), ("device", {38: 1}), ("groups", {4: 8, 3: 2})])
def test_describe_shares_the_totals(description, shape):
    instances = study.describe(description, 2.0, 38, 2, TOTALS)
    assert {item["ng"]: item["m"] for item in instances} == shape
    for item in instances:
        assert close(item["w"], 2.0 * item["ng"]) and close(item["ad"], TOTALS["ad"] * item["ng"] / 38)
    for key, value in TOTALS.items():
        assert close(sum(item["m"] * item[key] for item in instances), value)


def test_describe_unknown():
    with pytest.raises(ValueError, match="no description 'rows'"):
        study.describe("rows", 2.0, 38, 2, TOTALS)


def test_descriptions_leave_out_groups_that_are_the_device():
    assert list(study.descriptions("pair", 3.5, 4, 1, TOTALS)) == ["fingers", "device"]
    assert list(study.descriptions("varactor", 2.0, 38, 2, TOTALS)) == ["fingers", "device", "groups"]


# ADMITTANCE

def test_admittance_by_hand():
    # 100 fF with Q 20: G = wC / 20; series form Cs = C (1 + 1/Q^2), Rs = 1 / (Q w Cs)
    susceptance = OMEGA * 100e-15
    found = study.admittance(susceptance / 20, susceptance)
    assert close(found["c"], 100.0) and close(found["q"], 20.0)
    assert close(found["cs"], 100.25) and close(found["rs"], 1 / (20 * OMEGA * 100.25e-15))


@pytest.mark.parametrize("real, imaginary, message", [
    (-1e-4, 1e-2, "not a lossy capacitance"), (0.0, 1e-2, "not a lossy"), (1e-4, -1e-2, "not a lossy"),
    (math.nan, 1e-2, "finite"), (1e-4, math.inf, "finite"), ("1e-4", 1e-2, "finite"), (None, 1e-2, "finite"),
])
def test_admittance_refused(real, imaginary, message):
    with pytest.raises(DataError, match=message):
        study.admittance(real, imaginary)


# PARSING

KEYS = [("varactor", "fingers", 0, 0.0), ("varactor", "fingers", 1, 0.0), ("varactor", "fingers", 1, 1.2)]
OUTPUT = """Circuit: finger descriptions
finger varactor fingers 0 0 1.0e-03 1.5e-02
finger varactor fingers 1 0 2.0e-03 1.4e-02
finger varactor fingers 1 1.2 1.0e-03 7.0e-03
"""


def test_parse():
    found = study.parse(OUTPUT, KEYS)
    assert close(found[KEYS[0]]["q"], 15.0) and close(found[KEYS[1]]["q"], 7.0)
    assert close(found[KEYS[2]]["c"], 7.0e-3 / OMEGA * 1e15)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("finger varactor fingers 1 1.2 1.0e-03 7.0e-03\n", ""), "has no varactor fingers 1 1.2"),
    (lambda text: text + "finger varactor fingers 1 1.2 1.0e-03 7.0e-03\n", "printed twice"),
    (lambda text: text + "finger varactor device 0 0 1.0e-03 7.0e-03\n", "no point that the deck asked for"),
    (lambda text: text + "finger varactor fingers 0 0.5 1.0e-03 7.0e-03\n", "no point that the deck asked for"),
    (lambda text: text.replace("2.0e-03 1.4e-02", "2.0e-03 nonsense"), "not a number"),
    (lambda text: text.replace("2.0e-03 1.4e-02", "2.0e-03"), "5 fields, where 6"),
    (lambda text: text.replace("2.0e-03 1.4e-02", "-2.0e-03 1.4e-02"), "not a lossy capacitance"),
])
def test_parse_refused(edit, message):
    with pytest.raises(DataError, match=message):
        study.parse(edit(OUTPUT), KEYS)


GATE_KEYS = [("varactor", "groups", 1, 4), ("varactor", "groups", 1, 3)]
GATES = "rg varactor groups 1 4 8 6.721875e+00\nrg varactor groups 1 3 2 2.918333e+01\n"


def test_parse_gates_gives_a_finger():
    found = study.parse_gates(GATES, GATE_KEYS)
    assert close(found[GATE_KEYS[0]], 6.721875 * 32) and close(found[GATE_KEYS[1]], 29.18333 * 6)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.splitlines()[0], "no gate resistance of varactor groups 1 3"),
    (lambda text: text + text.splitlines()[0], "printed twice"),
    (lambda text: text + "rg varactor device 1 38 1 41.4\n", "no instance that the deck asked for"),
    (lambda text: text.replace("6.721875e+00", "ohm"), "can't read"),
    (lambda text: text.replace(" 8 6.721875e+00", " 6.721875e+00"), "can't read"),
    (lambda text: text.replace("6.721875e+00", "0"), "gate resistance of 0.0 ohm"),
])
def test_parse_gates_refused(edit, message):
    with pytest.raises(DataError, match=message):
        study.parse_gates(edit(GATES), GATE_KEYS)


OP = "Circuit: op\nop 1.1995 1.1995 4.1e-01 0.4813 0.7985\n"


def test_read_op():
    assert study.read_op(OP) == dict(tp=1.1995, tn=1.1995, cs=0.41, gbp=0.4813, xvar_gp=0.7985)


@pytest.mark.parametrize("text, message", [
    ("Circuit: op\n", "0 'op' lines"),
    (OP + "op 1.1995 1.1995 4.1e-01 0.4813 0.7985\n", "2 'op' lines"),
    (OP.replace("0.7985", "1.31"), "not within the supply"),
    (OP.replace("0.4813", "-0.01"), "not within the supply"),
    (OP.replace("0.4813", "nan"), "not within the supply"),
    (OP.replace("0.4813", "v(gbp)"), "not a number"),
    (OP.replace(" 0.7985", ""), "4 values, where 5"),
])
def test_read_op_refused(text, message):
    with pytest.raises(DataError, match=message):
        study.read_op(text)


# GATE NETWORK

def test_model_gate_by_hand():
    # 3 (3.5/6 + 0.1) / (2 0.13) = 7.885 ohm lateral, 1.3025e-11 / (3.5 um 0.13 um) = 28.626 ohm interface, 40 ohm an instance
    assert close(study.model_gate(3.5, 0.13, 1, 0), 28.626, 1e-4)
    assert close(study.model_gate(3.5, 0.13, 1, 1), 76.511, 1e-4)
    assert close(study.model_gate(3.5, 0.13, 4, 1), 196.511, 1e-4)
    # Over its fingers in parallel a device of 4 holds its 40 ohm once: 196.511 / 4
    assert close(study.side_gate([dict(ng=4, m=1)], {4: 196.511}), 49.128, 1e-4)
    assert close(study.side_gate([dict(ng=1, m=4)], {1: 76.511}), 19.128, 1e-4)


def test_side_gate_of_groups_by_hand():
    assert close(study.side_gate([dict(ng=4, m=8), dict(ng=3, m=2)], {4: 215.1, 3: 175.1}), 1 / (32 / 215.1 + 6 / 175.1))


# Activ 2000 nm wide, gates 130 nm long, contacts of 160 nm in 70 nm of poly, 430 nm of neck above and 470 nm below
ROW = SimpleNamespace(rule={"Cnt.a": 160, "Cnt.d": 70}, gate_rows={"above": 2500, "below": -700}, width=2000, length=130)


def test_drawn_gate_by_hand():
    above, below = 7 * 430 / 130 + 24, 7 * 470 / 130 + 24
    one = study.drawn_gate(ROW, "above")
    assert close(one["poly"], 7 * 2000 / 130 / 3) and close(one["ends"], above) and close(one["whole"], one["poly"] + above)
    assert close(study.drawn_gate(ROW, "below")["ends"], below)
    both = study.drawn_gate(ROW, "both")
    assert close(both["poly"], 7 * 2000 / 130 / 12) and close(both["ends"], 1 / (1 / above + 1 / below))


def test_drawn_rows_of_the_generators():
    rows = study.drawn_rows()
    assert [rows[part][1] for part in ("pair", "buffer", "varactor")] == ["above", "above", "both"]
    for part, (row_found, side) in rows.items():
        ends = study.drawn_gate(row_found, side)["ends"]
        # a neck under 1 um a contacted end
        assert study.GATE_CONTACT / (2 if side == "both" else 1) < ends < (study.GATE_CONTACT + 7 * 1000 / row_found.length) / (2 if side == "both" else 1)


# SIMULATION

BIAS = dict(tp=1.2, tn=1.2, cs=0.4, gbp=0.48, xvar_gp=0.8)


def test_gate_resistance_from_ngspice_is_the_model_s(tmp_path):
    buffer = dict(ng=4, m=1, w=6.0, ad=1.14e-12, as_=1.59e-12, pd=7.52e-6, ps=1.112e-5)
    text, keys, gate_keys = study.deck("tt", BIAS, {"buffer_gate": (0.13, {"device": [buffer]})}, tunes=(0.0,))
    output = run_ngspice(tmp_path / "device", text)
    gates = study.parse_gates(output, gate_keys)
    for rfmode in study.FORMS:
        assert close(gates[("buffer_gate", "device", rfmode, 4)], study.model_gate(1.5, 0.13, 4, rfmode), 0.01)
    found = study.parse(output, keys)
    assert found[("buffer_gate", "device", 1, 0.0)]["q"] < found[("buffer_gate", "device", 0, 0.0)]["q"]


def test_capacitance_of_a_kit_mim_by_hand(tmp_path):
    # cap_cmim of 10 um by 10 um: 1.5 fF/um2 and 40 aF/um of edge, 151.6 fF, behind the kit's 55 mohm
    lines = ["* kit mim at 20 GHz", *study.header("tt", wiring=True), "v1 n1 0 dc 0 ac 1", "xc n1 0 cap_cmim w=10u l=10u",
             ".control", "set num_threads=1", "op", "ac lin 1 20e9 20e9", *study.measure_lines("v1", "mim device 0 0"),
             ".endc", ".end", ""]
    found = study.parse(run_ngspice(tmp_path / "mim", "\n".join(lines)), [("mim", "device", 0, 0.0)])[("mim", "device", 0, 0.0)]
    assert close(found["cs"], 151.6, 1e-3) and close(found["rs"], 0.055, 0.01)
    assert close(found["q"], 1 / (OMEGA * 0.055 * 151.6e-15), 0.01)


def test_operating_point_of_a_stand_in_by_hand(tmp_path):
    text = study.op_deck("tt", CASES / "finger_op_vco.spice", CASES / "finger_op_spirals.lib")
    found = study.read_op(run_ngspice(tmp_path / "op", text))
    expected = dict(tp=1.08, tn=0.96, cs=0.4, gbp=0.6, xvar_gp=0.9)
    assert all(close(found[node], value, 1e-3) for node, value in expected.items())


# STUDY

def test_study_without_the_extraction(tmp_path):
    with pytest.raises(DataError, match="missing: run make first"):
        study.study("tt", tmp_path, netlist=tmp_path / "vco.spice")


def test_main_without_the_extraction(tmp_path, capsys):
    assert study.main(["--corner", "tt", "--netlist", str(tmp_path / "vco.spice"), "--out", str(tmp_path)]) == 1
    assert "vco.spice is missing: run make first" in capsys.readouterr().err


def test_study_of_an_unknown_corner(tmp_path):
    with pytest.raises(ValueError, match="no corner 'sf'"):
        study.study("sf", tmp_path)


def test_plan_of_an_extraction_short_of_fingers():
    with pytest.raises(DataError, match="fingers with the gate on GBP"):
        study.plan(EXTRACTED)
