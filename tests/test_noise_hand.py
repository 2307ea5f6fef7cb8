import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from moorlc import noise, spiral_model
from moorlc.measure import DataError
from test_noise import CELSIUS, VDD, stand_in_run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import noise_hand as hand  # noqa: E402

RUN = (CASES / "noise_hand_run.sp").read_text()
VCO = (CASES / "noise_hand_vco.spice").read_text()
BENCH_OUTPUT = (CASES / "noise_hand_bench.out").read_text()
GAMMA_OUTPUT = (CASES / "noise_hand_gamma.out").read_text()
KELVIN = 27.0 + noise.KELVIN


def element(line):
    return hand.Element(line.split())


def vco_elements(text=VCO):
    return [element(line) for line in text.splitlines() if line.split() and line[0] not in "*."]


def edited(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


def run_folder(folder, deck=RUN, cells=VCO):
    folder.mkdir(parents=True, exist_ok=True)
    if deck is not None:
        (folder / "run.sp").write_text(deck)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    return folder


# RUN SETTINGS

def test_run_settings_of_a_tt_deck(tmp_path):
    kept, libraries, celsius, vdd = hand.run_settings(run_folder(tmp_path))
    assert libraries == [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ"]
    assert (celsius, vdd) == (27.0, 1.2)
    assert "iac xdut.tn xdut.tp dc 0 ac 1" in kept and ".include cells.spice" in kept
    assert not any(line.startswith((".control", "op", "echo", ".endc", ".end")) for line in kept)


def test_run_settings_without_a_deck(tmp_path):
    with pytest.raises(DataError, match="can't be read"):
        hand.run_settings(tmp_path)


@pytest.mark.parametrize("old, new, message", [
    (".endc\n", "", r"\.control has no \.endc"),
    (".temp 27\n", "", "0 .temp lines"),
    (".temp 27\n", ".temp 27\n.temp 125\n", "2 .temp lines"),
    (".temp 27\n", ".temp hot\n", "not a number"),
    ("vdd=1.2 ", "", "sets vdd 0 ways"),
    ("vdd=1.2 ", "vdd=1.2 vdd=1.08 ", "sets vdd 2 ways"),
    ("vdd=1.2 ", "vdd=high ", "not a number"),
    ("mos_tt", "mos_ss", r"no '\.lib \.\.\. mos_tt' line"),
    (".lib cornerMOSlv.lib mos_tt\n", ".lib cornerMOSlv.lib mos_ss\n* .lib cornerMOSlv.lib mos_tt\n", "not a run at tt"),
    (".include cells.spice\n", ".include cells.spice\n.include cells.spice\n", "include cells.spice once"),
    (".include cells.spice\n", "", "include cells.spice once"),
    ("iac xdut.tn", "* iac xdut.tn", "drive the tank from iac"),
])
def test_run_settings_refuses_a_bad_deck(tmp_path, old, new, message):
    with pytest.raises(DataError, match=message):
        hand.run_settings(run_folder(tmp_path, edited(RUN, old, new)))


def test_run_settings_at_another_corner(tmp_path):
    folder = run_folder(tmp_path, RUN.replace("mos_tt", "mos_ss"))
    assert hand.run_settings(folder, "mos_ss")[1][0] == ".lib cornerMOSlv.lib mos_ss"
    with pytest.raises(DataError, match="not a run at ff"):
        hand.run_settings(folder, "mos_ff")


# BENCH FIGURES

@pytest.fixture(scope="module")
def tank_run(tmp_path_factory):
    return stand_in_run(tmp_path_factory.mktemp("tank"))


def test_bench_figures_are_the_bench_own(tank_run):
    kelvin = CELSIUS + noise.KELVIN
    figures = hand.bench_figures(tank_run, kelvin, VDD)
    point = noise.run_points(tank_run, CELSIUS, VDD)["vt25"]
    gm = dict(noise.GM_LINE.findall((tank_run / "run.log").read_text()))["vt25"]
    assert figures == point | {"gm_s": float(gm)}


@pytest.mark.parametrize("log, message", [
    (None, "can't be read"),
    ("gm_s_vt0 = 5.5e-03\n", "no gm_s_vt25 line"),
    ("gm_s_vt25 = 5.5e-03 S\n", "no gm_s_vt25 line"),
    ("gm_s_vt25 = fast\n", "not a number"),
    ("gm_s_vt25 = 0\n", "gm at vt25 is 0 S"),
    ("gm_s_vt25 = -5.5e-03\n", "gm at vt25 is -0.0055 S"),
])
def test_bench_figures_refuse_a_bad_log(tmp_path, log, message):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    with pytest.raises(DataError, match=message):
        hand.bench_figures(tmp_path, KELVIN, 1.2)


def test_bench_figures_take_any_positive_gm(tmp_path):
    # Just over zero the gm passes, and the next thing missing is the .ac raw file
    (tmp_path / "run.log").write_text("gm_s_vt25 = 1e-12\n")
    with pytest.raises(DataError, match=r"ac_vt25\.raw: can't be read"):
        hand.bench_figures(tmp_path, KELVIN, 1.2)


# NETLIST

def test_read_vco_of_the_case(tmp_path):
    header, body, elements = hand.read_vco(run_folder(tmp_path))
    assert header == ".subckt vco VDD VSS VTUNE IBIAS OUTP OUTN"
    assert len(body) == len(elements) == 20
    assert [item.name for item in elements[:3]] == ["x166", "rwire_feed_tp", "rwire_feed_tn"]
    assert elements[1].value == 0.4 and elements[1].number("tc1") == 0.0038


@pytest.mark.parametrize("cells, message", [
    (None, "can't be read"),
    (VCO.replace(".subckt vco", ".subckt tank").replace(".ends vco", ".ends tank"), "no complete .subckt vco"),
    (VCO.replace(" pre_layout=0 rfmode=1 m=38\nX85", "\n+ pre_layout=0 rfmode=1 m=38\nX85"), "a continuation line"),
    (VCO.replace("R2 x166_sub_b VSS 850", "R2 x166_sub_b VSS"), "garbled"),
    (VCO.replace("R2 x166_sub_b VSS 850", "R2 x166_sub_b VSS large"), "not a number"),
    (VCO.replace("X173 xvar_GN TN_plate cap_cmim", "X173"), "names no subcircuit"),
])
def test_read_vco_refuses_a_bad_netlist(tmp_path, cells, message):
    with pytest.raises(DataError, match=message):
        hand.read_vco(run_folder(tmp_path, cells=cells))


def test_element_without_a_parameter():
    with pytest.raises(DataError, match="X1 has no lfb"):
        element("X1 A VDD B VSS inductor3 w=8u lfa=6p").number("lfb")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_one_picks_the_match_of_two_unequal(order):
    pair = [element("R1 a b 2"), element("R2 a c 3")]
    elements = [pair[index] for index in order]
    assert hand.one(elements, lambda item: item.value > 2.5, "large resistors").name == "r2"
    assert hand.one(elements, lambda item: item.value < 2.5, "small resistors").name == "r1"


@pytest.mark.parametrize("values, count", [((1, 2), 0), ((3, 4), 2)])
def test_one_refuses_none_or_two(values, count):
    elements = [element(f"R{value} a b {value}") for value in values]
    with pytest.raises(DataError, match=f"{count} large resistors, where exactly one"):
        hand.one(elements, lambda item: item.value > 2.5, "large resistors")


def test_tank_spiral_of_the_case():
    shape, spiral, feeds, wires = hand.tank_spiral(vco_elements())
    assert (shape.w, shape.s, shape.d, shape.turns, shape.centre_tap) == (8e-6, 2e-6, 70e-6, 2, True)
    assert spiral.name == "x166"
    assert feeds == pytest.approx(12.86e-12, rel=1e-12)
    assert sorted(wire.name for wire in wires) == ["rwire_feed_tn", "rwire_feed_tp"]


SPIRAL = VCO.splitlines()[3]


@pytest.mark.parametrize("spiral, message", [
    ("* " + SPIRAL, "0 inductor3 instances"),
    (SPIRAL + "\n" + SPIRAL.replace("X166 TP_feed", "X167 LA"), "2 inductor3 instances"),
    (SPIRAL.replace(" lfb=6.43e-12", ""), "X166 has no lfb"),
    (SPIRAL.replace("lfa=6.43e-12", "lfa=6.43x-12"), "not a number"),
    (SPIRAL.replace("w=8e-06", "w=1e-06"), "X166: w 1e-06 m is under"),
])
def test_tank_spiral_refuses_a_bad_spiral(spiral, message):
    with pytest.raises(DataError, match=message):
        hand.tank_spiral(vco_elements(edited(VCO, SPIRAL, spiral)))


FINGER = "X{} TP_pair TN_pair CS_pair VSS sg13_lv_nmos w=3.5e-06 l=1.3e-07 as={} ad=6.65e-13 ps=3.88e-06 pd=3.88e-06 rfmode=1"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pair_finger_is_the_first_of_two(order):
    fingers = [element(FINGER.format(1, "6.65e-13")), element(FINGER.format(2, "1.19e-12"))]
    elements = [element("Rwire_pair_tp TP TP_pair 5.22"), *(fingers[index] for index in order)]
    assert hand.pair_finger(elements) is fingers[order[0]]


@pytest.mark.parametrize("line", [
    FINGER.format(1, "6.65e-13") + " m=2",
    FINGER.format(1, "6.65e-13").replace("rfmode=1", "rfmode=0"),
    FINGER.format(1, "6.65e-13").replace(" rfmode=1", ""),
    FINGER.format(1, "6.65e-13").replace("TP_pair TN_pair CS_pair", "CS_pair TN_pair TP_pair"),
    FINGER.format(1, "6.65e-13").replace("TP_pair TN_pair", "TN_pair TP_pair"),
    FINGER.format(1, "6.65e-13").replace("sg13_lv_nmos", "sg13_hv_nmos"),
])
def test_pair_finger_refuses_any_other_finger(line):
    with pytest.raises(DataError, match="no single pair finger"):
        hand.pair_finger([element(line)])


def test_pair_wire_of_the_case():
    assert hand.pair_wire(vco_elements()) == 5.22


@pytest.mark.parametrize("reader, old, new, message", [
    (hand.tank_spiral, "Rwire_feed_tn TN TN_feed", "Rwire_feed_tn TN TN_far", "1 resistors on the spiral's ends"),
    (hand.tank_spiral, "R2 x166_sub_b VSS", "R2 TN_feed VSS", "3 resistors on the spiral's ends"),
    (hand.pair_wire, "Rwire_pair_tp TP TP_pair", "Rwire_pair_tp TP_far TP_pair", "0 wires from TP to the pair"),
    (hand.pair_wire, "Rwire_cs CS CS_pair 1.1", "Rwire_pair_tp2 TP TP_pair 5.22", "2 wires from TP to the pair"),
])
def test_wires_counted(reader, old, new, message):
    with pytest.raises(DataError, match=message):
        reader(vco_elements(edited(VCO, old, new)))


@pytest.mark.parametrize("line, part", [
    (None, "output loads (bench)"),
    ("X166 TP_feed VDD TN_feed VSS inductor3 w=8e-06", "tank spiral, substrate, feeds"),
    ("R1 x166_sub_a VSS 850", "tank spiral, substrate, feeds"),
    ("Rwire_feed_tp TP TP_feed 0.4", "tank spiral, substrate, feeds"),
    (FINGER.format(77, "6.65e-13"), "pair"),
    ("Rwire_pair_tn TN TN_pair 5.22", "pair wiring"),
    ("Rwire_cs CS CS_pair 1.1", "pair wiring"),
    ("X30 vvar VTUNE VSS rppd w=0.5u l=20u", "varactor bias rppd"),
    ("X31 vbuf GBP VSS rppd w=0.5u l=20u", "buffer bias rppd"),
    ("X54 VTUNE xvar_GP VTUNE VSS sg13_lv_nmos w=2e-06 rfmode=1 m=38", "varactors, coupling, wiring"),
    ("X172 xvar_GP TP_plate cap_cmim w=28u l=28u", "varactors, coupling, wiring"),
    ("X11 OUTP GBP VSS VSS sg13_lv_nmos w=1.5e-06", "buffers"),
    ("X174 GBP TP cap_cmim w=10u l=10u", "buffers"),
    ("X200 TAIL IBIAS VSS VSS sg13_lv_nmos w=8e-06 l=1e-06", "tail and mirror"),
    ("X201 CS VDD TAIL VSS inductor w=8e-06", "tail and mirror"),
    ("R5 x201_sub_a VSS 900", "tail and mirror"),
    ("C9 VDD VSS 1p", "other"),
])
def test_group_by_nets(line, part):
    assert hand.group(line and element(line), "x166", ["x201"]) == part


# NGSPICE OUTPUT

OUTPUT = """No. of Data Rows : 1
@@high
Frequency = 2.0e+10
ONOISE_Spectrum = 3.000000e-12
onoise_n.x1.nsg13_lv_nmos_flicker = 0.000000e+00
onoise_n.x1.nsg13_lv_nmos_flicker = 3.000000e-13
onoise_n.x1.nsg13_lv_nmos_flicker = 4.000000e-13
@@low
onoise_spectrum = 4.000000e-12
@@end
"""


def test_printed_between_markers():
    assert hand.printed(OUTPUT, "@@low", "@@end") == {"onoise_spectrum": 4e-12}
    # Repeated names add as noise does: sqrt(0^2 + 0.3^2 + 0.4^2) = 0.5 pV/sqrt(Hz), where a plain sum gives 0.7
    high = hand.printed(OUTPUT, "@@high", "@@low")
    assert high == {"frequency": 2e10, "onoise_spectrum": 3e-12,
                    "onoise_n.x1.nsg13_lv_nmos_flicker": pytest.approx(5e-13, rel=1e-12)}
    assert hand.printed(OUTPUT, stop="@@high") == {}


@pytest.mark.parametrize("line", [
    "onoise_spectrum = nan",
    "onoise_spectrum = 3.0e-12 V/sqrt(Hz)",
    "onoise_spectrum = 3.0e-12,1.0e-13",
    "onoise_spectrum=3.0e-12",
])
def test_unparsed_line_is_no_figure(line):
    with pytest.raises(DataError, match="ngspice printed no onoise_spectrum"):
        hand.need(hand.printed(line + "\n"), "onoise_spectrum", "run.log")


def test_garbled_number_is_the_script_error():
    with pytest.raises(DataError, match="onoise_spectrum = 1.2.3, which is no number"):
        hand.printed("onoise_spectrum = 1.2.3\n")


@pytest.mark.parametrize("start, stop", [("@@high", "@@middle"), ("@@middle", "@@low")])
def test_missing_marker_is_an_error(start, stop):
    # OUTPUT prints no @@middle. Read past it, high's 3 pV and low's 4 pV would come back as one onoise_spectrum of
    # 5 pV (a missing stop), or high's 3 pV for the section after it (a missing start), so the read must stop
    with pytest.raises(DataError, match="ngspice printed no @@middle marker"):
        hand.printed(OUTPUT, start, stop)


def test_need_gives_a_zero_that_was_printed():
    assert hand.need({"onoise_spectrum": 0.0}, "onoise_spectrum", "run.log") == 0.0
    with pytest.raises(DataError, match="gamma.log: ngspice printed no inoise_spectrum"):
        hand.need({"onoise_spectrum": 0.0}, "inoise_spectrum", "gamma.log")


def test_run_deck_returns_the_output(tmp_path):
    # 1 V across 2 ohm: i(v1) = -0.5 A, since ngspice gives a source that delivers power a negative current
    output = hand.run_deck(tmp_path, "resistor", "* resistor\nv1 a 0 1\nr1 a 0 2\n" + hand.control("op", "print i(v1)"))
    assert hand.need(hand.printed(output), "i(v1)", "resistor.log") == -0.5


def test_run_deck_stops_on_an_error(tmp_path):
    with pytest.raises(DataError, match="resistor.log: ngspice exited 1: Error: unknown subckt"):
        hand.run_deck(tmp_path, "resistor", "* resistor\nv1 a 0 1\nr1 a 0 2\nx1 a b nocell\n" + hand.control("op"))


# DECKS

def test_bench_deck_and_cells_variant(tmp_path):
    kept = hand.run_settings(run_folder(tmp_path))[0]
    deck = hand.bench_deck(kept, "cells_no_spiral.spice", hand.control("op"))
    assert ".include cells_no_spiral.spice" in deck.splitlines() and "cells.spice" not in deck
    assert deck.endswith(".endc\n.end\n")

    header, body, _ = hand.read_vco(tmp_path)
    name = hand.write_cells(tmp_path, "no_spiral", (header, body), ["x166", "C1"], ["Lchoke_a TP_feed VDD 1.0"])
    lines = (tmp_path / name).read_text().splitlines()
    assert lines[:2] == ["* vco, no_spiral", header] and lines[-1] == ".ends vco"
    assert len(lines) == len(body) - 2 + 4 and "Lchoke_a TP_feed VDD 1.0" in lines
    assert not any(line.split()[0] in ("X166", "C1") for line in lines[2:])


def test_cells_variant_refuses_a_name_it_lacks(tmp_path):
    header, body, _ = hand.read_vco(run_folder(tmp_path))
    with pytest.raises(DataError, match="leaves out 1 elements of the 2 named"):
        hand.write_cells(tmp_path, "no_spiral", (header, body), ["X166", "X999"])


# HAND FIGURES

def test_spiral_admittance_by_hand(monkeypatch):
    # A ladder of 500 pH, R0 1 ohm (tc 0.004) and R1 10 ohm || L1, with omega L1 = 10 ohm at 20 GHz, at 127 C:
    #   R0 = 1 x (1 + 0.004 x 100) = 1.4 ohm; R1 || j10 = j100 / (10 + j10) = 5 + j5 ohm
    #   two wires of 0.5 ohm, tc1 0.002: 2 x 0.5 x 1.2 = 1.2 ohm; feeds 10 pH
    #   omega (500 + 10) pH = 1.2566371e11 x 510e-12 = 64.0885 ohm
    #   Z = 1.4 + 5 + 1.2 + j(64.0885 + 5) = 7.6 + j69.0885 ohm
    #   Y = (7.6 - j69.0885) / (7.6^2 + 69.0885^2) = (7.6 - j69.0885) / 4830.92 = 1.57318 - j14.3011 mS
    omega = 2 * math.pi * 20e9
    ladder = spiral_model.Ladder(500e-12, 1.0, 10.0, 10 / omega, 0.004, 0.0, 0.0)
    monkeypatch.setattr(spiral_model, "ladder", lambda shape: ladder)
    wires = [element("R1 TP TP_feed 0.5 tc1=0.002"), element("R2 TN TN_feed 0.5 tc1=0.002")]
    admittance, impedance = hand.spiral_admittance(spiral_model.TANK, 10e-12, wires, 20e9, 127.0)
    assert impedance.real == pytest.approx(7.6, rel=1e-6)
    assert impedance.imag == pytest.approx(69.0885, rel=1e-5)
    assert admittance.real == pytest.approx(1.57318e-3, rel=1e-5)
    assert admittance.imag == pytest.approx(-14.3011e-3, rel=1e-5)


def ac_raw(path, frequency, difference):
    """An ngspice ASCII raw file of one .ac plot of the tank nodes, with v(tp) - v(tn) as given."""
    lines = ["Title: * tank stand-in", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 3",
             f"No. Points: {len(frequency)}", "Variables:", "\t0\tfrequency\tfrequency",
             "\t1\tv(xdut.tp)\tvoltage", "\t2\tv(xdut.tn)\tvoltage", "Values:"]
    for index, (point, value) in enumerate(zip(frequency, difference)):
        lines += [f" {index}\t{point:.15e},0.0", f"\t{value.real / 2:.15e},{value.imag / 2:.15e}",
                  f"\t{-value.real / 2:.15e},{-value.imag / 2:.15e}", ""]
    path.write_text("\n".join(lines) + "\n")


def test_susceptance_at_by_hand(tmp_path):
    # Y = 2 mS + j omega 100 fF + 1 / (j omega 600 pH), read at 20 GHz (omega = 1.2566371e11):
    #   Im Y = 12.5664 - 1 / 75.3982 = 12.5664 - 13.2629 = -0.6965 mS
    #   d Im Y / d omega = C + 1 / (omega^2 L) = 100 fF + 1 / (1.5791367e22 x 600e-12) = 100 + 105.5430 = 205.5430 fF
    frequency = np.linspace(19.5e9, 20.5e9, hand.SPAN_POINTS)
    omega = 2 * math.pi * frequency
    admittance = 2e-3 + 1j * omega * 100e-15 + 1 / (1j * omega * 600e-12)
    ac_raw(tmp_path / "ac.raw", frequency, 1 / admittance)
    susceptance, slope, conductance = hand.susceptance_at(tmp_path / "ac.raw", 2 * math.pi * 20e9)
    assert susceptance == pytest.approx(-0.6965e-3, rel=1e-3)
    assert slope == pytest.approx(205.5430e-15, rel=1e-5)
    assert conductance == pytest.approx(2e-3, rel=1e-9)


# CHECK 1: Q, before its runs

@pytest.mark.parametrize("old, new, message", [
    ("X85 VTUNE xvar_GN VTUNE", "X85 VTUNE xvar_GN VSS", "1 varactor devices, 2 buffer"),
    ("X175 GBN TN", "X175 GBN VSS", "2 varactor devices, 1 buffer coupling capacitors and 2 spiral"),
    ("R1 x166_sub_a VSS 850", "C3 TP x166_sub_c 1f", "2 buffer coupling capacitors and 3 spiral oxide"),
])
def test_q_check_counts_the_branches_before_it_runs(tmp_path, monkeypatch, old, new, message):
    def no_run(*args):
        raise AssertionError("ngspice was run")

    monkeypatch.setattr(hand, "run_deck", no_run)
    header, body, elements = hand.read_vco(run_folder(tmp_path, cells=edited(VCO, old, new)))
    bench = {"f_res_hz": 19.275e9, "conductance_s": 1.476e-3}
    with pytest.raises(DataError, match=message):
        hand.q_check(tmp_path, [], (header, body), elements, bench, 27.0)


# CHECK 2: F, on printed output

BENCH = {"f_res_hz": 19.275e9, "conductance_s": 1.5e-3, "loop_gain": 2.254, "gm_s": 6.654e-3}


def f_check(tmp_path, monkeypatch, bench_output=BENCH_OUTPUT, cells=VCO):
    outputs = {"bench_noise": bench_output, "gamma": GAMMA_OUTPUT}
    monkeypatch.setattr(hand, "run_deck", lambda work, name, text: outputs[name])
    return hand.f_check(tmp_path, [], [], vco_elements(cells), BENCH, 27.0, KELVIN)


def test_f_check_by_hand(tmp_path, monkeypatch):
    device = f_check(tmp_path, monkeypatch)
    # noise_hand_gamma.out is ngspice 45's output of gamma_deck for X77 at Vgs = Vds = 0.788 V, Vbs = -0.406 V,
    # 27 C, in the kit's tt model. 4kT at 300.15 K = 1.657607e-20 J, gm 1.663195 mS:
    #   gamma = 5.171839e-12^2 / (1.657607e-20 x 1.663195e-3) = 2.674792e-23 / 2.756924e-23 = 0.97021
    #   F = 1 + 0.97021 x 2.254 = 3.18685
    assert device["gamma"]["high"] == pytest.approx(0.97021, abs=1e-5)
    assert device["f_hand"] == pytest.approx(3.18685, abs=1e-5)
    assert device["f_long"] == pytest.approx(1 + 2 / 3 * 2.254, rel=1e-12)
    assert device["bias"] == [1.194, 1.194, 0.406]

    # The bench output's F: 1e-11^2 / (1.657607e-20 x 1.5e-3) = 1e-22 / 2.486411e-23 = 4.02186, of which the pair
    # has (4^2 + 4^2) / 7^2, so 2.62652, the feeds 8 / 49 and the pair wiring 8 / 49, so 0.65663 each
    assert device["f_rerun"] == pytest.approx(4.02186, abs=1e-5)
    assert device["shares"] == pytest.approx({"pair": 2.62652, "tank spiral, substrate, feeds": 0.65663,
                                              "pair wiring": 0.65663, "output loads (bench)": 0.08208}, abs=1e-5)
    # X77's 4 nV/sqrt(Hz) is 3^2 + 2^2 + 1.732051^2 over 4^2
    assert device["mechanisms"] == pytest.approx({"flicker": 0.0, "idid": 0.5625, "igig": 0.25, "rgate": 0.1875},
                                                 abs=1e-6)
    # 1 / (1 - 5.22 ohm x 6.654 mS)^2 = 1 / 0.965266^2 = 1 / 0.931739 = 1.073263
    assert device["wiring_gain"] == pytest.approx(1.073263, abs=1e-6)


@pytest.mark.parametrize("total, adds_up", [
    ("7.006300e-09", True), ("6.993700e-09", True),
    ("7.007700e-09", False), ("6.992300e-09", False),
])
def test_f_check_sum_tolerance(tmp_path, monkeypatch, total, adds_up):
    # The devices add to 7 nV/sqrt(Hz); 0.9 per mille off is inside SUM_TOLERANCE, 1.1 per mille is past it
    output = BENCH_OUTPUT.replace("onoise_spectrum = 7.000000e-09", f"onoise_spectrum = {total}")
    if adds_up:
        assert f_check(tmp_path, monkeypatch, output)["f_rerun"] == pytest.approx(4.02186, abs=1e-5)
    else:
        with pytest.raises(DataError, match="do not add up to onoise_spectrum"):
            f_check(tmp_path, monkeypatch, output)


@pytest.mark.parametrize("old, new, message", [
    ("inoise_spectrum = 1.000000e-11\n", "", "ngspice printed no inoise_spectrum"),
    ("v(xdut.cs_pair) = 4.060000e-01\n", "", r"ngspice printed no v\(xdut\.cs_pair\)"),
    ("onoise_rload_p", "onoise_vload_p", "the noise source vload_p belongs to no element"),
    ("onoise_r.xdut.rwire_pair_tn", "onoise_r.xdut.rwire_pair_tx", "the noise source r.xdut.rwire_pair_tx belongs to no"),
    ("onoise_r.xdut.rwire_pair_tn = 2.000000e-09\n", "", "do not add up"),
    # Its mechanisms then stand as devices and still add up, so the finger's own total is what is missed
    ("onoise_n.xdut.x77.nsg13_lv_nmos = 4.000000e-09\n", "", r"ngspice printed no n\.xdut\.x77\.nsg13_lv_nmos$"),
])
def test_f_check_refuses_a_bad_output(tmp_path, monkeypatch, old, new, message):
    with pytest.raises(DataError, match=message):
        f_check(tmp_path, monkeypatch, edited(BENCH_OUTPUT, old, new))


def test_f_check_refuses_a_finger_off_vss(tmp_path, monkeypatch):
    cells = VCO.replace("X77 TP_pair TN_pair CS_pair VSS", "X77 TP_pair TN_pair CS_pair VDD")
    with pytest.raises(DataError, match="X77 has its bulk on vdd, not VSS"):
        f_check(tmp_path, monkeypatch, cells=cells)


def test_gamma_deck_in_the_kit(tmp_path):
    # ngspice with the kit's PSP, so this rebuilds noise_hand_gamma.out's figures
    shutil.copy(hand.SPICEINIT, tmp_path / ".spiceinit")
    finger = vco_elements()[3]
    deck = hand.gamma_deck([".lib cornerMOSlv.lib mos_tt"], 27.0, finger, (1.194, 1.194, 0.406), 19.275e9)
    output = hand.run_deck(tmp_path, "gamma", deck)
    for marker in ("@@high", "@@low", "@@difference"):
        assert hand.printed(output, marker, "@@") == hand.printed(GAMMA_OUTPUT, marker, "@@")


# MAIN

def test_main_without_a_folder(tmp_path, capsys):
    assert hand.main([str(tmp_path / "tt")]) == 1
    assert "tt: no such folder" in capsys.readouterr().err


def test_main_without_the_kit(tank_run, tmp_path, monkeypatch, capsys):
    folder = tmp_path / "tt"
    shutil.copytree(tank_run, folder)
    run_folder(folder, RUN.replace(".temp 27", f".temp {CELSIUS:g}"))
    monkeypatch.setattr(hand, "SPICEINIT", Path("/opt/pdk/nokit/libs.tech/ngspice/.spiceinit"))
    assert hand.main([str(folder), "--work", str(tmp_path / "work")]) == 1
    assert "nokit/libs.tech/ngspice/.spiceinit: missing" in capsys.readouterr().err
