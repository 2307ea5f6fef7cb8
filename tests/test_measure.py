import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from moorlc import measure
from moorlc.measure import DataError

CASES = Path(__file__).parent / "cases"

STEP = 0.5e-12
LENGTH = 10e-9
FREQUENCY = 20e9
KICK = measure.KICK_V
KICK_END = measure.KICK_WINDOW_S
BIAS = 200e-6

# Vectors that the stand-in vco in measure_cells.spice needs, placed by measure_run.sp
QUIET = {"v(vdd)": 1.2, "v(outp)": 1.0, "v(xdut.tail)": 0.1, "v(xdut.x1.gate)": 0.5, "i(vdd)": -3e-3}


def steady(amplitude, frequency=FREQUENCY):
    return lambda time: amplitude * np.sin(2 * math.pi * frequency * time)


def raw_text(vectors):
    """An ngspice ASCII raw file of one transient plot; vectors maps name to samples, time first."""
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") or name.endswith("#branch")
             else "voltage" for name in names]
    lines = ["Title: * tran bench stand-in", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for index, row in enumerate(table):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def point(difference, length=LENGTH, time=None, kick=0.9 * KICK, step=0.0, disturbance=None, **nets):
    """Vectors of one tuning point about 0.6 V. IBIAS steps to 200 uA at step, the tank then rings from the
    kick at 20 GHz for 0.1 ns, and from there on its differential voltage is difference of the time since.
    A disturbance, a function of the time from 0, is added across the tank. The other nets are constant
    unless given as arrays or functions."""
    time = np.linspace(0, length, round(length / STEP) + 1) if time is None else time
    since = time - step
    ring = kick * np.cos(2 * math.pi * FREQUENCY * since)
    tank = np.where(since < 0, 0.0, np.where(since <= KICK_END * (1 + 1e-9), ring, difference(since - KICK_END)))
    if disturbance is not None:
        tank = tank + disturbance(time)
    vectors = {"time": time, "v(xdut.tp)": 0.6 + tank / 2, "v(xdut.tn)": 0.6 - tank / 2,
               "i(vibias)": np.where(since < 0, 0.0, BIAS)}
    for name, value in (QUIET | nets).items():
        value = value(time) if callable(value) else value
        vectors[name] = np.broadcast_to(np.asarray(value, dtype=float), time.shape)
    return vectors


def run_folder(folder, points):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "measure_cells.spice", folder / "cells.spice")
    shutil.copy(CASES / "measure_run.sp", folder / "run.sp")
    for label, vectors in points.items():
        (folder / f"tran_{label}.raw").write_text(raw_text(vectors))
    return folder


def printed(folder, capsys):
    assert measure.main([str(folder)]) == 0, capsys.readouterr().err
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


def single(folder, difference, **keywords):
    """Figures of one tuning point, before the worst is taken across points."""
    run_folder(folder, {"vt060": point(difference, **keywords)})
    return measure.point_figures(folder / "tran_vt060.raw", measure.run_devices(folder))


def triangle(apex, height, half_width, base):
    return lambda time: base + height * np.clip(1 - np.abs(time - apex) / half_width, 0, None)


# READING

def test_netlist_names_every_device_as_ngspice_does():
    cells, nets = measure.read_cells(CASES / "measure_cells.spice")
    nodes, deck_nets = measure.read_instance(CASES / "measure_run.sp")
    assert nodes == ["vdd", "0", "vtune", "ibias", "outp", "outn"]
    assert measure.devices(cells, nets | deck_nets, nodes) == [
        ("xdut.xm1", {"d": "xdut.tp", "g": "xdut.tn", "s": "xdut.tail", "b": "0"}),
        ("xdut.xm2", {"d": "xdut.tn", "g": "xdut.tp", "s": "xdut.tail", "b": "0"}),
        ("xdut.x1.xp1", {"d": "outp", "g": "xdut.x1.gate", "s": "vdd", "b": "vdd"}),
    ]


def test_vector_names_in_any_case_and_spelling(tmp_path):
    vectors = point(steady(0.8))
    renamed = {{"v(xdut.tp)": "XDUT.TP", "v(xdut.tn)": "V(xDut.Tn)", "i(vdd)": "vdd#branch"}.get(name, name): value
               for name, value in vectors.items()}
    path = tmp_path / "tran_vt000.raw"
    path.write_text(raw_text(renamed))
    waves = measure.read_raw(path)
    assert waves["v(xdut.tp)"] == pytest.approx(vectors["v(xdut.tp)"])
    assert waves["v(xdut.tn)"] == pytest.approx(vectors["v(xdut.tn)"])
    assert waves["i(vdd)"] == pytest.approx(vectors["i(vdd)"])


def test_raw_header_is_read_for_both_plots(tmp_path):
    path = tmp_path / "tran_vt000.raw"
    path.write_text(raw_text({"time": [0.0, 1e-12], "v(tp)": [0.1, 0.2], "vdd#branch": [1e-3, 2e-3]}))
    header, variables, points, body = measure.read_raw_header(path)
    assert header["Flags"] == "real" and points == 2
    assert variables == [("time", "time"), ("v(tp)", "voltage"), ("vdd#branch", "current")]
    assert body.split()[:2] == ["0", "0.000000000000000e+00"]


@pytest.mark.parametrize("change, message", [
    (("No. Points: 2", "No. Points: two"), "no number of variables or points"),
    (("No. Variables: 3", "No. Variables: 4"), "3 variables listed, where the header gives 4"),
    (("\t1\tv(tp)\tvoltage", "\t1\tv(tp)"), "garbled variable line"),
    (("Values:\n", "Valeurs:\n"), "no 'Values:' line"),
])
def test_garbled_raw_header_fails(tmp_path, change, message):
    text = raw_text({"time": [0.0, 1e-12], "v(tp)": [0.1, 0.2], "vdd#branch": [1e-3, 2e-3]})
    assert change[0] in text
    path = tmp_path / "tran_vt000.raw"
    path.write_text(text.replace(*change))
    with pytest.raises(DataError, match=message):
        measure.read_raw_header(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(DataError, match="can't be read"):
        measure.read_raw_header(tmp_path / "tran_vt000.raw")


def test_raw_file_that_ngspice_writes(tmp_path):
    # Sources of 0.6 +- 0.3 V at 20 GHz on the tank from 0.11 ns, 0.1 mV apart for 20 ps from 0 as the kick; 1.2 V into 400 ohm
    # and into 1 kohm with 1 pF to ground.
    # Core current over 3 to 5 ns: 3 mA + 1.2 mA (e^-3 - e^-5) / 2 = 3.0258 mA.
    # Stress: the gate of XM3 is the RC node, 1.2 (1 - e^-5) = 1.1919 V at 5 ns.
    shutil.copy(CASES / "measure_ngspice.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "measure_ngspice_cells.spice", tmp_path / "cells.spice")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]

    waves = measure.read_raw(tmp_path / "tran_vt000.raw")
    assert {"time", "v(xdut.tp)", "v(xdut.tn)", "v(xdut.x1.mid)", "i(vdd)", "v(vdd)"} <= set(waves)
    time = waves["time"]
    assert time[-1] == pytest.approx(5e-9, rel=1e-6, abs=0)
    assert np.interp(1e-9, time, waves["v(xdut.x1.mid)"]) == pytest.approx(1.2 * (1 - math.exp(-1)), rel=2e-3)

    figures, _ = measure.measure(tmp_path)
    assert figures["f_min_ghz"] == pytest.approx(20, rel=1e-5)
    assert figures["swing_vpk"] == pytest.approx(0.6, rel=2e-3)
    assert figures["startup_ns"] == pytest.approx(0.1225, abs=1e-3)
    assert figures["core_ma"] == pytest.approx(3 + 1.2 * (math.exp(-3) - math.exp(-5)) / 2, rel=1e-3)
    assert figures["stress_v"] == pytest.approx(1.2 * (1 - math.exp(-5)), rel=1e-3)


# FIGURES OF ONE POINT

def test_normal_start_against_hand_calculation(tmp_path):
    # From the end of the kick, 1e-4 e^(t / 0.5 ns) reaches 0.9 x 0.8 V at 0.5 ns x ln(7200) = 4.4409 ns, between
    # the half-cycle peaks at 4.4375 ns (0.715 V) and 4.4625 ns (0.752 V), so the first peak at 90 % is the one
    # at 0.1 + 4.4625 ns from the step. It saturates at 0.8 V from 4.49 ns, so both 2 ns windows hold 0.8 V.
    figures = single(tmp_path, lambda time: np.minimum(KICK * np.exp(time / 0.5e-9), 0.8) * steady(1)(time))
    assert figures["startup_s"] == pytest.approx(4.5625e-9, abs=1e-13)
    assert figures["settled"]
    assert figures["frequency_hz"] == pytest.approx(20e9, rel=1e-6)
    assert figures["swing_v"] == pytest.approx(0.8, rel=1e-9)
    assert figures["core_a"] == pytest.approx(3e-3)
    # Each of the pair sees |Vgs| = 0.6 + 0.4 - 0.1 V on its gate's peak
    assert figures["stress_v"] == pytest.approx(0.9, rel=1e-9)
    assert figures["stress_at"] in ("xdut.xm1 |Vgs|", "xdut.xm2 |Vgs|")


def test_kick_that_only_decays(tmp_path):
    figures = single(tmp_path, lambda time: KICK * np.exp(-time / 0.3e-9) * steady(1)(time))
    assert figures["swing_v"] < 1e-15
    assert figures["startup_s"] == pytest.approx(LENGTH, rel=1e-6, abs=0)
    assert figures["frequency_hz"] == 0


def test_tank_still_growing_at_the_end(tmp_path):
    # 1e-4 e^(t / 1.2 ns) from the end of the kick grows 5.3 times over the last 2 ns. The swing is the mean of
    # the last two peaks, 9.8625 and 9.8875 ns after the end of the kick.
    figures = single(tmp_path, lambda time: KICK * np.exp(time / 1.2e-9) * steady(1)(time))
    last_peaks = KICK * (math.exp(9.8625 / 1.2) + math.exp(9.8875 / 1.2)) / 2
    assert figures["swing_v"] == pytest.approx(last_peaks, rel=1e-6)
    assert not figures["settled"]
    assert figures["startup_s"] == pytest.approx(LENGTH, rel=1e-6, abs=0)


@pytest.mark.parametrize("ratio, settled", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_settling_limit_both_ways(tmp_path, ratio, settled):
    # 0.5 V up to 8 ns, then 0.5 V x ratio; a settled run starts at its first peak, a quarter period after the kick.
    figures = single(tmp_path, lambda time: np.where(time < 8e-9 - KICK_END, 0.5, 0.5 * ratio) * steady(1)(time))
    assert figures["swing_v"] == pytest.approx(0.5 * ratio)
    assert figures["settled"] == settled
    assert figures["startup_s"] == pytest.approx(112.5e-12 if settled else LENGTH, rel=1e-6, abs=0)


@pytest.mark.parametrize("swing, alive", [(0.0101, True), (0.0099, False)])
def test_swing_limit_of_a_hundred_kicks(tmp_path, swing, alive):
    figures = single(tmp_path, steady(swing))
    assert figures["settled"]
    assert figures["startup_s"] == pytest.approx(112.5e-12 if alive else LENGTH, rel=1e-6, abs=0)
    assert figures["frequency_hz"] == (pytest.approx(20e9) if alive else 0)


def test_core_current_sign_and_time_weighting(tmp_path):
    # 2 mA to 9 ns on 0.5 ps steps, 4 mA after on 10 ps steps: 3 mA over the last 2 ns by time,
    # where a mean of the samples would give 2.1 mA. The step itself spans one 0.5 ps interval, worth 0.25 uA.
    time = np.concatenate((np.arange(0, 18000) * STEP, 9e-9 + np.arange(0, 101) * 10e-12))
    current = lambda time: np.where(time < 9e-9, -2e-3, -4e-3)
    weighted = single(tmp_path / "weighted", steady(0.8), time=time, **{"i(vdd)": current})
    assert weighted["core_a"] == pytest.approx(3e-3, abs=3e-7)
    sinking = single(tmp_path / "sinking", steady(0.8), **{"i(vdd)": 3e-3})
    assert sinking["core_a"] == pytest.approx(-3e-3)


def test_stress_against_hand_calculation(tmp_path):
    # In the window OUTP rises to 2.0 V at 9.3 ns, so XP1 (gate 0.5 V, drain OUTP) sees |Vgd| = 1.5 V.
    # TAIL falls to -1.5 V at 5 ns and at 7.98 ns, so the pair sees up to 2.5 V before the window only.
    tail = lambda time: (triangle(5e-9, -1.6, 10e-12, 0.1)(time) + triangle(7.98e-9, -1.6, 10e-12, 0.1)(time) - 0.1)
    figures = single(tmp_path, steady(0.8), **{"v(outp)": triangle(9.3e-9, 1.0, 20e-12, 1.0), "v(xdut.tail)": tail})
    assert figures["stress_v"] == pytest.approx(1.5, rel=1e-9)
    assert figures["stress_at"] == "xdut.x1.xp1 |Vgd|"


@pytest.mark.parametrize("ratio", [0.999, 0.201])
def test_kick_inside_its_bounds(tmp_path, ratio):
    figures = single(tmp_path, steady(0.8), kick=ratio * KICK)
    assert figures["swing_v"] == pytest.approx(0.8)
    assert figures["kick_v"] == pytest.approx(ratio * KICK, rel=1e-3)


@pytest.mark.parametrize("ratio, message", [(1.001, "over the 0.1 mV kick"), (0.199, "kick did not reach the tank"),
                                            (-1.0, "kick did not reach the tank as the deck places it")])
def test_kick_outside_its_bounds(tmp_path, ratio, message):
    with pytest.raises(DataError, match=message):
        single(tmp_path, steady(0.8), kick=ratio * KICK)


def test_startup_counts_from_the_ibias_step(tmp_path):
    # The hand case of the normal start, 1 ns later: the same start-up from the step, and an unsettled
    # run reports its length less the step.
    figures = single(tmp_path / "start", lambda time: np.minimum(KICK * np.exp(time / 0.5e-9), 0.8) * steady(1)(time),
                     step=1e-9)
    assert figures["startup_s"] == pytest.approx(4.5625e-9, abs=1e-13)
    assert figures["step_s"] == pytest.approx(1e-9, rel=1e-6, abs=0)
    growing = single(tmp_path / "growing", lambda time: KICK * np.exp(time / 1.2e-9) * steady(1)(time), step=1e-9)
    assert growing["startup_s"] == pytest.approx(LENGTH - 1e-9, rel=1e-6, abs=0)


def test_kick_is_judged_after_the_step(tmp_path):
    # 0.2 mV of the simulator's start before the step is not the kick; the same 0.2 mV after the step is.
    bump = lambda at: lambda time: np.where((time > at + 0.03e-9) & (time < at + 0.05e-9), 2 * KICK, 0.0)
    quiet = single(tmp_path / "before", steady(0.8), step=1e-9, disturbance=bump(0.3e-9))
    assert quiet["swing_v"] == pytest.approx(0.8)
    with pytest.raises(DataError, match=r"reaches 0.2\d* mV .* over the 0.1 mV kick"):
        single(tmp_path / "after", steady(0.8), step=1e-9, disturbance=bump(1e-9))


def kick_run(folder, deck):
    for name in (deck, "kick_tank.spice"):
        shutil.copy(CASES / name, folder / name)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    return measure.read_raw(folder / "kick.raw")


def test_kick_held_by_an_ic_stores_a_current(tmp_path):
    # The bench's kick up to step 9 on a stand-in tank: 0.1 mV across its 0.73 ohm drives 137 uA through the
    # spiral, which rings at 137 uA x sqrt(580 pH / 119 fF) = 9.6 mV, less its loss, and is refused.
    waves = kick_run(tmp_path, "kick_ic.sp")
    assert waves["i(l.xdut.l1)"][0] == pytest.approx(-1e-4 / 0.73, rel=1e-3)
    difference = waves["v(xdut.tp)"] - waves["v(xdut.tn)"]
    assert difference[0] == pytest.approx(KICK, rel=1e-6)
    with pytest.raises(DataError, match="reaches 8.* mV .* over the 0.1 mV kick"):
        measure.check_kick(waves["time"], difference, 0.0, "kick_ic")


def test_kick_from_a_charge_pulse(tmp_path):
    # 4 aC on the stand-in's 119 fF gives 0.0336 mV by hand; the 700 ohm and the ringing during the 3 ps
    # pulse take a little off. No current flows in the spiral at t = 0.
    waves = kick_run(tmp_path, "kick_pulse.sp")
    assert abs(waves["i(l.xdut.l1)"][0]) < 1e-12
    peak = measure.check_kick(waves["time"], waves["v(xdut.tp)"] - waves["v(xdut.tn)"], 0.0, "kick_pulse")
    assert peak == pytest.approx(4e-18 / 119e-15, rel=0.05)


# FIGURES ACROSS POINTS

@pytest.mark.parametrize("order", ["low first", "high first"])
def test_worst_of_unequal_points_in_both_orders(tmp_path, order, capsys):
    # 18 and 22 GHz give 200 x 4 / 40 = 20 %. Steady sines start at their first peak, a quarter period after
    # the kick: 0.1 ns + 13.889 ps at 18 GHz. The pair's |Vgs| is 0.5 V plus half the swing: 0.85 V at 0.7 V swing.
    low = point(steady(0.70, 18e9), **{"i(vdd)": -3e-3})
    high = point(steady(0.65, 22e9), **{"i(vdd)": -5e-3})
    first, second = (low, high) if order == "low first" else (high, low)
    figures = printed(run_folder(tmp_path, {"vt000": first, "vt120": second}), capsys)
    assert figures["f_min_ghz"] == pytest.approx(18, rel=1e-5)
    assert figures["f_max_ghz"] == pytest.approx(22, rel=1e-5)
    assert figures["range_pct"] == pytest.approx(20, rel=1e-4)
    assert figures["swing_vpk"] == pytest.approx(0.65, rel=1e-5)
    assert figures["core_ma"] == pytest.approx(5)
    assert figures["startup_ns"] == pytest.approx(0.1 + 1 / 18e9 / 4 * 1e9, abs=5e-4)
    assert figures["stress_v"] == pytest.approx(0.85, rel=1e-5)
    assert figures["freq_ghz_vt000"] == pytest.approx(18 if order == "low first" else 22, rel=1e-5)


def test_swing_just_under_the_row(tmp_path, capsys):
    figures = printed(run_folder(tmp_path, {"vt000": point(steady(0.599))}), capsys)
    assert figures["swing_vpk"] == 0.599 and figures["swing_vpk"] < 0.6
    assert figures["swing_v_vt000"] == 0.599


@pytest.mark.parametrize("order", ["dead first", "dead last"])
def test_dead_point_gives_figures(tmp_path, capsys, order):
    dead = point(lambda time: KICK * np.exp(-time / 0.3e-9) * steady(1)(time))
    labels = ("vt000", "vt120") if order == "dead first" else ("vt120", "vt000")
    figures = printed(run_folder(tmp_path, {labels[0]: dead, labels[1]: point(steady(0.8))}), capsys)
    # No band and no range: a dead point has no frequency
    assert not {"f_min_ghz", "f_max_ghz", "range_pct"} & set(figures)
    assert figures[f"freq_ghz_{labels[0]}"] == 0 and figures[f"freq_ghz_{labels[1]}"] == pytest.approx(20)
    assert figures["startup_ns"] == pytest.approx(10)
    assert figures[f"startup_ns_{labels[1]}"] == pytest.approx(0.1125)


# BAD RUNS

def remove(pattern):
    def damage(folder):
        for path in folder.glob(pattern):
            path.unlink()
    return damage


def edit(name, change):
    def damage(folder):
        path = folder / name
        path.write_text(change(path.read_text()))
    return damage


def rewrite(**keywords):
    def damage(folder):
        (folder / "tran_vt000.raw").write_text(raw_text(point(steady(0.8), **keywords)))
    return damage


def without(name):
    def damage(folder):
        vectors = point(steady(0.8))
        del vectors[name]
        (folder / "tran_vt000.raw").write_text(raw_text(vectors))
    return damage


@pytest.mark.parametrize("damage, message", [
    (remove("tran_*.raw"), "no tran_"),
    (edit("tran_vt000.raw", lambda text: text[:text.rindex("\n", 0, len(text) // 2) + 1]), "cut short"),
    (edit("tran_vt000.raw", lambda text: text.replace("\t1.200000000000000e+00", "\t1.2.0", 1)), "not a number"),
    (edit("tran_vt000.raw", lambda text: text.replace("\t1.200000000000000e+00", "\tnan", 1)), "not finite"),
    (edit("tran_vt000.raw", lambda text: text.replace("Values:", "Binary:")), "binary"),
    (edit("tran_vt000.raw", lambda text: text + text), "more than one plot"),
    (without("v(xdut.tn)"), r"no vector v\(xdut.tn\)"),
    (without("i(vdd)"), r"no vector i\(vdd\)"),
    (without("v(xdut.x1.gate)"), r"no vector v\(xdut.x1.gate\)"),
    (rewrite(length=3.9e-9), "shorter than"),
    (rewrite(length=9.9e-9), "stopped early"),  # 'timestep too small' leaves a short raw file
    (edit("run.sp", lambda text: text.replace("tran 0.5p 10n", "op")), "0 tran stop times"),
    (edit("run.sp", lambda text: text.replace("tran 0.5p 10n", "tran 0.5p 10n\ntran 0.5p 20n")), "2 tran stop times"),
    (edit("run.sp", lambda text: text.replace("tran 0.5p 10n", "tran 0.5p ten")), "not a number"),
    (edit("run.sp", lambda text: text.replace("tran 0.5p 10n", "tran 0.5p")), "no stop time"),
    (rewrite(kick=0), "kick did not reach the tank"),
    (rewrite(kick=-KICK), "kick did not reach the tank"),  # the deck raises tp, never tn
    (without("i(vibias)"), r"no vector i\(vibias\)"),
    (rewrite(**{"i(vibias)": 0.0}), "never stepped"),
    (rewrite(step=6.5e-9), "less than the 4 ns"),
    (remove("cells.spice"), "can't be read"),
    (remove("run.sp"), "can't be read"),
    (edit("cells.spice", lambda text: (CASES / "measure_no_vco.spice").read_text()), "no subcircuit vco"),
    (edit("cells.spice", lambda text: text.replace("sg13_lv_", "sg13_hv_")), "no sg13_lv_nmos"),
    (edit("cells.spice", lambda text: text.replace("X1 OUTP VDD buffer", "X1 OUTP buffer")), "1 nodes"),
    (edit("run.sp", lambda text: text.replace("xdut ", "xvco ")), "0 instances named xdut"),
])
def test_bad_run_prints_no_figure(tmp_path, capsys, damage, message):
    folder = run_folder(tmp_path, {"vt000": point(steady(0.8))})
    damage(folder)
    assert measure.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert captured.err.startswith("measure: ")
    with pytest.raises(DataError, match=message):
        measure.measure(folder)


@pytest.mark.parametrize("text, value", [("30n", 30e-9), ("2.5p", 2.5e-12), ("1e-8", 1e-8), ("10ns", 10e-9),
                                         ("1meg", 1e6), ("3m", 3e-3)])
def test_spice_numbers(text, value):
    assert measure.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


def test_run_that_reaches_the_stop_time(tmp_path):
    # The stand-in deck stops at 10 ns, and a point of exactly that length passes.
    folder = run_folder(tmp_path, {"vt000": point(steady(0.8), length=10e-9)})
    assert measure.deck_stop(folder / "run.sp") == pytest.approx(10e-9, rel=1e-6, abs=0)
    assert measure.run_points(folder)["vt000"]["length_s"] == pytest.approx(10e-9, rel=1e-6, abs=0)


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, {"vt000": point(steady(0.8))})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main([]) == 0
    assert "swing_vpk = 0.8" in capsys.readouterr().out.splitlines()


def test_main_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main([]) == 2
    assert measure.main(["a", "b"]) == 2
    assert "=" not in capsys.readouterr().out
