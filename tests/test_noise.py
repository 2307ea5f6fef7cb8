import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from moorlc import fom, noise
from moorlc.measure import DataError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "vco_noise.sp"

# STAND-IN TANK: tests/cases/noise_tank.spice at 125 C
RTANK, LTANK, CTANK, LOOP_GAIN, CELSIUS, VDD = 685.0, 592.9e-12, 118.9e-15, 1.89, 125.0, 1.2
OMEGA0 = 1 / math.sqrt(LTANK * CTANK)
TANK_Q = RTANK / (OMEGA0 * LTANK)  # 9.70


def stand_in_run(folder, deck=BENCH, **values):
    """Run the bench's deck on the stand-in tank, with the stand-in's parameters changed as given."""
    folder.mkdir(parents=True, exist_ok=True)
    cell = (CASES / "noise_tank.spice").read_text()
    parameters = {"rtank": RTANK, "gloop": LOOP_GAIN, "vlimit": 0.3} | values
    cell = cell.replace(".param rtank=685 gloop=1.89 vlimit=0.3",
                        ".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    if "ctank" in values:
        cell = cell.replace("ctank TP TN 118.9f", f"ctank TP TN {values['ctank']}")
    (folder / "noise_tank.spice").write_text(cell)

    gm = 2 * parameters["gloop"] / parameters["rtank"]
    text = Path(deck).read_text().replace("PAIR_GM", f"{gm!r}")
    title, rest = text.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n.temp {CELSIUS}\n.include noise_tank.spice\n{rest}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder


@pytest.fixture(scope="module")
def tank_run(tmp_path_factory):
    return stand_in_run(tmp_path_factory.mktemp("tank"))


def tank_matches(point):
    """The R16 test: the stand-in's Q equals Rp / (omega0 L) and its F equals 1, each within 1 %."""
    return abs(point["q"] / TANK_Q - 1) < 0.01 and abs(point["noise_factor"] - 1) < 0.01


def patched(patch, source, folder):
    """A copy of a source file with a deliberate test bug applied to it."""
    copy = folder / "copy"
    (copy / Path(source).parent).mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / source, copy / source)
    done = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / source


# TANK

def test_stand_in_tank_gives_its_q_and_no_excess_noise(tank_run):
    points = noise.run_points(tank_run, CELSIUS, VDD)
    assert set(points) == {"vt0", "vt25", "vt120"}
    for point in points.values():
        assert point["q"] == pytest.approx(TANK_Q, rel=0.01)
        assert point["noise_factor"] == pytest.approx(1.0, rel=0.01)
        assert point["conductance_s"] == pytest.approx(1 / RTANK, rel=0.01)
        assert point["loop_gain"] == pytest.approx(LOOP_GAIN, rel=0.01)
        assert point["f_res_hz"] == pytest.approx(OMEGA0 / (2 * math.pi), rel=1e-3)
        assert tank_matches(point)


def test_q_without_its_half_fails(tank_run, tmp_path):
    source = patched("noise_q_doubled.patch", "moorlc/noise.py", tmp_path)
    spec = importlib.util.spec_from_file_location("noise_q_doubled", source)
    copy = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(copy)
    point = copy.run_points(tank_run, CELSIUS, VDD)["vt0"]
    assert point["q"] == pytest.approx(2 * TANK_Q, rel=0.01)
    assert not tank_matches(point)


def test_noise_input_on_one_of_two_sources_fails(tmp_path):
    deck = patched("noise_two_sources.patch", "benches/vco_noise.sp", tmp_path)
    point = noise.run_points(stand_in_run(tmp_path / "run", deck), CELSIUS, VDD)["vt0"]
    assert point["noise_factor"] == pytest.approx(4.0, rel=0.01)
    assert not tank_matches(point)


def test_noise_factor_limit_both_ways(tank_run):
    # F goes as 1 / T, so a temperature read too high makes the tank look quieter than its own loss
    kelvin = CELSIUS + noise.KELVIN
    noise.run_points(tank_run, kelvin / 0.995 - noise.KELVIN, VDD)
    with pytest.raises(DataError, match="under the tank's own loss"):
        noise.run_points(tank_run, kelvin / 0.985 - noise.KELVIN, VDD)


# HAND CASES

def test_leeson_against_hand_calculation():
    # F 2, 300 K, 1 mW, 20 GHz, Q 10: 2 F k T / Psig = 1.65678e-17, f0 / (2 Q 1 MHz) = 1000,
    # so L = 10 log10(1.65678e-17 x 1000001) = -107.807 dBc/Hz
    assert noise.leeson_dbc(2.0, 300.0, 1e-3, 20e9, 10.0) == pytest.approx(-107.807, abs=0.002)
    # FOM at 3 mW: 107.807 + 20 log10(20000) - 10 log10(3) = 107.807 + 86.021 - 4.771
    assert fom.fom_db(20e9, 1e6, -107.807, 3e-3) == pytest.approx(189.057, abs=0.002)


def test_stand_in_figures_against_hand_calculation(tank_run):
    point = noise.run_points(tank_run, CELSIUS, VDD)["vt0"]
    signal = point["swing_v"] ** 2 / RTANK / 2
    hand = 10 * math.log10(2 * 1.380649e-23 * (CELSIUS + 273.15) / signal
                           * (1 + (point["carrier_hz"] / (2 * TANK_Q * 1e6)) ** 2))
    assert point["pn_dbc"] == pytest.approx(hand, abs=0.1)
    # the core's 480 ohm and the 200 uA reference, both from VDD
    assert point["power_w"] == pytest.approx(VDD * (VDD / 480 + 200e-6), rel=0.01)
    assert point["fom_db"] == pytest.approx(-hand + 20 * math.log10(point["carrier_hz"] / 1e6)
                                            - 10 * math.log10(point["power_w"] / 1e-3), abs=0.1)


@pytest.mark.parametrize("temperature", [-1.0, 0.0, math.nan])
def test_leeson_refuses_a_figure_that_is_not_positive(temperature):
    with pytest.raises(DataError):
        noise.leeson_dbc(2.0, temperature, 1e-3, 20e9, 10.0)


# WORST POINT

def figures(pn, fom_db):
    return {"pn_dbc": pn, "fom_db": fom_db, "q": 8.0, "noise_factor": 3.0, "conductance_s": 1.7e-3, "swing_v": 0.8}


@pytest.mark.parametrize("order", [("vt0", "vt25"), ("vt25", "vt0")])
def test_worst_of_unequal_points_in_both_orders(order):
    table = {"vt0": figures(-102.0, 183.0), "vt25": figures(-100.5, 182.5)}
    summary, noisiest, poorest = noise.summary({label: table[label] for label in order})
    assert summary["pn_1mhz_dbc"] == -100.5 and noisiest == "vt25"
    assert summary["fom_db"] == 182.5 and poorest == "vt25"


@pytest.mark.parametrize("order", [("vt0", "vt120"), ("vt120", "vt0")])
def test_worst_phase_noise_and_fom_may_sit_at_different_points(order):
    table = {"vt0": figures(-101.0, 181.0), "vt120": figures(-100.0, 184.0)}
    summary, noisiest, poorest = noise.summary({label: table[label] for label in order})
    assert (summary["pn_1mhz_dbc"], noisiest) == (-100.0, "vt120")
    assert (summary["fom_db"], poorest) == (181.0, "vt0")


def test_no_points_fail():
    with pytest.raises(DataError, match="no tuning points"):
        noise.summary({})


# STOPS

def test_dead_oscillator_stops_the_bench(tmp_path):
    with pytest.raises(DataError, match="does not oscillate"):
        noise.run_points(stand_in_run(tmp_path, gloop=0.5), CELSIUS, VDD)


def test_unsettled_swing_stops_the_bench(tmp_path):
    with pytest.raises(DataError, match="has not settled"):
        noise.run_points(stand_in_run(tmp_path, gloop=1.05), CELSIUS, VDD)


def test_sweep_without_the_resonance_stops_the_bench(tmp_path):
    # 30 fF puts the tank at 37.7 GHz, above the sweep's 30 GHz
    with pytest.raises(DataError, match="no zero"):
        noise.run_points(stand_in_run(tmp_path, ctank="30f"), CELSIUS, VDD)


def test_two_resonances_stop_the_bench():
    frequency = [10e9 + 1e9 * index for index in range(20)]
    susceptance = [-1, -1, -1, -1, -1, 1, 1, 1, 1, 1, -1, -1, -1, -1, -1, 1, 1, 1, 1, 1]
    admittance = [complex(1e-3, value * 1e-3) for value in susceptance]
    with pytest.raises(DataError, match="one resonance"):
        noise.resonance(np.array(frequency), np.array(admittance), "sweep")


def copy_run(source, folder):
    shutil.copytree(source, folder)
    return folder


def cut(name, keep=0.5):
    def damage(folder):
        path = folder / name
        text = path.read_text()
        path.write_text(text[:int(len(text) * keep)])
    return damage


def remove(name):
    def damage(folder):
        (folder / name).unlink()
    return damage


def replace(name, old, new):
    def damage(folder):
        path = folder / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return damage


@pytest.mark.parametrize("damage, message", [
    (remove("noise_vt25.raw"), "can't be read"),
    (remove("ac_vt0.raw"), "can't be read"),
    (remove("tran_vt120.raw"), "each point needs both"),
    (cut("ac_vt25.raw"), "cut short or garbled"),
    (cut("noise_vt0.raw", 0.2), "Values|garbled|cut short"),
    (replace("ac_vt0.raw", "v(xdut.tn)", "v(xdut.tx)"), "no vector v\\(xdut.tn\\)"),
    (replace("noise_vt0.raw", "inoise_spectrum", "onoise_total"), "no vector inoise_spectrum"),
    (replace("noise_vt120.raw", "Values:\n 0\t", "Values:\n 0\tgarbage "), "not a number|garbled|cut short"),
    (replace("run.log", "gm_s_vt25 = ", "gm_s_vt25 = x"), "not a number"),
    (replace("run.log", "gm_s_vt0 = ", "gm_vt0 = "), "each point needs both"),
], ids=["no noise", "no ac", "no tran", "ac cut", "noise cut", "no tank node", "no noise vector",
        "garbled value", "garbled gm", "no gm"])
def test_bad_run_fails(tank_run, tmp_path, damage, message):
    folder = copy_run(tank_run, tmp_path / "run")
    damage(folder)
    with pytest.raises(DataError, match=message):
        noise.run_points(folder, CELSIUS, VDD)


def test_post_script_fails_without_the_corner(tank_run, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert noise.main([str(tank_run)]) == 1
    assert "SIGNOFF_TEMP is not set" in capsys.readouterr().err


def test_post_script_prints_both_rows(tank_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", str(CELSIUS))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert noise.main([str(tank_run)]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}
    assert {"pn_1mhz_dbc", "fom_db", "q_vt25", "f_noise_vt25", "g_ms_vt25", "a_v_vt25"} <= set(printed)
    assert all("=" not in line for line in lines if " = " not in line)
