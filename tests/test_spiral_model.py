import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from moorlc import spiral_model
from moorlc.cells import SIZES
from moorlc.primitives import spiral
from moorlc.spiral_model import MU0, TAIL, TANK, ModelError, Spiral
from moorlc.tech import kit_root

CASES = Path(__file__).parent / "cases"


# GREENHOUSE SUMMATION

def octagon(width):
    """Sides of a regular octagon of the given width across flats, counterclockwise, flats at top and bottom."""
    radius = width / 2 / math.cos(math.pi / 8)
    corners = [radius * np.array([math.cos(math.pi / 8 * (2 * k + 1)), math.sin(math.pi / 8 * (2 * k + 1))]) for k in range(8)]
    return [(corners[k], corners[(k + 1) % 8]) for k in range(8)]


def halves(width):
    """The sides of one octagon split at x = 0 into (left, right), both counterclockwise."""
    left, right = [], []
    for start, end in octagon(width):
        if abs(start[1] - end[1]) < 1e-12 and start[0] * end[0] < 0:
            middle = np.array([0.0, start[1]])
            (left if start[0] < 0 else right).append((start, middle))
            (left if end[0] < 0 else right).append((middle, end))
        else:
            (left if start[0] + end[0] < 0 else right).append((start, end))
    return left, right


def bar_self(length, width, thickness=3e-6):
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / (width + thickness)) + 0.50049 + (width + thickness) / (3 * length))


def pair_mutual(first, second, width):
    """Mutual inductance of two straight filaments: parallel ones in closed form at the strips' GMD
    (Grover), collinear ones in the touching limit, inclined ones by numerical Neumann integration."""
    (a, b), (c, e) = first, second
    along, other = (b - a) / np.linalg.norm(b - a), (e - c) / np.linalg.norm(e - c)
    cosine = float(along @ other)
    if abs(cosine) < 1e-9:
        return 0.0
    if abs(abs(cosine) - 1) < 1e-9:
        normal = np.array([-along[1], along[0]])
        distance = abs(float((c - a) @ normal))
        a1, a2 = 0.0, float((b - a) @ along)
        b1, b2 = sorted([float((c - a) @ along), float((e - a) @ along)])
        if distance < 1e-12:
            plain = lambda x: abs(x) * math.log(abs(x)) if x else 0.0  # noqa: E731
        else:
            gmd = spiral_model.strip_gmd(distance, width)
            plain = lambda x: x * math.asinh(x / gmd) - math.sqrt(x * x + gmd * gmd)  # noqa: E731
        total = plain(a2 - b1) - plain(a1 - b1) - plain(a2 - b2) + plain(a1 - b2)
        return MU0 / (4 * math.pi) * total * math.copysign(1, cosine)
    first_length, second_length = np.linalg.norm(b - a), np.linalg.norm(e - c)
    value, _ = integrate.dblquad(lambda y, x: 1 / np.linalg.norm(a + along * x - c - other * y),
                                 0, first_length, 0, second_length, epsabs=1e-14, epsrel=1e-8)
    return MU0 / (4 * math.pi) * cosine * value


def summed(segments, width):
    total = sum(bar_self(np.linalg.norm(end - start), width) for start, end in segments)
    for index, first in enumerate(segments):
        for second in segments[index + 1:]:
            total += 2 * pair_mutual(first, second, width)
    return total


def greenhouse(spiral):
    """Concentric closed octagons on the centre lines, one per turn, all carrying the same current."""
    return summed([side for width in spiral.centrelines() for side in octagon(width)], spiral.w)


# Collinear halves of one bar against the whole bar
@pytest.mark.xfail(strict=True, reason="halves sum to 14.648 pH against 13.915 pH for the whole bar, "
                   "as bar_self adds its (w + t) / 3 term once per half")
def test_collinear_halves_add_up_to_the_whole_bar():
    whole = (np.array([0.0, 0.0]), np.array([30e-6, 0.0]))
    first = (whole[0], np.array([12e-6, 0.0]))
    second = (np.array([12e-6, 0.0]), whole[1])
    assert summed([first, second], 8e-6) == pytest.approx(bar_self(30e-6, 8e-6), rel=2e-3, abs=0)


@pytest.mark.parametrize("spiral, expected", [(TANK, 571.7e-12), (TAIL, 383.9e-12)])
def test_inductance_against_greenhouse(spiral, expected):
    # Current sheet 610.4 pH against 571.7 pH for the tank, 417.9 pH against 383.9 pH for the tail
    summation = greenhouse(spiral)
    assert summation == pytest.approx(expected, rel=2e-3, abs=0)
    assert spiral_model.inductance(spiral) == pytest.approx(summation, rel=0.10)


@pytest.mark.parametrize("name", ["spiral_tank", "spiral_tail"])
def test_drawn_cells_against_greenhouse(name):
    # The sign-off cells' own sizes, as the kit deck measures them from the drawn layout
    values = spiral.device(**SIZES[name])
    drawn = Spiral(values["w"] * 1e-6, values["s"] * 1e-6, values["d"] * 1e-6, values["nr_r"], centre_tap=values["nr_r"] > 1)
    summation = greenhouse(drawn)
    assert spiral_model.inductance(drawn) == pytest.approx(summation, rel=0.10)


def test_summation_of_a_circle_like_loop():
    # A one-turn octagon is close to a circular loop of equal area, mu0 R (ln(8 R / GMR) - 2), GMR 0.2235 (w + t)
    radius = math.sqrt(2 * math.tan(math.pi / 8) * 162e-6**2 / math.pi)
    loop = MU0 * radius * (math.log(8 * radius / (0.2235 * 11e-6)) - 2)
    assert greenhouse(TAIL) == pytest.approx(loop, rel=0.03)


def test_half_split_against_greenhouse():
    # LA to LC runs the outer turn's left half and the inner turn's right half (summation: 184.6 pH, M 102.7 pH)
    inner_left, inner_right = halves(TANK.centrelines()[0])
    outer_left, outer_right = halves(TANK.centrelines()[1])
    first, second = outer_left + inner_right, inner_left + outer_right
    half = summed(first, TANK.w)
    mutual = sum(pair_mutual(one, other, TANK.w) for one in first for other in second)
    assert summed(second, TANK.w) == pytest.approx(half, rel=1e-6, abs=0)
    assert 2 * (half + mutual) == pytest.approx(greenhouse(TANK), rel=0.01)

    model_half, coupling = spiral_model.half_split(TANK)
    assert model_half == pytest.approx(half, rel=0.10)
    assert abs(coupling - mutual / half) < 0.1
    assert 2 * model_half * (1 + coupling) == pytest.approx(spiral_model.inductance(TANK), rel=1e-12, abs=0)


# HAND CALCULATION

def test_tail_by_hand():
    # dout = 154 + 2 x 8 = 170 um, d_avg = 162 um, rho = 16 / 324 = 0.049383
    # L = 4 pi e-7 x 162e-6 x 1.07 / 2 x (ln(2.29 / 0.049383) + 0.19 x 0.049383^2)
    #   = 1.08913e-10 x (3.83673 + 0.00046) = 417.92 pH
    assert spiral_model.inductance(TAIL) == pytest.approx(417.92e-12, rel=1e-4, abs=0)

    # Track 8 tan(22.5 deg) x 162 um - (8 + 2) um = 526.82 um; R_dc = 11 mohm x 526.82 / 8 = 0.72438 ohm
    assert TAIL.track == pytest.approx(526.82e-6, rel=1e-5)
    assert spiral_model.ladder(TAIL).r0 == pytest.approx(0.72438, rel=1e-4)

    # delta = sqrt(3.3e-8 / (pi x 20e9 x 4 pi e-7)) = 0.64649 um, t / delta = 4.6404,
    # R(20 GHz) / R_dc = 4.6404 / (1 - exp(-4.6404)) = 4.6856, so R = 3.3942 ohm
    assert spiral_model.skin_ratio("TopMetal2", 20e9) == pytest.approx(4.6856, rel=1e-4)
    value, resistance, quality = spiral_model.figures(TAIL, 20e9)
    assert resistance == pytest.approx(3.3942, rel=1e-4)

    # Q = 2 pi x 20e9 x 417.92 pH / 3.3942 ohm = 15.47; the ladder's own L adds 1.4 % at 20 GHz
    assert quality == pytest.approx(15.47, rel=0.02)
    assert value == pytest.approx(417.92e-12, rel=0.02)


def test_skin_ratio_limits():
    assert spiral_model.skin_ratio("TopMetal2", 1e3) == pytest.approx(1.0, rel=1e-3)
    # Deep in skin effect R follows sqrt(f)
    assert spiral_model.skin_ratio("TopMetal2", 4e12) / spiral_model.skin_ratio("TopMetal2", 1e12) == pytest.approx(2.0, rel=1e-3)
    # Thinner TopMetal1 shows less of it at the same frequency
    assert spiral_model.skin_ratio("TopMetal1", 20e9) < spiral_model.skin_ratio("TopMetal2", 20e9)


def test_tank_resistance_by_parts():
    # One crossing: 2 sqrt(2) 8 + (3 sqrt(2) - 2) 2 = 27.113 um of TopMetal1 (18 mohm / sq) and two arrays
    # of 4 x 4 TopVia2 at 1.1 ohm. The TopMetal2 runs 8 tan(22.5 deg) (82 + 102) um, less the feeds'
    # opening of 2 (8 + 2) um and the underpass.
    parts = spiral_model.dc_resistances(TANK)
    assert TANK.vias == 16
    assert parts["TopVia2"] == pytest.approx(2 * 1.1 / 16)
    assert parts["TopMetal1"] == pytest.approx(0.018 * 27.113 / 8, rel=1e-4)
    assert parts["TopMetal2"] == pytest.approx(0.011 * (609.72 - 20 - 27.113) / 8, rel=1e-4)


def test_resistance_temperature_coefficients():
    # The tail is all TopMetal2: R_dc rises by 3800 ppm/K, so x 1.3724 at 125 C and x 0.7454 at -40 C
    cold, hot = spiral_model.dc_resistances(TAIL, -40), spiral_model.dc_resistances(TAIL, 125)
    assert sum(hot.values()) == pytest.approx(0.72438 * 1.3724, rel=1e-4)
    assert sum(cold.values()) == pytest.approx(0.72438 * 0.7454, rel=1e-4)
    ladder = spiral_model.ladder(TANK)
    parts = spiral_model.dc_resistances(TANK)
    assert ladder.tc_r0 * ladder.r0 == pytest.approx(parts["TopMetal2"] * 3800e-6 + parts["TopMetal1"] * 3700e-6)


# LADDER

@pytest.mark.parametrize("spiral", [TANK, TAIL, Spiral(6e-6, 2.5e-6, 60e-6, 3, centre_tap=True), Spiral(20e-6, 2e-6, 200e-6, 1)])
def test_ladder_follows_the_skin_effect(spiral):
    errors = spiral_model.fit_errors(spiral)
    assert set(errors) == {(temperature, frequency) for temperature in (-40.0, 27.0, 125.0) for frequency in (20e9, 40e9)}
    assert all(abs(errors[27.0, frequency]) < 1e-9 for frequency in (20e9, 40e9))
    assert all(abs(error) < 0.10 for error in errors.values())


def test_fit_limit_edge():
    _, error = spiral_model.worst(spiral_model.fit_errors(TANK))
    assert spiral_model.check_fit(TANK, limit=abs(error) + 1e-4) == error
    with pytest.raises(ModelError, match="over the"):
        spiral_model.check_fit(TANK, limit=abs(error) - 1e-4)


def test_ladder_without_temperature_terms_misses():
    # R1 and L1 on the metal's full coefficient would put R 13 to 17 % off at -40 and 125 C
    metal = spiral_model.TEMPERATURE_COEFFICIENT["TopMetal2"]
    _, error = spiral_model.worst(spiral_model._errors(TAIL, metal, metal))
    assert abs(error) > 0.10


def test_worst_keeps_the_sign_in_either_order():
    assert spiral_model.worst({"a": 0.05, "b": -0.08}) == ("b", -0.08)
    assert spiral_model.worst({"b": -0.08, "a": 0.05}) == ("b", -0.08)
    assert spiral_model.worst({"a": 0.08, "b": -0.05}) == ("a", 0.08)
    assert spiral_model.worst({"b": -0.05, "a": 0.08}) == ("a", 0.08)
    with pytest.raises(ModelError):
        spiral_model.worst({})


# FEEDS

def test_feed_pair_by_hand():
    # l 20 um, w 8 um, spacing 2 um, t 3 um:
    # L_self = 2e-7 x 20e-6 x (ln(40 / 11) + 0.50049 + 11 / 60) = 7.8992 pH
    # GMD = 10 um x exp(-0.062349) = 9.3956 um, l / GMD = 2.12866,
    # M = 2e-7 x 20e-6 x (asinh(2.12866) - sqrt(1 + 1 / 2.12866^2) + 1 / 2.12866) = 3.4588 pH
    # L = 2 (7.8992 - 3.4588) = 8.8808 pH
    assert spiral_model.strip_gmd(10e-6, 8e-6) == pytest.approx(9.3956e-6, rel=1e-4)
    assert spiral_model.feed_inductance(20e-6, 8e-6, 2e-6) == pytest.approx(8.8808e-12, rel=1e-4, abs=0)


def test_long_feed_pair_approaches_the_line_formula():
    # Per unit length (mu0 / pi) ln(GMD / GMR), with GMR 0.2235 (w + t) of a rectangle
    line = MU0 / math.pi * math.log(spiral_model.strip_gmd(10e-6, 8e-6) / (0.2235 * 11e-6))
    assert spiral_model.feed_inductance(10e-3, 8e-6, 2e-6) == pytest.approx(line * 10e-3, rel=5e-3)


def test_feed_pair_grows_with_spacing():
    near, far = spiral_model.feed_inductance(50e-6, 8e-6, 2e-6), spiral_model.feed_inductance(50e-6, 8e-6, 10e-6)
    assert near < far


@pytest.mark.parametrize("length, width, spacing", [(20e-6, 8e-6, -2e-6), (0.0, 8e-6, 2e-6), (20e-6, "8u", 2e-6)])
def test_bad_feed_pair_fails(length, width, spacing):
    with pytest.raises(ModelError):
        spiral_model.feed_inductance(length, width, spacing)


# CAPACITANCE

def test_turn_capacitance_by_hand():
    # Gap centre line 92 um across flats, 8 tan(22.5 deg) x 92 = 304.86 um facing, TopMetal2 3 um thick, s 2 um:
    # C_gap = 8.8542e-12 x 4.1 x 3e-6 x 304.86e-6 / 2e-6 = 16.60 fF, and a quarter of it across LA and LB
    assert spiral_model.turn_capacitance(TANK) == pytest.approx(4.150e-15, rel=1e-3, abs=0)
    assert spiral_model.turn_capacitance(TAIL) == 0


def test_underpass_capacitance_against_area_capacitance():
    # Section 2.17 of the Process Specification gives 13 aF/um2 from TopMetal2 to TopMetal1;
    # the crossing overlaps on sqrt(2) x 64 um2 and the two paths differ by half the voltage.
    assert spiral_model.underpass_capacitance(TANK) == pytest.approx(13e-18 * math.sqrt(2) * 64 / 4, rel=0.01, abs=0)
    assert spiral_model.underpass_capacitance(TAIL) == 0


def test_oxide_and_substrate_of_the_tail_by_hand():
    # Plate: 8.8542e-12 x 4.1 x 526.82 um x 8 um / 11.23 um = 13.624 fF
    # Sakurai: 1.15 x 8 / 11.23 + 2.80 x (3 / 11.23)^0.222 = 2.9081 against 8 / 11.23 = 0.71238, factor 4.0822
    assert spiral_model.HEIGHT["TopMetal2"] == pytest.approx(11.23e-6)
    assert spiral_model.fringe_factor(TAIL) == pytest.approx(4.0822, rel=1e-4)
    assert spiral_model.oxide_capacitance(TAIL) == pytest.approx(13.624e-15 * 4.0822 / 2, rel=1e-3, abs=0)

    # Half of 4214.6 um2 x 4.0822 = 8602 um2, a disc of radius 52.33 um: R = 0.5 / (4 x 52.33e-6) = 2389 ohm
    resistance, capacitance = spiral_model.substrate(TAIL)
    assert resistance == pytest.approx(2389, rel=1e-3)
    assert resistance * capacitance == pytest.approx(0.5 * 11.9 * 8.8542e-12, rel=1e-4, abs=0)


def test_terminal_elements():
    tank = spiral_model.terminal_elements(TANK, "tp", "tn", "vss", "L1")
    oxide = spiral_model.oxide_capacitance(TANK)
    resistance, capacitance = spiral_model.substrate(TANK)
    assert tank == [
        ("C", "tp", "L1_sub_a", oxide), ("R", "L1_sub_a", "vss", resistance), ("C", "L1_sub_a", "vss", capacitance),
        ("C", "tn", "L1_sub_b", oxide), ("R", "L1_sub_b", "vss", resistance), ("C", "L1_sub_b", "vss", capacitance),
        ("C", "tp", "tn", pytest.approx(4.444e-15, rel=1e-3, abs=0)),
    ]
    # The metal alone holds 43.5 fF of the tank's capacitance to the substrate
    assert 2 * oxide == pytest.approx(43.5e-15, rel=0.01, abs=0)
    tail = spiral_model.terminal_elements(TAIL, "cs", "tail", "vss", "L2")
    assert len(tail) == 6 and not [element for element in tail if element[1:3] == ("cs", "tail")]


# GEOMETRY

def test_geometry_limits():
    Spiral(2.0e-6, 2.0e-6, 20e-6, 1)
    with pytest.raises(ModelError, match="TM2.a"):
        Spiral(1.99e-6, 2.0e-6, 20e-6, 1)
    with pytest.raises(ModelError, match="TM2.b"):
        Spiral(8e-6, 1.99e-6, 20e-6, 2)
    Spiral(8e-6, 2e-6, 20e-6, 2, centre_tap=True)
    with pytest.raises(ModelError, match="at least 2 turns"):
        Spiral(8e-6, 2e-6, 20e-6, 1, centre_tap=True)
    Spiral(8e-6, 2e-6, 975e-6, 1)
    with pytest.raises(ModelError, match="in metres"):
        Spiral(8e-6, 2e-6, 985e-6, 1)


@pytest.mark.parametrize("arguments", [
    (-8e-6, 2e-6, 74e-6, 2), (8e-6, 2e-6, 0.0, 2), (8e-6, 2e-6, 74e-6, 0), (8e-6, 2e-6, 74e-6, 1.5),
    (float("nan"), 2e-6, 74e-6, 2), ("8e-6", 2e-6, 74e-6, 2), (8e-6, 2e-6, 74e-6, True), (8.0, 2.0, 74.0, 2),
])
def test_garbled_geometry_fails(arguments):
    with pytest.raises(ModelError):
        Spiral(*arguments)


# MODEL FILE AND COMMAND LINE

def test_model_file_pins_and_parameters(tmp_path):
    path = spiral_model.write_model(tmp_path / "models" / "spiral.lib")
    text = path.read_text()
    assert spiral_model.INDUCTOR_PINS == ("LA", "LB", "SUB")
    assert sorted(spiral_model.INDUCTOR3_PINS) == ["LA", "LB", "LC", "SUB"]
    assert ".subckt inductor LA LB SUB w=8e-06 s=2e-06 d=0.000154 nr_r=1 lfa=0 lfb=0 pre_layout=1\n" in text
    assert f".subckt inductor3 {' '.join(spiral_model.INDUCTOR3_PINS)} w=8e-06 s=2e-06 d=7.4e-05 nr_r=2 lfa=0 lfb=0 pre_layout=1\n" in text

    # Every element to SUB sits inside the pre_layout branch of its body
    for body in text.split(".subckt")[1:]:
        inside = body.split(".if (pre_layout == 1)")[1].split(".endif\n.endif")[0]
        outside = body.replace(inside, "")
        assert len([line for line in inside.splitlines() if " SUB " in line]) == 4
        assert not [line for line in outside.splitlines() if line[:1] in "CcRr" and " SUB" in line.upper()]


def test_main_writes_the_model_file(tmp_path):
    assert spiral_model.main(["--to", str(tmp_path / "spiral.lib")]) == 0
    assert ".ends inductor3" in (tmp_path / "spiral.lib").read_text()


def test_main_refuses_a_fit_past_the_limit(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spiral_model, "FIT_LIMIT", 0.005)
    assert spiral_model.main(["--to", str(tmp_path / "spiral.lib")]) == 1
    assert not (tmp_path / "spiral.lib").exists()
    assert "over the 0.5 % limit" in capsys.readouterr().err


def test_main_shows_figures(capsys):
    assert spiral_model.main(["--show", "8e-06", "2e-06", "1.54e-04", "1"]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line[:1] == " "]
    table = {(float(row[0]), float(row[1])): [float(value) for value in row[2:]] for row in rows}
    assert set(table) == {(frequency, temperature) for frequency in (20, 40) for temperature in (-40, 27, 125)}
    assert table[20, 27][0] == pytest.approx(423.9, abs=0.1)
    assert table[20, 27][2] == pytest.approx(15.69, abs=0.01)


@pytest.mark.parametrize("arguments, code", [
    (["--show", "8e-06", "2e-06", "wide", "1"], 2),
    (["--show", "8e-06", "2e-06", "1.54e-04", "one"], 2),
    (["--show", "8e-06", "2e-06", "1.54e-04"], 2),
    (["--show", "-8e-06", "2e-06", "1.54e-04", "1"], 2),  # argparse takes -8e-06 for an option
    (["--show", "1e-06", "2e-06", "1.54e-04", "1"], 1),
    (["--show", "8e-06", "2e-06", "nan", "1"], 1),
    ([], 2),
])
def test_main_refuses_garbled_input(arguments, code, capsys):
    try:
        result = spiral_model.main(arguments)
    except SystemExit as stop:
        result = stop.code
    assert result == code
    assert "L_ph" not in capsys.readouterr().out


# NGSPICE

THREE = Spiral(6e-6, 2.5e-6, 60e-6, 3, centre_tap=True)

# Instance, model, nodes by pin, sizes and extra parameters. The tank is driven from LA to LB with LC open,
# and its half from LA to LC with LB open. The first four are bodies alone, as our extraction writes them, and
# the last three carry the model's default pre_layout=1, as a schematic does.
INSTANCES = (
    ("X1", "inductor", {"LA": "a1", "LB": "0", "SUB": "0"}, TAIL, " pre_layout=0"),
    ("X2", "inductor3", {"LA": "a2", "LB": "0", "LC": "c2", "SUB": "0"}, TANK, " pre_layout=0"),
    ("X3", "inductor3", {"LA": "a3", "LB": "b3", "LC": "0", "SUB": "0"}, TANK, " pre_layout=0"),
    ("X4", "inductor3", {"LA": "a4", "LB": "0", "LC": "c4", "SUB": "0"}, THREE, " pre_layout=0"),
    ("X5", "inductor", {"LA": "a5", "LB": "0", "SUB": "0"}, TAIL, ""),
    ("X6", "inductor3", {"LA": "a6", "LB": "0", "LC": "c6", "SUB": "0"}, TANK, ""),
    ("X7", "inductor3", {"LA": "a7", "LB": "0", "LC": "c7", "SUB": "0"}, THREE, ""),
)
CELLS = ("tail", "tank", "half", "three", "tail_net", "tank_net", "three_net")


def instance(name, model, nodes, spiral, extra=""):
    pins = spiral_model.INDUCTOR_PINS if model == "inductor" else spiral_model.INDUCTOR3_PINS
    return f"{name} {' '.join(nodes[pin] for pin in pins)} {model} w={spiral.w:g} s={spiral.s:g} d={spiral.d:g} nr_r={spiral.turns}{extra}"


def run_ac(folder):
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", folder)
    model = spiral_model.write_model(folder / "spiral.lib")
    title, *rest = (CASES / "spiral_model_ac.sp").read_text().splitlines()
    circuit = [f'.include "{model}"']
    for number, (name, model_name, nodes, spiral, extra) in enumerate(INSTANCES, 1):
        circuit += [instance(name, model_name, nodes, spiral, extra), f"V{number} a{number} 0 dc 0 ac 1"]
    (folder / "run.sp").write_text("\n".join([title, *circuit, *rest]) + "\n")
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    assert not [line for line in log.splitlines() if line.lower().startswith(("error", "fatal", "warning"))], log[-2000:]

    results = {}
    for name, temperature in (("cold", -40.0), ("nominal", 27.0), ("hot", 125.0)):
        rows = np.loadtxt(folder / f"{name}.data", skiprows=1)
        assert rows.shape == (3, 1 + 2 * len(CELLS))
        for row in rows:
            for index, cell in enumerate(CELLS):
                results[cell, temperature, round(row[0])] = complex(row[1 + 2 * index], row[2 + 2 * index])
    return results


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return run_ac(tmp_path_factory.mktemp("spiral_ac"))


@pytest.mark.parametrize("cell, spiral", [("tail", TAIL), ("tank", TANK), ("three", THREE)])
def test_subcircuit_against_python(simulated, cell, spiral):
    impedance = simulated[cell, 27.0, 20e9]
    value, resistance, quality = spiral_model.figures(spiral, 20e9)
    assert impedance.imag / (2 * math.pi * 20e9) == pytest.approx(value, rel=0.05)
    assert impedance.imag / impedance.real == pytest.approx(quality, rel=0.05)
    for temperature in (-40.0, 125.0):
        for frequency in (20e9, 40e9):
            expected = spiral_model.figures(spiral, frequency, temperature)[1]
            assert simulated[cell, temperature, frequency].real == pytest.approx(expected, rel=0.01)


def network_impedance(spiral, frequency, temperature):
    """LA to LB and SUB together of the body with the oxide and substrate network, from the Python model."""
    omega = 2 * math.pi * frequency
    admittance = 1 / spiral_model.ladder(spiral).impedance(frequency, temperature)
    oxide = spiral_model.oxide_capacitance(spiral)
    resistance, capacitance = spiral_model.substrate(spiral)
    below = 1 / (1 / resistance + 1j * omega * capacitance)
    admittance += 1 / (1 / (1j * omega * oxide) + below)
    admittance += 1j * omega * (spiral_model.turn_capacitance(spiral) + spiral_model.underpass_capacitance(spiral))
    return 1 / admittance


@pytest.mark.parametrize("cell, spiral", [("tail_net", TAIL), ("tank_net", TANK), ("three_net", THREE)])
def test_subcircuit_network_against_python(simulated, cell, spiral):
    for temperature in (-40.0, 27.0, 125.0):
        for frequency in (20e9, 30e9, 40e9):
            expected = network_impedance(spiral, frequency, temperature)
            assert simulated[cell, temperature, frequency] == pytest.approx(expected, rel=0.01)


def test_network_moves_the_tank_by_its_capacitance(simulated):
    """The network must show as a capacitance of about its own size across the tank, not twice or none of it."""
    omega = 2 * math.pi * 20e9
    bare, loaded = simulated["tank", 27.0, 20e9], simulated["tank_net", 27.0, 20e9]
    added = (1 / loaded - 1 / bare).imag / omega
    oxide = spiral_model.oxide_capacitance(TANK)
    resistance, capacitance = spiral_model.substrate(TANK)
    series = oxide * capacitance / (oxide + capacitance)
    between = spiral_model.turn_capacitance(TANK) + spiral_model.underpass_capacitance(TANK)
    # With LB and SUB grounded, LA sees one terminal's series pair and the capacitance between the ends
    assert added == pytest.approx(series + between, rel=0.10, abs=0)


def test_subcircuit_half_against_python(simulated):
    expected = spiral_model.half_ladder(TANK).impedance(20e9)
    assert simulated["half", 27.0, 20e9] == pytest.approx(expected, rel=0.01)


def test_subcircuit_resistance_follows_temperature(simulated):
    # Hot resistance at 20 GHz is higher, cold lower, by less than the DC factors 1.372 and 0.745
    nominal = simulated["tank", 27.0, 20e9].real
    assert 1.0 < simulated["tank", 125.0, 20e9].real / nominal < 1.372
    assert 0.745 < simulated["tank", -40.0, 20e9].real / nominal < 1.0


def test_feed_inductance_adds_in_series(tmp_path):
    """lfa and lfb of 20 pH each add 40 pH to the tank spiral's LA to LB inductance at 20 GHz."""
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", tmp_path)
    model = spiral_model.write_model(tmp_path / "spiral.lib")
    bare = instance("X1", "inductor3", {"LA": "a1", "LB": "0", "LC": "c1", "SUB": "0"}, TANK, " pre_layout=0")
    deck = [
        "feed inductance of the spiral model", f'.include "{model}"',
        bare, "V1 a1 0 dc 0 ac 1",
        bare.replace("X1 a1", "X2 a2") + " lfa=20p lfb=20p", "V2 a2 0 dc 0 ac 1",
        ".control", "set num_threads=1", "ac lin 1 20e9 20e9",
        "print imag(-v(a1)/i(v1)) imag(-v(a2)/i(v2))", ".endc", ".end",
    ]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=os.environ | {"PDK": "ihp-sg13g2"}, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.strip().startswith("imag(")]
    assert len(values) == 2, done.stdout[-2000:]
    added = (values[1] - values[0]) / (2 * math.pi * 20e9)
    assert added == pytest.approx(40e-12, rel=0.01, abs=0)
