"""The impulse sensitivity function of an LC oscillator, measured in .tran, and the phase noise that it gives
(Hajimiri and Lee, A General Theory of Phase Noise in Electrical Oscillators, IEEE JSSC 1998, the sections on the
impulse response model for excess phase and on cyclostationary noise sources).

The tank voltage is v = v(tp) - v(tn), which settles to A cos(phi). An injection at t_inj has the phase
phi = 2 pi (t_inj - t_peak) / T, where t_peak is the last positive peak of v before t_inj in the reference run (the
run without injection) and T is the reference's period near t_inj. Where earlier injections in the same run have
left it leading the reference, that lead is added to phi. The charge q is a short current pulse into tp and
out of tn. Its phase shift dphi is the injected run's lead on the reference, 2 pi (t_ref - t_inj) / T over a few
rising zero crossings ten cycles later, less the same figure just before the injection, so a run can hold several
injections and drift before each one is taken out. Then Gamma(phi) = dphi q_max / q with q_max = C A, where C is the
differential capacitance across tp and tn. An ideal tank gives Gamma = -sin(phi).

White current noise of one-sided density S_i across the tank gives
L(df) = 10 log10(sum_i Gamma_rms,i^2 S_i / (2 q_max^2 domega^2)) with domega = 2 pi df. A cyclostationary source with
S(t) = S_max alpha(t)^2 counts with S_max and the rms of Gamma_eff = Gamma alpha. Flicker noise with its 1/f corner
at f_1/f gives a 1/f^3 corner at f_1/f (Gamma_eff,dc / Gamma_eff,rms)^2.
"""

import itertools
import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from moorlc import measure, noise
from moorlc.measure import DataError

AFTER_CYCLES = 10  # cycles from an injection to its measurement
AVERAGED_CROSSINGS = 3
SETTLE_CYCLES = 5
SETTLE_TOLERANCE = 0.01  # of the peak-to-peak swing over SETTLE_CYCLES
PERIOD_CROSSINGS = 4  # rising crossings around an injection that give T
GUARD_CYCLES = 0.25  # between an injection and the crossings measured before it; also the largest pairing offset
LINEARITY_TOLERANCE = 0.1  # of the ratio 2 between shifts at 2q and q
LINEARITY_FLOOR = 0.2  # of the largest |dphi| at 2q; smaller shifts are not judged
LINEARITY_PHASE_RAD = 0.02  # how far apart the runs' phases may be
LENGTH_TOLERANCE = 1e-6
SPACING_CYCLES = AFTER_CYCLES + AVERAGED_CROSSINGS + 2

PULSE_RISE_S = 0.2e-12
PULSE_FLAT_S = 0.6e-12
INJECTION = "ISF_PULSES"  # the template's placeholder for the injection source's value
TIME_STEP = "ISF_STEP"  # the template's placeholder for the tran step and TMAX
REFERENCE = "reference"
DECK_FILE = "run.sp"
LOG_FILE = "run.log"
RAW_FILE = "isf.raw"


# WAVEFORMS

def tank_voltage(waves, plus, minus, path):
    """(time, v(plus) - v(minus)) of one run."""
    time = measure.vector(waves, "time", path)
    return time, measure.vector(waves, f"v({plus})", path) - measure.vector(waves, f"v({minus})", path)


def period_near(crossings, at, path):
    """The mean period of the PERIOD_CROSSINGS rising crossings around a time."""
    index = int(np.searchsorted(crossings, at))
    low, high = index - PERIOD_CROSSINGS // 2, index + PERIOD_CROSSINGS // 2
    if low < 0 or high > len(crossings):
        raise DataError(f"{path}: fewer than {PERIOD_CROSSINGS // 2} rising crossings either side of "
                        f"{at * 1e9:.4g} ns, so the period there is unknown")
    chosen = crossings[low:high]
    return float((chosen[-1] - chosen[0]) / (len(chosen) - 1))


def last_peak(time, values, before, path):
    """Time of the last positive peak before a time: the largest sample of a positive half cycle that the run holds
    whole, refined by a parabola through it and its neighbours."""
    positive = np.concatenate(([False], values > 0, [False]))
    edges = np.flatnonzero(positive[1:] != positive[:-1])
    starts, ends = edges[0::2], edges[1::2]
    for start, end in zip(starts[::-1], ends[::-1]):
        if start == 0 or end == len(values) or end - start < 3:
            continue
        index = start + int(np.argmax(values[start:end]))
        if index in (start, end - 1):
            continue
        offsets = time[index - 1:index + 2] - time[index]
        curve, slope, _ = np.polyfit(offsets, values[index - 1:index + 2], 2)
        peak = float(time[index] + np.clip(-slope / (2 * curve), offsets[0], offsets[-1]))
        if peak < before:
            return peak
    raise DataError(f"{path}: no positive peak of the tank voltage before {before * 1e9:.4g} ns")


def settled_amplitude(time, values, crossings, before, path):
    """Half the peak-to-peak swing over the SETTLE_CYCLES cycles before a time, which must vary by no more than
    SETTLE_TOLERANCE from cycle to cycle."""
    earlier = crossings[crossings < before]
    if len(earlier) < SETTLE_CYCLES + 1:
        raise DataError(f"{path}: {max(len(earlier) - 1, 0)} whole cycles before {before * 1e9:.4g} ns, where the "
                        f"settling check needs {SETTLE_CYCLES}")
    edges = earlier[-SETTLE_CYCLES - 1:]
    swings = np.array([2 * measure.swing(time, values, start, stop) for start, stop in zip(edges[:-1], edges[1:])])
    spread = float((swings.max() - swings.min()) / swings.mean())
    if spread > SETTLE_TOLERANCE:
        raise DataError(f"{path}: the peak-to-peak swing varies by {spread * 100:.3g} % over the {SETTLE_CYCLES} "
                        f"cycles before {before * 1e9:.4g} ns, over the {SETTLE_TOLERANCE * 100:g} % of a settled "
                        "oscillation")
    return float(swings.mean() / 2)


# PHASE SHIFTS

def _lead(reference_crossings, injected_crossings, period, path):
    """The injected run's mean lead on the reference, in radians, at the given reference crossings."""
    leads = []
    for crossing in reference_crossings:
        nearest = injected_crossings[int(np.argmin(np.abs(injected_crossings - crossing)))]
        if abs(nearest - crossing) > GUARD_CYCLES * period:
            raise DataError(f"{path}: no rising crossing within a quarter period of the reference's at "
                            f"{crossing * 1e9:.6g} ns, so the shift is too large to measure")
        leads.append(2 * math.pi * (crossing - nearest) / period)
    return float(np.mean(leads))


def injection_shifts(reference, injected, times, path):
    """(phases, shifts) in radians of the injections at the given times, in time order, from (time, v) of the
    reference run and of the injected run."""
    (reference_time, reference_values), (injected_time, injected_values) = reference, injected
    if abs(reference_time[-1] - injected_time[-1]) > LENGTH_TOLERANCE * reference_time[-1]:
        raise DataError(f"{path}: the run ends at {injected_time[-1] * 1e9:.6g} ns and the reference at "
                        f"{reference_time[-1] * 1e9:.6g} ns, where both must be the same length")
    times = np.sort(np.asarray(times, dtype=float))
    if len(times) == 0:
        raise DataError(f"{path}: no injection")
    reference_crossings = measure.rising_crossings(reference_time, reference_values)
    injected_crossings = measure.rising_crossings(injected_time, injected_values)
    if len(injected_crossings) == 0:
        raise DataError(f"{path}: the tank voltage never rises through zero")
    length = min(reference_time[-1], injected_time[-1])

    phases, shifts = [], []
    for number, at in enumerate(times):
        period = period_near(reference_crossings, at, path)
        peak = last_peak(reference_time, reference_values, at, path)

        before = reference_crossings[reference_crossings < at - GUARD_CYCLES * period][-AVERAGED_CROSSINGS:]
        if len(before) < AVERAGED_CROSSINGS:
            raise DataError(f"{path}: fewer than {AVERAGED_CROSSINGS} rising crossings before the injection at "
                            f"{at * 1e9:.4g} ns")
        after = reference_crossings[reference_crossings >= at + AFTER_CYCLES * period][:AVERAGED_CROSSINGS]
        if len(after) < AVERAGED_CROSSINGS or after[-1] + GUARD_CYCLES * period > length:
            raise DataError(f"{path}: the run ends at {length * 1e9:.4g} ns, before {AFTER_CYCLES} cycles and "
                            f"{AVERAGED_CROSSINGS} crossings follow the injection at {at * 1e9:.4g} ns")
        if number + 1 < len(times) and after[-1] + GUARD_CYCLES * period > times[number + 1]:
            raise DataError(f"{path}: the injection at {times[number + 1] * 1e9:.4g} ns comes before the shift of "
                            f"the one at {at * 1e9:.4g} ns is measured")

        # Earlier injections in the run have moved its oscillation, so the phase takes in the lead that they left
        lead = _lead(before, injected_crossings, period, path)
        phases.append((2 * math.pi * (at - peak) / period + lead) % (2 * math.pi))
        shifts.append(_lead(after, injected_crossings, period, path) - lead)
    return np.array(phases), np.array(shifts)


def sensitivity(waves, pulses, plus, minus, capacitance, reference=REFERENCE):
    """The settled swing, q_max and, for each injected run, its phases, shifts and Gamma, from {run: waves} and
    {run: [(time, charge)]}. The reference run must have settled before the first injection of any run."""
    if reference not in waves:
        raise DataError(f"no reference run {reference!r}")
    base = tank_voltage(waves[reference], plus, minus, reference)
    runs = [name for name in pulses if pulses[name]]
    if not runs:
        raise DataError("no run with an injection")
    first = min(at for name in runs for at, _ in pulses[name])
    crossings = measure.rising_crossings(*base)
    amplitude = settled_amplitude(*base, crossings, first, reference)
    q_max = capacitance * amplitude

    figures = {"amplitude_v": amplitude, "q_max_c": q_max, "period_s": period_near(crossings, first, reference),
               "phases": {}, "shifts": {}, "gammas": {}}
    for name in runs:
        if name not in waves:
            raise DataError(f"no run {name!r}")
        times, charges = (np.array(column) for column in zip(*sorted(pulses[name])))
        phases, shifts = injection_shifts(base, tank_voltage(waves[name], plus, minus, name), times, name)
        figures["phases"][name] = phases
        figures["shifts"][name] = shifts
        figures["gammas"][name] = gamma(shifts, charges, q_max)
    return figures


# GAMMA

def gamma(shifts, charges, q_max):
    """Gamma = dphi q_max / q."""
    charges = np.broadcast_to(np.asarray(charges, dtype=float), np.shape(shifts))
    if q_max <= 0 or np.any(charges == 0):
        raise DataError(f"q_max is {q_max:g} C and the charges {np.min(np.abs(charges)):g} C or more, where both "
                        "must be positive")
    return np.asarray(shifts, dtype=float) * q_max / charges


def cycle_mean(phases, values):
    """The mean over one period of a function sampled at phases in radians, by the trapezoid rule on the sorted,
    wrapped phases with the first sample repeated one period on."""
    wrapped = np.asarray(phases, dtype=float) % (2 * math.pi)
    order = np.argsort(wrapped)
    wrapped, values = wrapped[order], np.asarray(values, dtype=float)[order]
    if len(wrapped) < 3 or np.any(np.diff(wrapped) <= 0):
        raise DataError(f"{len(wrapped)} phases, where three or more distinct phases are needed over a period")
    closed_phases = np.append(wrapped, wrapped[0] + 2 * math.pi)
    closed_values = np.append(values, values[0])
    area = np.sum((closed_values[1:] + closed_values[:-1]) * np.diff(closed_phases)) / 2
    return float(area / (2 * math.pi))


def cycle_rms(phases, values):
    return math.sqrt(cycle_mean(phases, np.square(values)))


def cyclostationary(gammas, densities):
    """(Gamma_eff, S_max) of a source whose density is sampled at the same phases as Gamma, with
    alpha = sqrt(S / S_max)."""
    densities = np.asarray(densities, dtype=float)
    if np.any(densities < 0) or densities.max() <= 0:
        raise DataError("a noise density must be non-negative and somewhere positive")
    peak = float(densities.max())
    return np.asarray(gammas, dtype=float) * np.sqrt(densities / peak), peak


def flicker_corner_hz(flicker_corner, gamma_dc, gamma_rms):
    """The 1/f^3 corner of the phase noise from a source's 1/f corner."""
    return flicker_corner * (gamma_dc / gamma_rms) ** 2


def linearity(single, double, path="linearity check"):
    """The ratio furthest from 2 of the shifts at 2q to those at q, over the phases where |dphi| at 2q is at least
    LINEARITY_FLOOR of its largest, from (phases, shifts) of each; fails when it is more than LINEARITY_TOLERANCE
    from 2."""
    (phases, shifts), (double_phases, double_shifts) = single, double
    phases, shifts = np.asarray(phases, dtype=float), np.asarray(shifts, dtype=float)
    double_phases, double_shifts = np.asarray(double_phases, dtype=float), np.asarray(double_shifts, dtype=float)
    apart = np.abs(np.angle(np.exp(1j * (phases - double_phases)))) if len(phases) == len(double_phases) else [np.inf]
    if np.max(apart) > LINEARITY_PHASE_RAD:
        raise DataError(f"{path}: the runs at q and 2q are not injected at the same phases")
    judged = np.flatnonzero(np.abs(double_shifts) >= LINEARITY_FLOOR * np.abs(double_shifts).max())
    with np.errstate(divide="ignore", invalid="ignore"):
        ratios = double_shifts[judged] / shifts[judged]
    errors = np.where(np.isfinite(ratios), np.abs(ratios / 2 - 1), np.inf)
    worst = int(np.argmax(errors))
    if errors[worst] > LINEARITY_TOLERANCE:
        index = judged[worst]
        raise DataError(f"{path}: at phase {math.degrees(phases[index]):.1f} deg the shift is {shifts[index]:.4g} rad "
                        f"at q and {double_shifts[index]:.4g} rad at 2q, a ratio of {ratios[worst]:.4g} where 2 within "
                        f"{LINEARITY_TOLERANCE * 100:g} % is needed, so the charge is too large or the shift is noise")
    return float(ratios[worst])


# PHASE NOISE

def phase_noise_dbc(contributions, q_max, offset_hz):
    """L(offset) from [(Gamma_rms, S)] of white current sources across the tank, S one-sided in A^2/Hz."""
    if q_max <= 0 or offset_hz <= 0:
        raise DataError(f"q_max {q_max:g} C and offset {offset_hz:g} Hz must be positive")
    total = 0.0
    for gamma_rms, density in contributions:
        if density < 0 or not math.isfinite(gamma_rms * density):
            raise DataError(f"a contribution of Gamma_rms {gamma_rms:g} and S {density:g} A^2/Hz")
        total += gamma_rms ** 2 * density
    if total <= 0:
        raise DataError("no noise in any contribution")
    return 10 * math.log10(total / (2 * q_max ** 2 * (2 * math.pi * offset_hz) ** 2))


def leeson_tank_dbc(kelvin, amplitude, resistance, capacitance, carrier_hz, offset_hz):
    """Leeson's L with F = 1 for a tank of differential R and C swinging A, the comparison for the tank's own loss."""
    signal = amplitude ** 2 / (2 * resistance)
    q = 2 * math.pi * carrier_hz * resistance * capacitance
    return noise.leeson_dbc(1.0, kelvin, signal, carrier_hz, q, offset_hz)


# RUNS

def schedule(start, period, count):
    """Injection times from start, one every SPACING_CYCLES cycles, at count phases a fraction 1 / count of a cycle
    apart; and the earliest stop time that leaves the last one measurable. The phases alternate between the two
    halves of the cycle, where an LC tank's shifts have opposite signs, so the lead that a run builds up stays small."""
    half = (count + 1) // 2
    order = [step for pair in itertools.zip_longest(range(half), range(half, count)) for step in pair if step is not None]
    times = [start + (number * SPACING_CYCLES + step / count) * period for number, step in enumerate(order)]
    return times, times[-1] + SPACING_CYCLES * period


def injection_wave(pulses, rise=PULSE_RISE_S, flat=PULSE_FLAT_S):
    """The injection source's value: dc 0 without pulses, else a PWL of trapezoids, each centred on its time and
    carrying its charge."""
    if not pulses:
        return "dc 0"
    span = flat / 2 + rise
    lines, last = ["pwl(0 0"], 0.0
    for at, charge in sorted(pulses):
        if at - span <= last:
            raise DataError(f"the pulse at {at * 1e9:.4g} ns overlaps the one before it or starts before 0")
        current = charge / (flat + rise)
        points = ((at - span, 0.0), (at - flat / 2, current), (at + flat / 2, current), (at + span, 0.0))
        lines.append("+ " + " ".join(f"{time:.12e} {value:.9e}" for time, value in points))
        last = at + span
    return "\n".join(lines) + ")"


def write_deck(template, folder, pulses, time_step, spiceinit=""):
    """A run folder with the deck, the template's placeholders filled in, and a .spiceinit that holds
    ngspice to one thread."""
    if template.count(INJECTION) != 1 or TIME_STEP not in template:
        raise DataError(f"the deck template must hold {INJECTION} once and {TIME_STEP} at least once")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = template.replace(INJECTION, injection_wave(pulses)).replace(TIME_STEP, f"{time_step:.6e}")
    (folder / DECK_FILE).write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    return folder


def read_run(folder):
    """The waves of a finished run, which must reach the deck's stop time."""
    folder = Path(folder)
    waves = measure.read_raw(folder / RAW_FILE)
    stop = measure.deck_stop(folder / DECK_FILE)
    time = measure.vector(waves, "time", folder / RAW_FILE)
    if time[-1] < stop * (1 - LENGTH_TOLERANCE):
        raise DataError(f"{folder / RAW_FILE}: the run ends at {time[-1] * 1e9:.4g} ns, short of the deck's "
                        f"{stop * 1e9:.4g} ns, so the transient stopped early")
    return waves


def ngspice(folder):
    folder = Path(folder)
    done = subprocess.run(["ngspice", "-b", DECK_FILE], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / LOG_FILE).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise DataError(f"ngspice failed in {folder}, see {LOG_FILE}")
    return read_run(folder)


def run_decks(template, folder, runs, time_step, workers=2, spiceinit=""):
    """{run: waves} of every run in {run: [(time, charge)]}, each in a folder of its own under folder, with a
    fixed number of ngspice runs at once."""
    folders = {name: write_deck(template, Path(folder) / name, pulses, time_step, spiceinit)
               for name, pulses in runs.items()}
    with ThreadPoolExecutor(workers) as pool:
        return dict(zip(folders, pool.map(ngspice, folders.values())))
