"""Impulse sensitivity study of the VCO on our own extraction, outside CI.

    python3 benches/vco_isf.py CORNER [--phases N] [--workers N] [--read] [--plot SVG]

At VTUNE 0.25 V it injects charge pulses across the tank, through one side of the pair and into the common source,
each set in a run of its own beside a run without injection, and prints the function at each phase, its rms and
dc, the noise of the tank, the pair and the tail with their effective functions, and L(1 MHz) beside the noise
bench's Leeson figure. It needs the noise bench's run of the same corner in build/signoff/vco/spec/noise/CORNER
(signoff run), and works in build/study/isf/CORNER/.
"""

import argparse
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import noise_hand  # noqa: E402
import vco_study  # noqa: E402
from moorlc import isf, noise  # noqa: E402
from moorlc.measure import DataError  # noqa: E402
from moorlc.netlist import NetlistError, read_instances  # noqa: E402
from moorlc.wiring import node  # noqa: E402

TEMPLATE = ROOT / "benches/vco_isf.sp"
NOISE_RUNS = ROOT / "build/signoff/vco/spec/noise"
STUDY = ROOT / "build/study/isf"
TUNE_V = noise_hand.TUNE_V
POINT = noise_hand.POINT
OFFSET_HZ = 1e6
START_S = 22e-9  # after the slowest corner's start-up (11.9 ns at ss_hot) and its settling
STEP_S = 0.5e-12
CHARGE_C = 1e-15  # about 1 % of q_max
PHASES = 16
MARGIN_CYCLES = 2
STEP_TOLERANCE = 0.05  # of the largest |Gamma|, between the step and half of it
PAIR_FINGERS = 4  # a side
MOS = "sg13_lv_nmos"
PLUS, MINUS = "xdut.tp", "xdut.tn"

# Each site: the nodes that the source joins, so that its charge enters the second
SITES = {
    "tank": ("xdut.tn", "xdut.tp"),
    "pair": ("xdut.tp_pair", "xdut.cs_pair"),  # through the TP side of the pair, drain to source, as its channel noise
    "source": ("0", "xdut.cs"),  # into the common source, as the tail's noise
}
RUNS = {  # name: (site, charge in units of CHARGE_C, step in units of STEP_S)
    "reference": ("tank", 0, 1), "tank": ("tank", 1, 1), "tank_double": ("tank", 2, 1),
    "reference_half": ("tank", 0, 0.5), "tank_half": ("tank", 1, 0.5),
    "pair": ("pair", 1, 1), "source": ("source", 1, 1),
}


class IsfError(Exception):
    pass


# INPUTS

def bench_point(folder, label=POINT):
    """The noise bench's figures at one point, from the table of its post.log."""
    path = folder / "post.log"
    text = noise_hand.read_text(path)
    lines = [line.split() for line in text.splitlines() if line.split()]
    heads = [words for words in lines if words[0] == "point"]
    rows = [words for words in lines if words[0] == label]
    if len(heads) != 1 or len(rows) != 1 or len(rows[0]) != len(heads[0]):
        raise IsfError(f"{path}: no table row for {label} under one header")
    try:
        return {key: float(value) for key, value in zip(heads[0][1:], rows[0][1:])}
    except ValueError:
        raise IsfError(f"{path}: the row for {label} holds a word that is not a number") from None


def pair_sides(vco_text):
    """{'tp': [finger], 'tn': [finger]} of the pair, each finger a device of its own without m."""
    try:
        found = read_instances(vco_text, "vco")
    except NetlistError as error:
        raise IsfError(str(error)) from None
    sides = {"tp": [], "tn": []}
    for item in found:
        if item.model != MOS or len(item.nets) != 4:
            continue
        drain, gate, source = (node(net) for net in item.nets[:3])
        for side, other in (("tp", "tn"), ("tn", "tp")):
            if gate == other and {drain, source} == {side, "cs"}:
                if any(word.lower().startswith("m=") for word in item.words):
                    raise IsfError(f"the pair finger {item.name} carries an m, so its gm is not one finger's")
                sides[side].append(item.name.lower())
    if any(len(names) != PAIR_FINGERS for names in sides.values()):
        raise IsfError(f"pair fingers a side {[len(names) for names in sides.values()]}, where {PAIR_FINGERS} were expected")
    return sides


def gm_vector(name):
    return f"@n.xdut.{name}.{MOS.replace('sg13_', 'nsg13_')}[gm]"


def template(corner, site, stop, saved=()):
    bench = TEMPLATE.read_text()
    plus, minus = SITES[site]
    bench = (bench.replace("@VTUNE@", f"{TUNE_V:g}").replace("@FROM@", plus).replace("@TO@", minus)
             .replace("@STOP@", f"{stop:.6e}").replace("@SAVED@", " ".join(saved)))
    return "\n".join([f"* isf study, {corner}, {site}", *vco_study.header(corner),
                      f".include {ROOT}/build/models/spiral.lib", ".include cells.spice", *bench.splitlines()[1:]]) + "\n"


# RUNS

def plan(figures, phases):
    """The injection times and the stop time of every run."""
    period = 1 / (figures["f0_ghz"] * 1e9)
    times, stop = isf.schedule(START_S, period, phases)
    return times, stop + MARGIN_CYCLES * period


def pulses_of(times):
    return {name: [(at, charge * CHARGE_C) for at in times] if charge else [] for name, (_, charge, _) in RUNS.items()}


def read_all(corner, figures, phases):
    """The waves of a study's finished runs, as run_all gives them, without running them again."""
    times, _ = plan(figures, phases)
    waves = {name: isf.read_run(STUDY / corner / name) for name in RUNS}
    return waves, pulses_of(times), {}


def run_all(corner, cells, figures, sides, phases, workers):
    """{run: waves} and {run: [(time, charge)]}, and the seconds of each run on its one thread."""
    times, stop = plan(figures, phases)
    saved = [gm_vector(name) for names in sides.values() for name in names]
    spiceinit = noise_hand.SPICEINIT.read_text()
    folder = STUDY / corner
    shutil.rmtree(folder, ignore_errors=True)
    pulses, folders = pulses_of(times), {}
    for name, (site, _, step) in RUNS.items():
        text = template(corner, site, stop, saved if name == "reference" else ())
        folders[name] = isf.write_deck(text, folder / name, pulses[name], step * STEP_S, spiceinit)
        (folders[name] / "cells.spice").write_text(cells)

    def timed(name):
        started = time.monotonic()
        waves = isf.ngspice(folders[name])
        return name, waves, time.monotonic() - started

    os.environ["PDK"] = "ihp-sg13g2"
    with ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(timed, RUNS))
    return {name: waves for name, waves, _ in done}, pulses, {name: seconds for name, _, seconds in done}


# FIGURES

def harmonics(phases, values, count=4):
    """[c0, c1, ...] of Gamma = c0 / 2 + sum c_n cos(n phi + theta_n), from samples at phases."""
    found = [2 * isf.cycle_mean(phases, values)]
    for order in range(1, count):
        cosine = 2 * isf.cycle_mean(phases, values * np.cos(order * phases))
        sine = 2 * isf.cycle_mean(phases, values * np.sin(order * phases))
        found.append(math.hypot(cosine, sine))
    return found


def side_gm(waves, names, at):
    """The pair side's gm, the sum of its fingers' |gm|, at the given times, from the reference run."""
    timeline = waves["time"]
    total = np.zeros(len(at))
    for name in names:
        key = gm_vector(name).lower()
        if key not in waves:
            raise IsfError(f"reference: no vector {key}, so the pair's noise-modulating function is unknown")
        total += np.abs(np.interp(at, timeline, waves[key]))
    return total


def device_noise(corner):
    """(gamma of a pair finger at the bench's bias, its 1/f corner in Hz, the tail's current noise density into CS
    at 2 f0 in A^2/Hz, the noise bench's figures)."""
    folder = NOISE_RUNS / corner
    if not folder.is_dir():
        raise IsfError(f"{folder}: no noise bench run at {corner}; run signoff run signoff/vco.toml first")
    kept, libraries, celsius, vdd = noise_hand.run_settings(folder, f"mos_{vco_study.CORNERS[corner][0]}")
    kelvin = celsius + noise.KELVIN
    bench = noise_hand.bench_figures(folder, kelvin, vdd)
    header, vco_lines, elements = noise_hand.read_vco(folder)
    work = STUDY / corner / "device_noise"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    shutil.copy(noise_hand.SPICEINIT, work / ".spiceinit")
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    device = noise_hand.f_check(work, kept, libraries, elements, bench, celsius, kelvin)
    gamma = device["gamma"]
    flicker = noise_hand.LOW_HZ * max(gamma["low"] - gamma["low_thermal"], 0.0) / gamma["low_thermal"]

    # The tail's noise that reaches the common source near 2 f0: each device's output at CS over the node's impedance
    frequency = 2 * bench["carrier_hz"]
    output = noise_hand.run_deck(work, "tail_noise", noise_hand.bench_deck(
        kept + ["icsinj 0 xdut.cs dc 0 ac 1"], "cells.spice", noise_hand.control(
            f"alterparam vt = {TUNE_V}", "reset", "op", "echo @@noise",
            f"noise v(xdut.cs) icsinj lin 1 {frequency:.6e} {frequency:.6e} 1", "print all", "echo @@end")))
    where = work / "tail_noise.log"
    spectra = noise_hand.printed(output, "@@noise", "@@end")
    total_in = noise_hand.need(spectra, "inoise_spectrum", where)
    total_out = noise_hand.need(spectra, "onoise_spectrum", where)
    sources = {name[len("onoise_"):]: value for name, value in spectra.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {name: value for name, value in sources.items()
               if not any(name.startswith((other + "_", other + " ")) for other in sources if other != name)}
    by_name = {element.name: element for element in elements}
    spiral_name = noise_hand.tank_spiral(elements)[1].name
    tail_names = [element.name for element in elements if element.model == "inductor"]
    tail = 0.0
    for name, value in devices.items():
        parts = name.split(".")
        element = by_name.get(parts[2]) if len(parts) > 2 and parts[1] == "xdut" else None
        if noise_hand.group(element, spiral_name, tail_names) == "tail and mirror":
            tail += value ** 2
    if tail <= 0:
        raise IsfError(f"{where}: no noise source of the tail and mirror")
    return gamma["high"], flicker, tail * (total_in / total_out) ** 2, bench, kelvin


def svg_plot(curves, title, width=560, height=300):
    """An SVG of Gamma against phase, one polyline a curve: [(label, colour, phases, values)]."""
    left, right, top, bottom = 50, 150, 30, 40
    values = np.concatenate([curve[3] for curve in curves])
    limit = max(0.5, math.ceil(float(np.max(np.abs(values))) * 4) / 4)
    x = lambda phase: left + (width - left - right) * phase / (2 * math.pi)
    y = lambda value: top + (height - top - bottom) * (limit - value) / (2 * limit)
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" '
             'font-size="11">', "<!-- written by benches/vco_isf.py --plot -->",
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{left}" y="18" font-size="12">{title}</text>']
    for degrees in range(0, 361, 90):
        position = x(math.radians(degrees))
        parts.append(f'<line x1="{position:.1f}" y1="{top}" x2="{position:.1f}" y2="{height - bottom}" stroke="#ddd"/>')
        parts.append(f'<text x="{position:.1f}" y="{height - bottom + 14}" text-anchor="middle">{degrees}</text>')
    for value in (-limit, -limit / 2, 0, limit / 2, limit):
        parts.append(f'<line x1="{left}" y1="{y(value):.1f}" x2="{width - right}" y2="{y(value):.1f}" stroke="#ddd"/>')
        parts.append(f'<text x="{left - 6}" y="{y(value) + 4:.1f}" text-anchor="end">{value:g}</text>')
    parts.append(f'<text x="{(left + width - right) / 2}" y="{height - 8}" text-anchor="middle">phase from the positive '
                 'peak of v(TP) - v(TN), degrees</text>')
    for index, (label, colour, phases, curve) in enumerate(curves):
        order = np.argsort(phases)
        points = " ".join(f"{x(phase):.1f},{y(value):.1f}" for phase, value in zip(phases[order], curve[order]))
        parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        parts += [f'<circle cx="{x(phase):.1f}" cy="{y(value):.1f}" r="2" fill="{colour}"/>'
                  for phase, value in zip(phases, curve)]
        parts.append(f'<text x="{width - right + 10}" y="{top + 16 * index + 10}" fill="{colour}">{label}</text>')
    return "\n".join(parts + ["</svg>", ""])


def study(corner, phases, workers, again=True, plot=None):
    figures = bench_point(NOISE_RUNS / corner)
    extracted = vco_study.EXTRACTED_VCO
    if not extracted.is_file():
        raise IsfError(f"{extracted} is missing: run make first")
    cells = vco_study.subcircuits(extracted.read_text(), str(extracted)).get("vco")
    if cells is None:
        raise IsfError(f"{extracted} holds no subcircuit vco")
    sides = pair_sides(cells)
    gamma_pair, flicker_hz, tail_density, bench, kelvin = device_noise(corner)

    capacitance = bench["conductance_s"] * bench["q"] / (2 * math.pi * bench["f_res_hz"])
    if again:
        waves, pulses, seconds = run_all(corner, cells + "\n", figures, sides, phases, workers)
    else:
        waves, pulses, seconds = read_all(corner, figures, phases)

    main = isf.sensitivity({name: waves[name] for name in ("reference", "tank", "tank_double", "pair", "source")},
                           {name: pulses[name] for name in ("reference", "tank", "tank_double", "pair", "source")},
                           PLUS, MINUS, capacitance)
    half = isf.sensitivity({"reference_half": waves["reference_half"], "tank_half": waves["tank_half"]},
                           {"reference_half": [], "tank_half": pulses["tank_half"]}, PLUS, MINUS, capacitance,
                           reference="reference_half")
    ratio = isf.linearity((main["phases"]["tank"], main["shifts"]["tank"]),
                          (main["phases"]["tank_double"], main["shifts"]["tank_double"]), "tank_double")
    # The two steps' oscillations drift apart by a few degrees before the first injection, so the half step's
    # function is read at the full step's phases
    tank_gamma = main["gammas"]["tank"]
    half_phases, half_values = half["phases"]["tank_half"], half["gammas"]["tank_half"]
    order = np.argsort(half_phases)
    half_gamma = np.interp(main["phases"]["tank"], half_phases[order], half_values[order], period=2 * math.pi)
    step_change = float(np.max(np.abs(half_gamma - tank_gamma)) / np.max(np.abs(tank_gamma)))
    if step_change > STEP_TOLERANCE:
        raise IsfError(f"halving the step moves Gamma by {step_change * 100:.3g} % of its largest, over "
                       f"{STEP_TOLERANCE * 100:g} %")

    q_max = main["q_max_c"]
    tank_phases = main["phases"]["tank"]
    tank_rms = isf.cycle_rms(tank_phases, tank_gamma)
    tank_density = 4 * noise.BOLTZMANN * kelvin * bench["conductance_s"]

    pair_phases, pair_gamma = main["phases"]["pair"], main["gammas"]["pair"]
    times = np.array(sorted(at for at, _ in pulses["pair"]))
    gm = side_gm(waves["reference"], sides["tp"], times)
    effective, gm_peak_density = isf.cyclostationary(pair_gamma, 4 * noise.BOLTZMANN * kelvin * gamma_pair * gm)
    effective_rms = isf.cycle_rms(pair_phases, effective)
    effective_dc = isf.cycle_mean(pair_phases, effective)

    source_phases, source_gamma = main["phases"]["source"], main["gammas"]["source"]
    source_harmonics = harmonics(source_phases, source_gamma)

    # The TN side of the pair is the TP side half a cycle on, so it adds as much again
    contributions = {
        "tank": (tank_rms, tank_density),
        "pair": (effective_rms * math.sqrt(2), gm_peak_density),
        "tail near 2 f0": (source_harmonics[2] / math.sqrt(2), tail_density),
    }
    total = isf.phase_noise_dbc(list(contributions.values()), q_max, OFFSET_HZ)
    each = {name: isf.phase_noise_dbc([part], q_max, OFFSET_HZ) for name, part in contributions.items()}
    leeson_tank = isf.leeson_tank_dbc(kelvin, main["amplitude_v"], 1 / bench["conductance_s"], capacitance,
                                      figures["f0_ghz"] * 1e9, OFFSET_HZ)

    lines = [f"isf {corner}, VTUNE {TUNE_V:g} V, {len(tank_phases)} phases, charge {CHARGE_C * 1e15:g} fC, step "
             f"{STEP_S * 1e12:g} ps, runs in {STUDY / corner}",
             f"tank: C {capacitance * 1e15:.2f} fF across TP and TN (G Q / omega_res of the noise bench), A "
             f"{main['amplitude_v']:.4f} V, q_max {q_max * 1e15:.2f} fC, period {main['period_s'] * 1e12:.3f} ps",
             f"{'phase_deg':>9} {'gamma_tank':>10} {'gamma_pair':>10} {'alpha_pair':>10} {'gamma_source':>12}"]
    order = np.argsort(tank_phases)
    pair_order, source_order = np.argsort(pair_phases), np.argsort(source_phases)
    alpha = np.sqrt(4 * noise.BOLTZMANN * kelvin * gamma_pair * gm / gm_peak_density)
    for index, pair_index, source_index in zip(order, pair_order, source_order):
        lines.append(f"{math.degrees(tank_phases[index]):9.1f} {tank_gamma[index]:10.4f} {pair_gamma[pair_index]:10.4f} "
                     f"{alpha[pair_index]:10.4f} {source_gamma[source_index]:12.4f}")
    lines += [
        f"gamma_tank: rms {tank_rms:.4f}, dc {isf.cycle_mean(tank_phases, tank_gamma):.4f}",
        f"gamma_pair: rms {isf.cycle_rms(pair_phases, pair_gamma):.4f}, effective rms {effective_rms:.4f}, effective dc "
        f"{effective_dc:.4f}",
        f"gamma_source: rms {isf.cycle_rms(source_phases, source_gamma):.4f}, harmonics c0 to c3 "
        + " ".join(f"{value:.4f}" for value in source_harmonics),
        f"linearity: shift at 2q over q, furthest from 2: {ratio:.4f}",
        f"step: halving it moves gamma_tank by {step_change * 100:.2f} % of its largest",
        f"pair finger gamma {gamma_pair:.3f} (kit model at the bench's bias, f_res), pair side gm peak "
        f"{gm.max() * 1e3:.3f} mS, flicker corner {flicker_hz / 1e6:.3g} MHz",
        f"tail into CS at 2 f0: {tail_density:.4g} A^2/Hz; tank 4kTG: {tank_density:.4g} A^2/Hz; pair peak "
        f"4kT gamma gm: {gm_peak_density:.4g} A^2/Hz",
    ]
    lines += [f"L(1 MHz) from the {name}: {value:.2f} dBc/Hz" for name, value in each.items()]
    lines += [
        f"L(1 MHz) from the function: {total:.2f} dBc/Hz; noise bench (Leeson) {figures['pn_1mhz_dbc']:.2f} dBc/Hz; "
        f"Leeson with F = 1 for the tank alone {leeson_tank:.2f} dBc/Hz",
        f"1/f^3 corner from the pair's flicker: {isf.flicker_corner_hz(flicker_hz, effective_dc, effective_rms) / 1e3:.3g} kHz",
    ]
    if plot is not None:
        plot.write_text(svg_plot([("tank", "#1f4e9c", tank_phases, tank_gamma),
                                  ("pair, effective", "#c0392b", pair_phases, effective),
                                  ("common source", "#27864a", source_phases, source_gamma)],
                                 f"Gamma of the extracted VCO, {corner}, VTUNE {TUNE_V:g} V"))
        lines.append(f"plot: {plot}")
    if seconds:
        lines.append("cpu: " + ", ".join(f"{name} {value:.0f} s" for name, value in seconds.items())
                     + f"; {sum(seconds.values()) / 60:.1f} minutes in all, each run on one thread")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/vco_isf.py", description=__doc__.split("\n")[0])
    parser.add_argument("corner", choices=sorted(vco_study.CORNERS))
    parser.add_argument("--phases", type=int, default=PHASES)
    parser.add_argument("--workers", type=int, default=len(RUNS))
    parser.add_argument("--read", action="store_true", help="figures of the runs already in the study's folder")
    parser.add_argument("--plot", type=Path, help="an SVG of the functions against phase")
    args = parser.parse_args(argv)
    try:
        lines = study(args.corner, args.phases, args.workers, again=not args.read, plot=args.plot)
    except (IsfError, DataError, noise_hand.DataError) as error:
        print(f"vco_isf: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
