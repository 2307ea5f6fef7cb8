import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from moorlc import cp_long, measure, noise

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "signoff/vco.toml"
VALUES = Path("signoff/vco/spec/values.csv")
SIGNOFF_TRAN = Path("signoff/vco/spec/tran")
SIGNOFF_NOISE = Path("signoff/vco/spec/noise")
SCHEMATIC_TRAN = Path("signoff/vco_schematic/spec/tran")
WHOLE = Path("study/vco")
CP_LONG = Path("study/cp_long")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CP_LABELS = {"tt": "tt27", "ss_cold": "ss-40", "ss_hot": "ss125", "ff_cold": "ff-40", "ff_hot": "ff125"}
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
LOADS = ("load_p", "load_n")
LOAD_OHMS = 50.0
WORKERS = 3

# The second estimate of the VCO sizing note, Impulse sensitivity, at the noise bench's noisiest point, with the noise
# bench's own figure of that run, which ties the estimate to the sizes it was made on
ISF_DBC = {"tt": -102.32, "ss_hot": -100.04}
ISF_BENCH_DBC = {"tt": -102.31, "ss_hot": -100.53}
ISF_TUNE_V = 0.25
ISF_RUN = "python3 benches/vco_isf.py CORNER --workers 3 on f69ae82's sources"
OFFSETS_HZ = np.logspace(4, 8, 81)

# The schematic's band (f_min, f_max in GHz) while the spiral model held no oxide and substrate network, copied
# from the post.log of each corner of that run on 8e6b5e1, whose spiral model the present sources no longer hold
SCHEMATIC_BEFORE_GHZ = {
    "tt": (20.4542, 25.228),
    "ss_cold": (20.7194, 25.5551),
    "ss_hot": (20.7799, 25.5819),
    "ff_cold": (20.0675, 24.8337),
    "ff_hot": (20.159, 24.8874),
}
SCHEMATIC_BEFORE_RUN = "`signoff sim signoff/vco.toml tran --schematic` at the five corners on 8e6b5e1's sources"
LEESON_SLACK_DB = 0.05  # the noise bench's table is rounded to 0.01 dB and three decimals

DPI = 80
SIZE_IN = (6.4, 4.0)
GENERATED = "python3 -m moorlc.datasheet"


class DataError(Exception):
    pass


# SPECIFICATION
def read_spec(path=SPEC):
    """(corners, rows) of a sign-off configuration and the file it includes, the included file's first."""
    path = Path(path)
    try:
        top = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DataError(f"{path}: can't be read ({error})") from None
    parts = []
    if "include" in top:
        included = ROOT / top["include"]
        try:
            parts.append(tomllib.loads(included.read_text()))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DataError(f"{included}: can't be read ({error})") from None
    parts.append(top)
    corners = {corner["name"]: corner for part in parts for corner in part.get("corner", [])}
    rows = [row for part in parts for row in part.get("spec", [])]
    for row in rows:
        if ("min" in row) == ("max" in row):
            raise DataError(f"{path}: row {row.get('name')!r} needs exactly one of min and max")
    return corners, rows


def read_values(path):
    """{row: [(where, value, unit)]} from sign-off's values.csv, in the file's order."""
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise DataError(f"{path}: can't be read ({error.strerror or error})") from None
    if not lines:
        raise DataError(f"{path}: the file is empty")
    if lines[0] != VALUES_HEADER:
        raise DataError(f"{path}: the header is {','.join(lines[0])!r}, where {','.join(VALUES_HEADER)!r} was expected")
    values = {}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(VALUES_HEADER):
            raise DataError(f"{path}, line {number}: {len(words)} fields, where {len(VALUES_HEADER)} were expected")
        try:
            value = float(words[2])
        except ValueError:
            raise DataError(f"{path}, line {number}: {words[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{path}, line {number}: {words[2]!r} is not finite")
        values.setdefault(words[0], []).append((words[1], value, words[3]))
    if not values:
        raise DataError(f"{path}: no values")
    return values


def limit(row):
    return row["max"] if "max" in row else row["min"]


def worst(row, entries):
    """(where, value): the greatest value of a row with a maximum, the least of one with a minimum, the first
    of equal values."""
    if not entries:
        raise DataError(f"row {row['name']}: no values")
    chosen = entries[0]
    for entry in entries[1:]:
        if ("max" in row and entry[1] > chosen[1]) or ("min" in row and entry[1] < chosen[1]):
            chosen = entry
    return chosen[0], chosen[1]


def margin(row, value):
    """How far value lies inside the row's limit, negative outside it."""
    return row["max"] - value if "max" in row else value - row["min"]


def number(value):
    return f"{value:.5g}"


def spec_table(rows, values, cell):
    """Markdown lines of every row of a cell: limit, worst figure, where, margin and status."""
    chosen = [row for row in rows if row.get("cell") == cell]
    if not chosen:
        raise DataError(f"the specification has no row of cell {cell}")
    lines = ["| Row | Requirement | Limit | Worst | Where | Margin | Status |", "|---|---|---|---|---|---|---|"]
    for row in chosen:
        if row["name"] not in values:
            raise DataError(f"row {row['name']}: values.csv holds no value of it")
        where, value = worst(row, values[row["name"]])
        unit = row.get("unit", "")
        spare = margin(row, value)
        share = ""
        if limit(row) and not unit.startswith("dB"):  # a share of a logarithmic limit means nothing
            share = f" ({100 * spare / abs(limit(row)):.3g} %)"
        status = "met" if spare >= 0 else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        bound = ("at most " if "max" in row else "at least ") + f"{number(limit(row))} {unit}".strip()
        about = row.get("about", "").replace("|", "\\|")
        spare_unit = "dB" if unit.startswith("dB") else unit  # a difference of two dBc/Hz figures is in dB
        lines.append(f"| `{row['name']}` | {about} | {bound} | {number(value)} {unit} | {where} | "
                     f"{spare:.4g} {spare_unit}{share} | {status} |".replace("  |", " |"))
    return lines


# TUNING POINTS
def fundamental_dbm(time, volts, hertz, stop, span=measure.WINDOW_S, ohms=LOAD_OHMS):
    """Power into ohms of the fundamental of volts at hertz, over the whole cycles that end at stop within span."""
    cycles = math.floor(span * hertz)
    if cycles < 1:
        raise DataError(f"{span * 1e9:g} ns holds no whole cycle at {hertz / 1e9:g} GHz")
    start = stop - cycles / hertz
    if start < time[0]:
        raise DataError(f"the samples start at {time[0] * 1e9:g} ns, after the window's start at {start * 1e9:g} ns")
    times, samples = measure.window(time, volts, start, stop)
    phase = 2 * math.pi * hertz * times
    length = stop - start
    cosine = 2 / length * np.trapezoid(samples * np.cos(phase), times)
    sine = 2 / length * np.trapezoid(samples * np.sin(phase), times)
    watts = (cosine ** 2 + sine ** 2) / (2 * ohms)
    if watts <= 0:
        raise DataError("no power at the fundamental")
    return 10 * math.log10(watts / 1e-3)


def tune_of(path):
    found = re.fullmatch(r"tran_vt(\d+)\.raw", Path(path).name)
    if not found:
        raise DataError(f"{path}: the name does not give the tuning voltage (tran_vtNNN.raw)")
    return int(found.group(1)) / 100


def point_figures(path):
    """VTUNE, frequency, differential swing and fundamental power into each 50 ohm load of one raw file."""
    waves = measure.read_raw(path)
    time = waves["time"]
    stop = float(time[-1])
    if stop < measure.SHORTEST_RUN_S:
        raise DataError(f"{path}: the run is {stop * 1e9:g} ns long")
    plus, minus = (measure.vector(waves, f"v({measure.INSTANCE}.{net})", path) for net in measure.TANK_NETS)
    difference = plus - minus
    start = stop - measure.WINDOW_S
    hertz = measure.frequency(time, difference, start, stop)
    if hertz <= 0:
        raise DataError(f"{path}: no oscillation in the last {measure.WINDOW_S * 1e9:g} ns")
    powers = [fundamental_dbm(time, measure.vector(waves, f"v({load})", path), hertz, stop) for load in LOADS]
    return {"tune_v": tune_of(path), "frequency_hz": hertz, "swing_v": measure.swing(time, difference, start, stop),
            "power_dbm": powers}


def tuning_files(build, source):
    """{corner: [raw files]} of the six-point long form (whole) or of sign-off's tran bench (signoff)."""
    found = {}
    for corner in CORNERS:
        if source == "whole":
            files = sorted((build / WHOLE).glob(f"whole_{corner}_vt*/tran_vt*.raw"))
        else:
            files = sorted((build / SIGNOFF_TRAN / corner).glob("tran_vt*.raw"))
        if len(files) < 2:
            raise DataError(f"{build}: {len(files)} tuning points of {source} at {corner}, where at least 2 are needed")
        found[corner] = files
    return found


def tuning_points(files, workers=WORKERS):
    """{corner: [figures]} in rising VTUNE."""
    paths = [path for corner in files for path in files[corner]]
    with ProcessPoolExecutor(workers) as pool:
        figures = dict(zip(paths, pool.map(point_figures, paths)))
    return {corner: sorted((figures[path] for path in files[corner]), key=lambda point: point["tune_v"])
            for corner in files}


def signoff_frequencies(path):
    """{VTUNE: GHz} that sign-off's tran post.log gives (freq_ghz_vtNNN = value)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: can't be read ({error.strerror or error})") from None
    found = {int(tune) / 100: float(value) for tune, value in re.findall(r"^freq_ghz_vt(\d+) = (\S+)$", text, re.M)}
    if not found:
        raise DataError(f"{path}: no freq_ghz_vtNNN figure")
    return found


def tran_band(path):
    """(f_min, f_max) in GHz of a tran post.log."""
    found = signoff_frequencies(path)
    if len(found) < 2:
        raise DataError(f"{path}: {len(found)} tuning point, where the band needs at least 2")
    return min(found.values()), max(found.values())


def schematic_band(build):
    """{corner: (f_min, f_max)} of the tran bench on the schematic."""
    return {corner: tran_band(build / SCHEMATIC_TRAN / corner / "post.log") for corner in CORNERS}


def extracted_band(values):
    """{corner: (f_min, f_max)} of the band rows of sign-off's values.csv."""
    band = {}
    for corner in CORNERS:
        ends = []
        for name in ("band_low", "band_high"):
            found = [value for where, value, _ in values.get(name, []) if where == corner]
            if len(found) != 1:
                raise DataError(f"values.csv holds {len(found)} values of {name} at {corner}, where one was expected")
            ends.append(found[0])
        band[corner] = tuple(ends)
    return band


def gap_pct(schematic, extracted):
    """How far the schematic's figure lies above the extraction's, in %."""
    return 100 * (schematic / extracted - 1)


def largest_difference(points, build):
    """(GHz, corner, VTUNE) of the largest difference from sign-off's frequency at the tuning points both ran."""
    largest = (0.0, None, None)
    for corner, series in points.items():
        reference = signoff_frequencies(build / SIGNOFF_TRAN / corner / "post.log")
        for point in series:
            if point["tune_v"] in reference:
                difference = point["frequency_hz"] / 1e9 - reference[point["tune_v"]]
                if abs(difference) > abs(largest[0]):
                    largest = (difference, corner, point["tune_v"])
    if largest[1] is None:
        raise DataError("the long form shares no tuning point with sign-off")
    return largest


def study_command(points, bench=ROOT / "benches/vco_tran_long.sp"):
    """The vco_study.py commands that ran the points: whole for the bench's own tuning points, tuning for the rest.
    Every corner must hold the same points."""
    tunes = {corner: [point["tune_v"] for point in series] for corner, series in points.items()}
    first = next(iter(tunes.values()))
    for corner, series in tunes.items():
        if series != first:
            raise DataError(f"{corner} holds the tuning points {series}, another corner {first}")
    own = {float(value) for value in re.findall(r"^\s*let tunes\[\d+\] = ([\d.]+)\s*$", Path(bench).read_text(), re.M)}
    if not own:
        raise DataError(f"{bench}: no tuning points")
    extra = [tune for tune in first if tune not in own]
    command = "`python3 benches/vco_study.py whole`"
    if extra:
        command += " and `python3 benches/vco_study.py tuning " + " ".join(f"{tune:g}" for tune in extra) + "`"
    return command


def kvco(points):
    """[(VTUNE midway, GHz/V)] between neighbouring points."""
    slopes = []
    for lower, upper in zip(points, points[1:]):
        step = upper["tune_v"] - lower["tune_v"]
        if step <= 0:
            raise DataError(f"two tuning points at {lower['tune_v']:g} V")
        slopes.append(((lower["tune_v"] + upper["tune_v"]) / 2, (upper["frequency_hz"] - lower["frequency_hz"]) / step / 1e9))
    return slopes


# PHASE NOISE
def read_noise(path):
    """(noisiest label, {label: {column: value}}) of the noise bench's post.log."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: can't be read ({error.strerror or error})") from None
    headers = [index for index, line in enumerate(lines) if line.split()[:1] == ["point"]]
    if len(headers) != 1:
        raise DataError(f"{path}: {len(headers)} table headers, where one was expected")
    columns = lines[headers[0]].split()
    for needed in ("f0_ghz", "q", "noise_f", "psig_dbm", "pn_1mhz_dbc"):
        if needed not in columns:
            raise DataError(f"{path}: the table has no column {needed}")
    points = {}
    for line in lines[headers[0] + 1:]:
        words = line.split()
        if not words or not words[0].startswith("vt"):
            break
        if len(words) != len(columns):
            raise DataError(f"{path}: a row of {len(words)} columns, where {len(columns)} were expected")
        try:
            points[words[0]] = {name: float(word) for name, word in zip(columns[1:], words[1:])}
        except ValueError:
            raise DataError(f"{path}: not a number in {line!r}") from None
    noisiest = [line.split()[2].rstrip(",") for line in lines if line.startswith("noisiest point ")]
    if len(noisiest) != 1 or noisiest[0] not in points:
        raise DataError(f"{path}: no noisiest point among the table's rows")
    return noisiest[0], points


def leeson(point, kelvin, offsets=OFFSETS_HZ):
    """dBc/Hz at each offset from the noise bench's F, Q, signal power and carrier."""
    watts = 1e-3 * 10 ** (point["psig_dbm"] / 10)
    return np.array([noise.leeson_dbc(point["noise_f"], kelvin, watts, point["f0_ghz"] * 1e9, point["q"], offset)
                     for offset in offsets])


def check_isf(corner, points):
    """Refuse the impulse sensitivity figure of a corner whose noise bench no longer gives the figure it was made beside."""
    label = f"vt{round(ISF_TUNE_V * 100)}"
    if label not in points:
        raise DataError(f"{corner}: the noise bench has no point {label} for the impulse sensitivity figure")
    bench = points[label]["pn_1mhz_dbc"]
    if abs(bench - ISF_BENCH_DBC[corner]) > 0.015:
        raise DataError(f"{corner}: the noise bench gives {bench:.2f} dBc/Hz at {label}, where the impulse sensitivity "
                        f"figure was made beside {ISF_BENCH_DBC[corner]:.2f}; run benches/vco_isf.py again")


def noise_curves(build, corners):
    """{corner: (label, point, dBc/Hz at OFFSETS_HZ)} at each corner's noisiest point."""
    curves = {}
    for corner in CORNERS:
        path = build / SIGNOFF_NOISE / corner / "post.log"
        label, points = read_noise(path)
        kelvin = corners[corner]["temp"] + 273.15
        curve = leeson(points[label], kelvin)
        at_1mhz = leeson(points[label], kelvin, [1e6])[0]
        if abs(at_1mhz - points[label]["pn_1mhz_dbc"]) > LEESON_SLACK_DB:
            raise DataError(f"{path}: Leeson gives {at_1mhz:.2f} dBc/Hz at 1 MHz from the table, the bench "
                            f"{points[label]['pn_1mhz_dbc']:.2f}")
        if corner in ISF_DBC:
            check_isf(corner, points)
        curves[corner] = (label, points[label], curve)
    return curves


# CHARGE PUMP
def cp_curves(build, netlist="extracted"):
    """{corner: (OUT, I_up, I_dn, mismatch %)} of the long form's sweeps."""
    curves = {}
    for corner in CORNERS:
        label = f"{netlist}-{CP_LABELS[corner]}"
        try:
            up = cp_long.read_sweep(build / CP_LONG / f"cp_sweep_up_{label}.data")
            down = cp_long.read_sweep(build / CP_LONG / f"cp_sweep_dn_{label}.data")
        except cp_long.DataError as error:
            raise DataError(str(error)) from None
        if up["v-sweep"] != down["v-sweep"]:
            raise DataError(f"{label}: the UP and DN sweeps do not share their OUT points")
        mismatch = [cp_long.mismatch_pct(source, sink) for source, sink in zip(up["i_ua"], down["i_ua"])]
        curves[corner] = (up["v-sweep"], up["i_ua"], down["i_ua"], mismatch, cp_long.summarize(up, down))
    return curves


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def two_panels(plt, upper_label, lower_label, x_label):
    """A figure of two stacked axes on one x axis, labelled and gridded."""
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(SIZE_IN[0], SIZE_IN[1] * 1.4))
    for axes, label in ((upper, upper_label), (lower, lower_label)):
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    lower.set_xlabel(x_label)
    return figure, upper, lower


def save(plt, figure, path, run):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.01, 0.005, run, fontsize=6, color="dimgray", ha="left", va="bottom")
    figure.savefig(path, dpi=DPI, metadata={"Software": None, "Description": f"generated by {GENERATED}"})
    plt.close(figure)


def plot_tuning(points, path, run):
    plt = pyplot()
    figure, upper, lower = two_panels(plt, "frequency (GHz)", "Kvco (GHz/V)", "VTUNE (V), Kvco between neighbouring points")
    for corner, series in points.items():
        tunes = [point["tune_v"] for point in series]
        upper.plot(tunes, [point["frequency_hz"] / 1e9 for point in series], "o-", color=COLOURS[corner], label=corner)
        slopes = kvco(series)
        lower.plot([slope[0] for slope in slopes], [slope[1] for slope in slopes], "o-", color=COLOURS[corner])
    upper.axhline(20.0, color="gray", linewidth=0.8, linestyle=":")
    upper.legend(fontsize=8, ncol=3, loc="lower right")
    save(plt, figure, path, run)


def plot_output(points, path, run):
    plt = pyplot()
    figure, upper, lower = two_panels(plt, "differential swing, peak (V)", "power per output (dBm)", "VTUNE (V)")
    for corner, series in points.items():
        tunes = [point["tune_v"] for point in series]
        upper.plot(tunes, [point["swing_v"] for point in series], "o-", color=COLOURS[corner], label=corner)
        lower.plot(tunes, [sum(point["power_dbm"]) / 2 for point in series], "o-", color=COLOURS[corner])
    upper.axhline(0.6, color="gray", linewidth=0.8, linestyle=":")
    upper.legend(fontsize=8, ncol=3, loc="lower right")
    save(plt, figure, path, run)


def plot_noise(curves, path, run):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner, (label, point, curve) in curves.items():
        axes.semilogx(OFFSETS_HZ, curve, color=COLOURS[corner], label=f"{corner}, {label}, Leeson")
    for corner, value in ISF_DBC.items():
        axes.semilogx([1e6], [value], "D", color=COLOURS[corner], markersize=6,
                      label=f"{corner}, vt{round(ISF_TUNE_V * 100)}, impulse sensitivity")
    axes.axhline(-100.0, color="gray", linewidth=0.8, linestyle=":")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    save(plt, figure, path, run)


def plot_cp(curves, path, run):
    plt = pyplot()
    figure, upper, lower = two_panels(plt, "current (uA)", "mismatch (%)", "OUT (V)")
    for corner, (out, up, down, mismatch, _) in curves.items():
        upper.plot(out, up, "-", color=COLOURS[corner], label=f"{corner} UP")
        upper.plot(out, down, "--", color=COLOURS[corner], label=f"{corner} DN")
        lower.plot(out, mismatch, "-", color=COLOURS[corner], label=corner)
    lowest = min(min(min(up), min(down)) for _, up, down, *_ in curves.values())
    upper.set_ylim(bottom=lowest - 0.5 * (110 - lowest))  # room for the legend under the curves
    upper.legend(fontsize=7, ncol=5, loc="lower center")
    lower.axhline(5.0, color="gray", linewidth=0.8, linestyle=":")
    save(plt, figure, path, run)


# DOCUMENTS
VCO_DESIGN = """\
The VCO is a cross-coupled NMOS LC oscillator for 20 GHz in IHP SG13G2. The pair (2 x 14 um, l 0.13 um) \
drives a two-turn 580 pH spiral whose centre tap sits on VDD, tuned by MOS varactors (2 x 76 um) whose gates \
are coupled through 1.18 pF and biased at 0.8 V, so VTUNE tunes from 0 to 1.2 V. A 1:11 mirror takes the \
tail's 2.2 mA from the 200 uA at IBIAS. Two NMOS buffers, coupled from the tank through 97 fF, drive the \
outputs. The sizes, and the studies behind them, are in the VCO sizing note.

Every figure here is taken from the extracted layout at 1.2 V over the five corners (tt at 27 C, ss and ff at \
-40 and 125 C with the slow and fast passives)."""

VCO_PORTS = """\
| Port | Function |
|---|---|
| VDD, VSS | 1.2 V supply and ground |
| VTUNE | tuning voltage, 0 to 1.2 V; the frequency rises with it |
| IBIAS | bias current into the cell, 200 uA |
| OUTP, OUTN | buffer drains, open; each needs a bias tee to 1.2 V and drives 50 ohm through it |"""

VCO_ENABLE = """\
The startup row counts from the IBIAS step with VDD already up. When VDD comes up together with IBIAS, or within \
tens of nanoseconds of it, the supply step lifts the varactor gates through their coupling capacitors, and at \
mid-range VTUNE such a start can miss the startup row while the gates settle back to VVAR through their bias \
resistors, so the VCO should be enabled by IBIAS once VDD has settled."""

CP_DESIGN = """\
The charge pump `cp` turns the phase detector's UP and DN pulses into 100 uA sourced into or sunk from OUT. Two \
NMOS mirrors share the 50 uA at IREF. One feeds the DN switch directly, and the other drives a PMOS mirror \
that feeds the UP switch, so both currents follow the one reference. UP is active high and inverted before the \
PMOS switch. The sizes, the headroom and the charge of an overlap of UP and DN are in the charge pump note.

The specification rows below come from sign-off on the extracted layout. The curves come from the long form \
(`make cp-long`), which sweeps OUT from 0.2 to 1.0 V in 10 mV steps with UP alone and with DN alone."""

CP_PORTS = """\
| Port | Function |
|---|---|
| VDD, VSS | 1.2 V supply and ground |
| IREF | reference current into the cell, 50 uA |
| UP | active high; sources 100 uA out of OUT |
| DN | active high; sinks 100 uA into OUT |
| OUT | output to the loop filter |"""


def header(build, arguments):
    return [f"<!-- Generated by {GENERATED} {arguments}; edit moorlc/datasheet.py, not this file. -->", ""]


def tuning_table(points):
    lines = ["| Corner | f at VTUNE 0 (GHz) | f at 1.2 V (GHz) | Greatest Kvco (GHz/V) | Least swing (V) | "
             "Least power per output (dBm) |", "|---|---|---|---|---|---|"]
    for corner, series in points.items():
        if (series[0]["tune_v"], series[-1]["tune_v"]) != (0.0, 1.2):
            raise DataError(f"{corner}: the tuning points run from {series[0]['tune_v']:g} to {series[-1]['tune_v']:g} V, "
                            "where 0 to 1.2 V was expected")
        slopes = kvco(series)
        steepest = max(range(len(slopes)), key=lambda index: slopes[index][1])
        lines.append(f"| {corner} | {series[0]['frequency_hz'] / 1e9:.3f} | {series[-1]['frequency_hz'] / 1e9:.3f} | "
                     f"{slopes[steepest][1]:.2f} ({series[steepest]['tune_v']:g} to {series[steepest + 1]['tune_v']:g} V) | "
                     f"{min(point['swing_v'] for point in series):.3f} | "
                     f"{min(min(point['power_dbm']) for point in series):.2f} |")
    return lines


def vco_sheet(build, arguments, rows, values, points, curves, runs, source, schematic):
    difference, corner, tune = largest_difference(points, build)
    tunes = ", ".join(f"{tune:g}" for tune in sorted({point["tune_v"] for series in points.values() for point in series}))
    if source == "whole":
        tuning_from = (f"{study_command(points)} ran `benches/vco_tran_long.sp` at VTUNE {tunes} V "
                       f"on our own extraction of the whole VCO (`build/pex/vco.spice`, of {runs['study_commit']}'s sources). The bench "
                       "is sign-off's tran bench with more tuning points, 30 ns each. At the tuning points that sign-off "
                       f"also runs, the frequencies differ from sign-off's by {abs(difference) * 1e3:.0f} MHz at most "
                       f"({corner}, {tune:g} V).")
        series = next(iter(points.values()))
        widest = max(range(len(series) - 1), key=lambda index: series[index + 1]["tune_v"] - series[index]["tune_v"])
        gap = (f"The widest step between tuning points runs from {series[widest]['tune_v']:g} to "
               f"{series[widest + 1]['tune_v']:g} V, and Kvco over a step is its average. The sign-off run's own three "
               "points are not plotted beside the curves, to keep one netlist a figure.")
    else:
        tuning_from = (f"The tuning curves are sign-off's tran bench at VTUNE {tunes} V, from the same run as the "
                       "table. The six-point long form was not available for this datasheet.")
        gap = "Three points give two Kvco figures a corner, each an average over its step."
    noisiest = ", ".join(f"{corner} {label}" for corner, (label, _, _) in curves.items())
    lines = header(build, arguments) + ["# VCO datasheet", "", VCO_DESIGN, "", "## Ports", "", VCO_PORTS, "",
             VCO_ENABLE, "",
             "## Specification", "",
             f"Every row of the specification, from `{VALUES}` of {runs['signoff']}. The worst figure is the "
             "greatest of a row with a maximum and the least of a row with a minimum, over the corners (and the "
             "samples of the mismatch rows). The margin is its distance inside the limit.", "",
             *spec_table(rows, values, "vco"), "", "## Tuning", "", tuning_from, "", *tuning_table(points), "",
             "![Frequency and Kvco against VTUNE](datasheet_vco_tuning.png)", "",
             f"Frequency and Kvco against VTUNE at the five corners. Run: {runs['tuning']}.", "",
             "![Swing and output power against VTUNE](datasheet_vco_output.png)", "",
             "Differential tank swing (peak) and the power of the fundamental into each 50 ohm load (the mean of "
             f"OUTP and OUTN) against VTUNE, over the last 2 ns of each point. Run: {runs['tuning']}.", "",
             gap, "",
             "## Phase noise", "",
             "The curves are Leeson's expression with the noise bench's noise factor, loaded Q, signal power and "
             f"carrier at each corner's noisiest point ({noisiest}), from {runs['signoff']}. The diamonds are "
             f"the impulse sensitivity estimate at 1 MHz and VTUNE {ISF_TUNE_V:g} V, which exists at tt and ss_hot "
             f"only ({ISF_RUN}, in the VCO sizing note, Impulse sensitivity). That run's noise bench gave the same figures at 1 MHz as this one "
             f"(tt {ISF_BENCH_DBC['tt']:.2f}, ss_hot {ISF_BENCH_DBC['ss_hot']:.2f} dBc/Hz), so the estimate belongs to "
             "the present sizes.", "",
             "![Phase noise against offset](datasheet_vco_noise.png)", "",
             f"Phase noise against offset. Run: {runs['signoff']}; the diamonds {ISF_RUN}.", "",
             "The curves carry no flicker noise. The impulse sensitivity study puts the 1/f^3 corner from the "
             "pair's flicker at 3 kHz (tt) and 59 kHz (ss_hot), so the curves hold down to about 100 kHz. The "
             "tail's low-frequency noise is not counted in either estimate. Neither estimate counts the thermal "
             "noise of the varactor bias network (the VVAR divider and each gate's 20.5 kOhm resistor), which the "
             "varactor gates turn into frequency noise and which can dominate the phase noise at 1 MHz, so the "
             "VCO's phase noise can lie well above these curves and its FOM well under the `fom` row's figure.", "",
             *schematic_section(extracted_band(values), schematic, runs)]
    return "\n".join(lines)


def band_gaps(schematic, extracted):
    """{corner: (gap at f_min, gap at f_max)} in % of a schematic band over the extraction's."""
    gaps = {}
    for corner in CORNERS:
        if corner not in schematic:
            raise DataError(f"{corner}: no schematic band before or after the spiral's network")
        gaps[corner] = tuple(gap_pct(end, extracted_end) for end, extracted_end in zip(schematic[corner], extracted[corner]))
    return gaps


def schematic_table(extracted, before, after):
    lines = ["| Corner | Extracted f_min / f_max (GHz) | Schematic without the network | Gap | "
             "Schematic with the network | Gap |", "|---|---|---|---|---|---|"]
    bands = [(before, band_gaps(before, extracted)), (after, band_gaps(after, extracted))]
    for corner in CORNERS:
        low, high = extracted[corner]
        cells = [f"{low:.3f} / {high:.3f}"]
        for band, gaps in bands:
            cells += [f"{band[corner][0]:.3f} / {band[corner][1]:.3f}",
                      f"{gaps[corner][0]:+.1f} / {gaps[corner][1]:+.1f} %"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def schematic_section(extracted, after, runs):
    before_gaps, after_gaps = ([gap for ends in band_gaps(band, extracted).values() for gap in ends]
                               for band in (SCHEMATIC_BEFORE_GHZ, after))
    return ["## Schematic view", "",
            "The spiral model's subcircuits hold each terminal's oxide and substrate network when `pre_layout=1`, "
            "the kit's default, which the schematic takes. Our extraction writes `pre_layout=0` on each spiral and "
            "the same network beside it, so the extraction counts it once. The table gives the band of the tran "
            f"bench on the schematic before that network was in the model, from {SCHEMATIC_BEFORE_RUN}, and with it, "
            f"from {runs['schematic']}, each against the extraction's band of the specification table. The gap is how "
            "far the schematic's band end lies above the extraction's.", "",
            *schematic_table(extracted, SCHEMATIC_BEFORE_GHZ, after), "",
            f"Without the network the schematic sat {min(before_gaps):.1f} to {max(before_gaps):.1f} % above the "
            f"extraction, and with it {min(after_gaps):.1f} to {max(after_gaps):.1f} %. The rest of the gap comes from "
            "what else differs between the two netlists: the wiring and the feeds, which only the extraction holds, and "
            "the fingers' description (the VCO sizing note, "
            "The schematic at the present sizes).", ""]


def cp_table(curves):
    lines = ["| Corner | UP within 5 % (V) | DN within 5 % (V) | I_up, I_dn at 0.6 V (uA) | Mismatch at 0.2 V (%) | "
             "at 0.6 V (%) | at 1.0 V (%) |", "|---|---|---|---|---|---|---|"]
    for corner, (*_, figures) in curves.items():
        up, down = figures["up_range"], figures["dn_range"]
        source, sink = figures["currents"][0.6]
        mismatch = figures["mismatch"]
        lines.append(f"| {corner} | {up[0]:.2f} to {up[1]:.2f} | {down[0]:.2f} to {down[1]:.2f} | "
                     f"{source:.2f}, {sink:.2f} | {mismatch[0.2]:.2f} | {mismatch[0.6]:.2f} | {mismatch[1.0]:.2f} |")
    return lines


def cp_sheet(build, arguments, rows, values, curves, runs):
    lines = header(build, arguments) + ["# Charge pump datasheet", "", CP_DESIGN, "", "## Ports", "", CP_PORTS, "",
             "## Specification", "",
             f"Every row of the charge pump, from `{VALUES}` of {runs['signoff']}. The mismatch rows draw 10 "
             "mismatch samples, at tt alone for the locked row and at every corner for the other. The worst "
             "figure is the greatest over the corners and samples, and the margin is its distance under the limit.", "",
             *spec_table(rows, values, "cp"), "", "## Currents against OUT", "",
             "The long form on the extraction that sign-off wrote, without mismatch. A current is within 5 % where it "
             "stays within 5 % of its value at OUT 0.6 V, and each end of the range is a swept point.", "",
             *cp_table(curves), "",
             "![UP and DN currents and their mismatch against OUT](datasheet_cp_currents.png)", "",
             f"Both currents and their mismatch against OUT at the five corners. Run: {runs['cp']}.", "",
             "The schematic's sweeps are not plotted, since they agree with the extraction's to the printed digits "
             "(the charge pump note, Long form). The charge of an overlap of UP and DN is given there and not repeated here.", ""]
    return "\n".join(lines)


# COMMAND
def head_commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise DataError("git can't name the sources' commit; give --signoff-commit, --study-commit, --cp-commit "
                        "and --schematic-commit")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATED, description="the VCO's and the charge pump's datasheets")
    parser.add_argument("build", type=Path, help="build folder with sign-off's spec run and the long-form studies")
    parser.add_argument("--to", type=Path, default=ROOT / "doc", help="folder for the datasheets and PNG files")
    parser.add_argument("--tuning", choices=("whole", "signoff"), default="whole",
                        help="the VCO's tuning points from vco_study.py whole or from sign-off's tran bench")
    parser.add_argument("--signoff-commit", help="commit of the sources of the sign-off run (default HEAD)")
    parser.add_argument("--study-commit", help="commit of the sources of vco_study.py whole (default HEAD)")
    parser.add_argument("--cp-commit", help="commit of the sources of make cp-long (default HEAD)")
    parser.add_argument("--schematic-commit", help="commit of the sources of the schematic's tran run, make schematic-band (default HEAD)")
    options = parser.parse_args(argv)

    try:
        if not options.build.is_dir():
            raise DataError(f"{options.build} is not a folder")
        commits = [options.signoff_commit, options.study_commit, options.cp_commit, options.schematic_commit]
        if None in commits:
            head = head_commit()
            commits = [commit or head for commit in commits]
        runs = {"signoff": f"`signoff run signoff/vco.toml --only spec` on {commits[0]}'s sources",
                "study": f"on the extraction of {commits[1]}'s sources", "study_commit": commits[1],
                "cp": f"`make cp-long` on {commits[2]}'s sources",
                "schematic": f"`signoff sim signoff/vco.toml tran --schematic` at the five corners, the command of `make schematic-band`, "
                             f"on {commits[3]}'s sources"}

        corners, rows = read_spec()
        values = read_values(options.build / VALUES)
        known = {row["name"] for row in rows}
        for name in values:
            if name not in known:
                raise DataError(f"{options.build / VALUES}: row {name!r} is in no specification")
        points = tuning_points(tuning_files(options.build, options.tuning))
        runs["tuning"] = (f"{study_command(points)} {runs['study']}" if options.tuning == "whole" else runs["signoff"])
        curves = noise_curves(options.build, corners)
        pump = cp_curves(options.build)
        schematic = schematic_band(options.build)

        arguments = " ".join(["BUILD", "--tuning", options.tuning, "--signoff-commit", commits[0],
                              "--study-commit", commits[1], "--cp-commit", commits[2], "--schematic-commit", commits[3]])
        options.to.mkdir(parents=True, exist_ok=True)
        plot_tuning(points, options.to / "datasheet_vco_tuning.png", runs["tuning"].replace("`", ""))
        plot_output(points, options.to / "datasheet_vco_output.png", runs["tuning"].replace("`", ""))
        plot_noise(curves, options.to / "datasheet_vco_noise.png",
                   runs["signoff"].replace("`", "") + "; diamonds " + ISF_RUN)
        plot_cp(pump, options.to / "datasheet_cp_currents.png", runs["cp"].replace("`", ""))
        (options.to / "datasheet_vco.md").write_text(vco_sheet(options.build, arguments, rows, values, points, curves,
                                                               runs, options.tuning, schematic))
        (options.to / "datasheet_cp.md").write_text(cp_sheet(options.build, arguments, rows, values, pump, runs))
    except (DataError, measure.DataError, cp_long.DataError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for corner, series in points.items():
        spread = max(abs(point["power_dbm"][0] - point["power_dbm"][1]) for point in series)
        print(f"datasheet: {corner}: OUTP and OUTN powers differ by up to {spread:.3f} dB")
    print(f"datasheet: wrote {options.to}/datasheet_vco.md and datasheet_cp.md with their PNG files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
