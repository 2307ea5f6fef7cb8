import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from moorlc import fom, measure
from moorlc.measure import DataError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
OFFSET_HZ = 1e6
FIT_POINTS = 6  # samples either side of Im(Y)'s zero that the local fit takes
FIT_ORDER = 3
LEAST_NOISE_FACTOR = 0.99  # the tank's own loss alone gives 1

DECK_FILE = "run.sp"
LOG_FILE = "run.log"
TANK = ("v(xdut.tp)", "v(xdut.tn)")
NOISE_VECTOR = "inoise_spectrum"
GM_LINE = re.compile(r"^gm_s_(vt\w+) = (\S+)\s*$", re.MULTILINE)


# RAW FILES

def read_sweep(path):
    """{vector: array} from an ngspice ASCII raw file of one frequency sweep, complex where the plot is."""
    header, variables, points, body = measure.read_raw_header(path)
    names = [name.lower() for name, _ in variables]
    if names[0] != "frequency":
        raise DataError(f"{path}: the first variable is {names[0]!r}, where frequency was expected")

    complex_data = "complex" in header.get("Flags", "")
    count = len(names)
    words = body.split()
    width = count + 1
    if len(words) != points * width:
        raise DataError(f"{path}: {len(words)} values, where {points} points of {count} variables need "
                        f"{points * width}; the file is cut short or garbled")
    table = np.empty((points, count), dtype=complex)
    try:
        for row in range(points):
            if words[row * width] != str(row):
                raise DataError(f"{path}: the points are not numbered 0 to {points - 1} in order")
            for column in range(count):
                word = words[row * width + 1 + column]
                if complex_data:
                    real, _, imaginary = word.partition(",")
                    table[row, column] = complex(float(real), float(imaginary))
                else:
                    table[row, column] = float(word)
    except ValueError:
        raise DataError(f"{path}: a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: a value that is not finite")
    waves = {name: table[:, index] if complex_data else table[:, index].real for index, name in enumerate(names)}
    waves["frequency"] = table[:, 0].real
    if points < 2 * FIT_POINTS or np.any(np.diff(waves["frequency"]) <= 0):
        raise DataError(f"{path}: {points} frequencies, where a rising sweep of {2 * FIT_POINTS} or more is needed")
    return waves


def sweep_vector(waves, name, path):
    if name not in waves:
        raise DataError(f"{path}: no vector {name}")
    return waves[name]


# TANK

def local_fit(omega, values, index):
    """A polynomial in omega through the samples around index, with omega scaled for the fit's conditioning."""
    low, high = max(index - FIT_POINTS + 1, 0), min(index + FIT_POINTS + 1, len(omega))
    centre = omega[index]
    return np.polynomial.Polynomial.fit(omega[low:high] / centre, values[low:high], FIT_ORDER), centre


def resonance(frequency, admittance, path):
    """(f_res, G_total, dB/domega) where Im(Y) rises through zero, the only such zero in the sweep."""
    omega = 2 * math.pi * frequency
    susceptance = admittance.imag
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if len(rising) == 0:
        raise DataError(f"{path}: Im(Y) has no zero from {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz "
                        "where it rises, so the sweep holds no resonance of the tank")
    if len(rising) > 1:
        places = ", ".join(f"{frequency[index] / 1e9:.4g}" for index in rising)
        raise DataError(f"{path}: Im(Y) rises through zero at {places} GHz, where the tank has one resonance")
    index = int(rising[0])
    fit, centre = local_fit(omega, susceptance, index)
    roots = [root.real * centre for root in fit.roots()
             if abs(root.imag) < 1e-9 and omega[index] <= root.real * centre <= omega[index + 1]]
    if len(roots) != 1:
        raise DataError(f"{path}: the fit of Im(Y) gives {len(roots)} zeros between "
                        f"{frequency[index] / 1e9:.4g} and {frequency[index + 1] / 1e9:.4g} GHz")
    root = roots[0]
    slope = fit.deriv()(root / centre) / centre
    conductance, _ = local_fit(omega, admittance.real, index)
    return root / (2 * math.pi), float(conductance(root / centre)), float(slope)


def density_at(frequency, density, at):
    """The noise density at a frequency inside the sweep, by the same local fit."""
    omega = 2 * math.pi * frequency
    index = int(np.clip(np.searchsorted(frequency, at) - 1, 0, len(frequency) - 2))
    fit, centre = local_fit(omega, density, index)
    return float(fit(2 * math.pi * at / centre))


def leeson_dbc(noise_factor, kelvin, signal_w, carrier_hz, q, offset_hz=OFFSET_HZ):
    """L(offset) = 10 log10((2 F k T / Psig) (1 + (f0 / (2 Q offset))^2))."""
    for name, value in (("noise factor", noise_factor), ("temperature", kelvin), ("signal power", signal_w),
                        ("carrier", carrier_hz), ("Q", q), ("offset", offset_hz)):
        if not math.isfinite(value) or value <= 0:
            raise DataError(f"the {name} is {value:g}, where a positive figure is needed")
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * kelvin / signal_w * (1 + (carrier_hz / (2 * q * offset_hz)) ** 2))


def point_figures(ac_path, noise_path, tran_path, gm, kelvin, vdd):
    """Leeson's inputs and figures at one tuning point."""
    ac = read_sweep(ac_path)
    plus, minus = (sweep_vector(ac, name, ac_path) for name in TANK)
    difference = plus - minus
    if np.any(difference == 0):
        raise DataError(f"{ac_path}: the 1 A source leaves no voltage across the tank")
    f_res, total, slope = resonance(ac["frequency"], 1 / difference, ac_path)

    # The pair takes gm / 2 from the tank's conductance
    conductance = total + gm / 2
    if conductance <= 0:
        raise DataError(f"{ac_path}: the tank's conductance Re(Y) + gm / 2 is {conductance * 1e3:.4g} mS at "
                        f"{f_res / 1e9:.4g} GHz, where a lossy tank gives a positive figure")
    q = 2 * math.pi * f_res / (2 * conductance) * slope

    noise = read_sweep(noise_path)
    if not np.array_equal(noise["frequency"], ac["frequency"]):
        raise DataError(f"{noise_path}: the noise sweep's frequencies are not those of {ac_path}")
    density = sweep_vector(noise, NOISE_VECTOR, noise_path) ** 2
    noise_factor = density_at(noise["frequency"], density, f_res) / (4 * BOLTZMANN * kelvin * conductance)
    if noise_factor < LEAST_NOISE_FACTOR:
        raise DataError(f"{noise_path}: the noise factor is {noise_factor:.4g}, under the tank's own loss alone; "
                        "the temperature or the .noise input is not the one that the post script assumes")

    tran = measure.point_figures(tran_path, [])
    if tran["swing_v"] < measure.LIVE_SWING_V:
        raise DataError(f"{tran_path}: the tank swings {tran['swing_v'] * 1e3:.4g} mV at the end of the run, "
                        "so the point does not oscillate")
    if not tran["settled"]:
        raise DataError(f"{tran_path}: the swing has not settled by the end of the run "
                        f"({tran['swing_v']:.4g} V over its last {measure.WINDOW_S * 1e9:g} ns)")
    carrier = tran["frequency_hz"]
    signal = tran["swing_v"] ** 2 * conductance / 2
    power = vdd * tran["core_a"]
    if power <= 0:
        raise DataError(f"{tran_path}: the core draws {tran['core_a'] * 1e3:.4g} mA from VDD")
    noise_dbc = leeson_dbc(noise_factor, kelvin, signal, carrier, q)
    return {
        "f_res_hz": f_res,
        "carrier_hz": carrier,
        "conductance_s": conductance,
        "loop_gain": gm / 2 / conductance,
        "q": q,
        "noise_factor": noise_factor,
        "swing_v": tran["swing_v"],
        "signal_w": signal,
        "power_w": power,
        "pn_dbc": noise_dbc,
        "fom_db": fom.fom_db(carrier, OFFSET_HZ, noise_dbc, power),
        "length_s": tran["length_s"],
    }


def summary(points):
    """The worst point's figures: the highest phase noise and, on its own, the lowest FOM."""
    if not points:
        raise DataError("no tuning points")
    noisiest = max(points, key=lambda label: points[label]["pn_dbc"])
    poorest = min(points, key=lambda label: points[label]["fom_db"])
    figures = {"pn_1mhz_dbc": points[noisiest]["pn_dbc"], "fom_db": points[poorest]["fom_db"]}
    for label, point in points.items():
        figures[f"pn_1mhz_dbc_{label}"] = point["pn_dbc"]
        figures[f"fom_db_{label}"] = point["fom_db"]
        figures[f"q_{label}"] = point["q"]
        figures[f"f_noise_{label}"] = point["noise_factor"]
        figures[f"g_ms_{label}"] = point["conductance_s"] * 1e3
        figures[f"a_v_{label}"] = point["swing_v"]
    return figures, noisiest, poorest


# RUN FOLDER

def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise DataError(f"{name} is not set, so the corner's figure is unknown")
    try:
        return float(text)
    except ValueError:
        raise DataError(f"{name} is {text!r}, not a number") from None


def run_points(folder, celsius, vdd):
    """{label: point figures} for every tuning point in a run folder of the noise bench."""
    folder = Path(folder)
    try:
        log = (folder / LOG_FILE).read_text(errors="replace")
    except OSError as error:
        raise DataError(f"{folder / LOG_FILE}: can't be read ({error.strerror or error})") from None
    gms = {}
    for label, text in GM_LINE.findall(log):
        try:
            gms[label] = float(text)
        except ValueError:
            raise DataError(f"{folder / LOG_FILE}: the pair's gm at {label} is {text!r}, not a number") from None
    raws = {path.stem.removeprefix("tran_") for path in folder.glob("tran_*.raw")}
    if not raws and not gms:
        raise DataError(f"{folder}: no tuning point written")
    if set(gms) != raws:
        raise DataError(f"{folder}: the pair's gm is echoed at {sorted(gms)} and transients are written at "
                        f"{sorted(raws)}, where each point needs both")
    stop = measure.deck_stop(folder / DECK_FILE)
    kelvin = celsius + KELVIN
    points = {}
    for label in sorted(gms):
        if gms[label] <= 0:
            raise DataError(f"{folder / LOG_FILE}: the pair's gm at {label} is {gms[label]:g} S")
        tran = folder / f"tran_{label}.raw"
        points[label] = point_figures(folder / f"ac_{label}.raw", folder / f"noise_{label}.raw", tran,
                                      gms[label], kelvin, vdd)
        length = points[label]["length_s"]
        if length < stop * (1 - measure.STOP_TOLERANCE):
            raise DataError(f"{tran}: the run ends at {length * 1e9:.4g} ns, short of the deck's {stop * 1e9:.4g} ns, "
                            "so the transient stopped early")
    return points


def table(points):
    lines = ["point  f_res_ghz  f0_ghz  loop_gain  g_ms       q  noise_f   a_v  psig_dbm  pdc_mw  pn_1mhz_dbc  fom_db"]
    for label, point in points.items():
        lines.append(f"{label:6s} {point['f_res_hz'] / 1e9:9.3f} {point['carrier_hz'] / 1e9:7.3f} {point['loop_gain']:10.3f} "
                     f"{point['conductance_s'] * 1e3:5.3f} {point['q']:7.3f} {point['noise_factor']:8.3f} "
                     f"{point['swing_v']:5.3f} {10 * math.log10(point['signal_w'] / 1e-3):9.2f} {point['power_w'] * 1e3:7.3f} "
                     f"{point['pn_dbc']:12.2f} {point['fom_db']:7.2f}")
    return lines


# POST SCRIPT

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m moorlc.noise [RUN_DIR]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise: no RUN_DIR given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        points = run_points(folder, environment_number("SIGNOFF_TEMP"), environment_number("SIGNOFF_VDD"))
        figures, noisiest, poorest = summary(points)
    except DataError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    except fom.FomError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    if not all(map(math.isfinite, figures.values())):
        print("noise: a figure is not finite", file=sys.stderr)
        return 1

    # The table has no '=' in it, so signoff takes none of it for a figure.
    lines = table(points) + [f"noisiest point {noisiest}, lowest FOM at {poorest}"]
    print("\n".join(lines + [f"{name} = {value:.6g}" for name, value in figures.items()]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
