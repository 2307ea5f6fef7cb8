import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from moorlc import isf, noise
from moorlc.measure import DataError

CASES = Path(__file__).parent / "cases"

# STAND-IN: tests/cases/isf_tank.sp, at ngspice's default temperature
RTANK, CTANK, CELSIUS = 685.0, 118.9e-15, 27.0
SWING = 0.65  # the settled peak, for the charge only; the tests take the measured one
CHARGE = 0.01 * CTANK * SWING
STEP = 0.1e-12
START = 2e-9
PERIOD = 52.77e-12  # for the schedule only
PHASES = 16
OFFSET = 1e6

# SYNTHETIC WAVES
SYNTHETIC_PERIOD = 50e-12
SYNTHETIC_STEP = 0.1e-12
SYNTHETIC_CYCLES = 60


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    times, stop = isf.schedule(START, PERIOD, PHASES)
    assert stop < 15e-9  # the deck's run
    runs = {isf.REFERENCE: [], "single": [(at, CHARGE) for at in times], "double": [(at, 2 * CHARGE) for at in times]}
    folder = tmp_path_factory.mktemp("isf")
    waves = isf.run_decks((CASES / "isf_tank.sp").read_text(), folder, runs, STEP, workers=2)
    return folder, runs, waves, isf.sensitivity(waves, runs, "tp", "tn", CTANK)


def synthetic(shifts=(), amplitude=0.6, growth=0.0, cycles=SYNTHETIC_CYCLES):
    """(time, v) of a cosine of period SYNTHETIC_PERIOD whose phase steps by each (time, shift), and whose amplitude
    changes by growth in each cycle."""
    time = np.arange(0, cycles * SYNTHETIC_PERIOD, SYNTHETIC_STEP)
    phase = 2 * math.pi * time / SYNTHETIC_PERIOD
    for at, shift in shifts:
        phase = phase + np.where(time >= at, shift, 0.0)
    return time, amplitude * (1 + growth) ** (time / SYNTHETIC_PERIOD) * np.cos(phase)


def waves_of(time, values):
    return {"time": time, "v(tp)": values / 2, "v(tn)": -values / 2}


# STAND-IN OSCILLATOR

def test_stand_in_follows_minus_sine(stand_in):
    _, _, _, figures = stand_in
    phases, gammas = figures["phases"]["single"], figures["gammas"]["single"]
    assert len(phases) == PHASES
    # The tanh limiter puts a third harmonic of about 1 / (8 Q) on the swing, so Gamma departs from -sin by up to
    # 0.033, mostly as 0.016 cos(phi). Half the step and twice the charge leave this within 0.002.
    assert np.max(np.abs(gammas + np.sin(phases))) < 0.05
    assert isf.cycle_rms(phases, gammas) == pytest.approx(1 / math.sqrt(2), rel=0.05)
    assert abs(isf.cycle_mean(phases, gammas)) < 0.01


def test_stand_in_swing_and_period(stand_in):
    _, _, _, figures = stand_in
    # Describing function of the tanh limiter at loop gain 1.9 over 0.3 V: about 0.65 V, and f0 = 1 / (2 pi sqrt(LC))
    assert figures["amplitude_v"] == pytest.approx(SWING, rel=0.01)
    assert figures["q_max_c"] == pytest.approx(CTANK * figures["amplitude_v"], rel=1e-12, abs=0)
    assert figures["period_s"] == pytest.approx(2 * math.pi * math.sqrt(592.9e-12 * CTANK), rel=0.002, abs=0)


def test_stand_in_tank_noise_equals_leeson(stand_in):
    _, _, _, figures = stand_in
    phases, gammas = figures["phases"]["single"], figures["gammas"]["single"]
    kelvin = CELSIUS + noise.KELVIN
    density = 4 * noise.BOLTZMANN * kelvin / RTANK
    measured = isf.phase_noise_dbc([(isf.cycle_rms(phases, gammas), density)], figures["q_max_c"], OFFSET)
    leeson = isf.leeson_tank_dbc(kelvin, figures["amplitude_v"], RTANK, CTANK, 1 / figures["period_s"], OFFSET)
    assert measured == pytest.approx(leeson, abs=0.5)


def test_stand_in_twice_the_charge_gives_twice_the_shift(stand_in):
    _, _, _, figures = stand_in
    single = (figures["phases"]["single"], figures["shifts"]["single"])
    double = (figures["phases"]["double"], figures["shifts"]["double"])
    assert isf.linearity(single, double) == pytest.approx(2.0, rel=0.1)


def test_shift_that_does_not_scale_fails(stand_in):
    _, runs, waves, _ = stand_in
    doctored = dict(waves, double=waves["single"])
    figures = isf.sensitivity(doctored, runs, "tp", "tn", CTANK)
    single = (figures["phases"]["single"], figures["shifts"]["single"])
    double = (figures["phases"]["double"], figures["shifts"]["double"])
    with pytest.raises(DataError, match=r"ratio of 1 where 2"):
        isf.linearity(single, double, "double")


# HAND CASES

def test_phase_noise_against_hand_calculation():
    # Gamma_rms 0.5, S 1e-22 A^2/Hz, q_max 0.1 pC, 1 MHz: 2.5e-23 / (2 x 1e-26 x (2 pi 1e6)^2) = 3.1663e-11
    assert isf.phase_noise_dbc([(0.5, 1e-22)], 1e-13, 1e6) == pytest.approx(-104.994, abs=0.002)
    # a second source of the same Gamma_rms^2 S doubles the sum
    assert isf.phase_noise_dbc([(0.5, 1e-22), (0.25, 4e-22)], 1e-13, 1e6) == pytest.approx(-101.984, abs=0.002)


def test_tank_noise_from_gamma_is_leeson_with_no_excess_noise():
    # Gamma_rms^2 = 1/2 and S = 4kT/R give kT / (R C^2 A^2 domega^2), and so does 2kT/Psig (f0 / (2 Q df))^2 with
    # Psig = A^2 / 2R and Q = omega0 R C: at 300.15 K, 685 ohm, 0.65 V and 118.9 fF, -105.908 dBc/Hz at 1 MHz
    kelvin = 300.15
    gamma_only = isf.phase_noise_dbc([(1 / math.sqrt(2), 4 * noise.BOLTZMANN * kelvin / RTANK)], CTANK * SWING, OFFSET)
    leeson = isf.leeson_tank_dbc(kelvin, SWING, RTANK, CTANK, 19e9, OFFSET)
    assert gamma_only == pytest.approx(-105.908, abs=0.002)
    assert leeson == pytest.approx(-105.908, abs=0.002)


def test_mean_and_rms_of_a_sampled_function():
    even = np.arange(16) * 2 * math.pi / 16
    assert isf.cycle_rms(even, np.sin(even)) == pytest.approx(1 / math.sqrt(2), abs=1e-12)
    assert isf.cycle_mean(even, np.sin(even)) == pytest.approx(0.0, abs=1e-12)

    uneven = np.random.default_rng(1).uniform(-math.pi, 3 * math.pi, 200)
    assert isf.cycle_rms(uneven, np.sin(uneven)) == pytest.approx(1 / math.sqrt(2), abs=2e-3)
    assert isf.cycle_mean(uneven, np.sin(uneven)) == pytest.approx(0.0, abs=2e-3)
    assert isf.cycle_mean(uneven, np.full(200, -0.3)) == pytest.approx(-0.3, abs=1e-12)
    assert isf.cycle_rms(uneven, np.full(200, -0.3)) == pytest.approx(0.3, abs=1e-12)


def test_mean_and_rms_by_the_trapezoid_rule():
    # 1, 0 and -1 at 0, pi/2 and 3pi/2, given out of order and unwrapped. Mean: (pi/4 - pi/2 + 0) / 2pi = -1/8.
    # Mean square: (pi/4 + pi/2 + pi/2) / 2pi = 5/8.
    phases, values = [-math.pi / 2, 0.0, 2.5 * math.pi], [-1.0, 1.0, 0.0]
    assert isf.cycle_mean(phases, values) == pytest.approx(-1 / 8, abs=1e-12)
    assert isf.cycle_rms(phases, values) == pytest.approx(math.sqrt(5 / 8), abs=1e-12)


def test_too_few_phases_fail():
    with pytest.raises(DataError, match="three or more distinct"):
        isf.cycle_mean([0.0, 1.0], [1.0, 1.0])
    with pytest.raises(DataError, match="three or more distinct"):
        isf.cycle_mean([0.0, 1.0, 1.0 + 2 * math.pi], [1.0, 1.0, 1.0])


def test_gamma_against_hand_calculation():
    # 0.01 rad for 1 fC against q_max 80 fC
    assert isf.gamma([0.01, -0.02], 1e-15, 80e-15) == pytest.approx([0.8, -1.6], abs=1e-12)


def test_cyclostationary_source_against_hand_calculation():
    # S_max 9e-24, so alpha is 2/3, 1/3, 0 and 1
    gammas, peak = isf.cyclostationary([1.0, -1.0, 0.5, 2.0], [4e-24, 1e-24, 0.0, 9e-24])
    assert peak == pytest.approx(9e-24, rel=1e-12, abs=0)
    assert gammas == pytest.approx([2 / 3, -1 / 3, 0.0, 2.0], abs=1e-12)


def test_flicker_corner_against_hand_calculation():
    # 1 MHz x (0.1 / 0.5)^2
    assert isf.flicker_corner_hz(1e6, 0.1, 0.5) == pytest.approx(40e3, rel=1e-12)


def test_shift_and_phase_of_a_known_step():
    # peaks at every whole period, so injections a quarter and an eighth of a period later sit at pi/2 and pi/4.
    # The second phase adds the 0.05 rad lead that the first left.
    first, second = 10.25 * SYNTHETIC_PERIOD, 30.125 * SYNTHETIC_PERIOD
    reference = synthetic()
    injected = synthetic([(first, 0.05), (second, -0.02)])
    phases, shifts = isf.injection_shifts(reference, injected, [second, first], "synthetic")
    assert phases == pytest.approx([math.pi / 2, math.pi / 4 + 0.05], abs=1e-4)
    assert shifts == pytest.approx([0.05, -0.02], abs=1e-6)


def test_gamma_of_a_known_step():
    # 0.6 V across 100 fF is 60 fC; 0.6 fC that shifts the phase by 0.006 rad gives Gamma 0.6
    at = 10.25 * SYNTHETIC_PERIOD
    waves = {isf.REFERENCE: waves_of(*synthetic()), "run": waves_of(*synthetic([(at, 0.006)]))}
    figures = isf.sensitivity(waves, {isf.REFERENCE: [], "run": [(at, 0.6e-15)]}, "tp", "tn", 100e-15)
    assert figures["amplitude_v"] == pytest.approx(0.6, rel=1e-4)
    assert figures["gammas"]["run"] == pytest.approx([0.6], abs=1e-3)


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_lead_and_lag_both_ways(shift):
    at = 10.5 * SYNTHETIC_PERIOD
    _, shifts = isf.injection_shifts(synthetic(), synthetic([(at, shift)]), [at], "synthetic")
    assert shifts == pytest.approx([shift], abs=1e-6)


def test_schedule_against_hand_calculation():
    # four phases in the order 0, 2, 1, 3 quarters, 15 cycles apart, and 15 cycles after the last
    times, stop = isf.schedule(1e-9, 50e-12, 4)
    assert times == pytest.approx([1e-9, 1.775e-9, 2.5125e-9, 3.2875e-9], abs=1e-18)
    assert stop == pytest.approx(4.0375e-9, abs=1e-18)


def test_injection_pulse_carries_its_charge_at_its_time():
    text = isf.injection_wave([(1e-9, 2e-15)])
    numbers = np.array([float(word) for word in re.findall(r"[-+]?\d[\d.e+-]*", text)])
    time, current = numbers[0::2], numbers[1::2]
    charge = np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2
    centre = np.sum((current[1:] * time[1:] + current[:-1] * time[:-1]) * np.diff(time)) / 2 / charge
    assert charge == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert centre == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert isf.injection_wave([]) == "dc 0"


def test_overlapping_pulses_fail():
    with pytest.raises(DataError, match="overlaps"):
        isf.injection_wave([(1e-9, 1e-15), (1.0005e-9, 1e-15)])


# PICKS IN BOTH ORDERS

def bumps(peaks, step=1e-3):
    """A signal at -0.5 but for parabolic bumps [(centre, height)], each positive over 0.5 on either side of its
    centre's 0.25."""
    time = np.arange(0, 4, step)
    values = np.full_like(time, -0.5)
    for centre, height in peaks:
        values = np.maximum(values, height * (1 - ((time - centre) / 0.25) ** 2))
    return time, values


@pytest.mark.parametrize("heights", [(1.0, 2.0), (2.0, 1.0)])
def test_last_peak_is_the_last_whatever_the_heights(heights):
    time, values = bumps([(1.0, heights[0]), (2.5, heights[1])])
    assert isf.last_peak(time, values, 3.0, "bumps") == pytest.approx(2.5, abs=1e-9)
    assert isf.last_peak(time, values, 2.4, "bumps") == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("heights, highest", [((1.0, 2.0), 1.6), ((2.0, 1.0), 1.3)])
def test_last_peak_is_the_highest_of_its_half_cycle(heights, highest):
    time, values = bumps([(1.3, heights[0]), (1.6, heights[1])])
    assert isf.last_peak(time, values, 3.0, "bumps") == pytest.approx(highest, abs=1e-9)


def test_no_peak_before_the_time_fails():
    time, values = bumps([(1.0, 1.0)])
    with pytest.raises(DataError, match="no positive peak"):
        isf.last_peak(time, values, 0.9, "bumps")


@pytest.mark.parametrize("second, worst", [((0.015, 0.017), 57.3), ((0.017, 0.015), 85.9)])
def test_linearity_names_the_worst_phase_in_both_orders(second, worst):
    phases = [0.5, 1.0, 1.5, 2.0]
    with pytest.raises(DataError, match=rf"at phase {worst} deg .* ratio of 1\.5 "):
        isf.linearity((phases, [0.01] * 4), (phases, [0.02, *second, 0.02]))


@pytest.mark.parametrize("double", [(0.0205, 0.019), (0.019, 0.0205)])
def test_linearity_returns_the_ratio_furthest_from_two(double):
    phases = [0.5, 1.0]
    assert isf.linearity((phases, [0.01, 0.01]), (phases, double)) == pytest.approx(1.9, abs=1e-12)


def test_linearity_leaves_out_small_shifts():
    # 0.003 is under 20 % of 0.02, so its ratio of 10 is not judged; 0.005 is over it and fails
    phases = [0.5, 1.0, 1.5]
    assert isf.linearity((phases, [0.01, 0.0003, 0.01]), (phases, [0.02, 0.003, 0.02])) == pytest.approx(2.0)
    with pytest.raises(DataError, match="ratio of 10"):
        isf.linearity((phases, [0.01, 0.0005, 0.01]), (phases, [0.02, 0.005, 0.02]))


def test_linearity_at_other_phases_fails():
    with pytest.raises(DataError, match="same phases"):
        isf.linearity(([0.5, 1.0], [0.01, 0.01]), ([0.5, 1.1], [0.02, 0.02]))


# FAILURES

@pytest.mark.parametrize("growth", [0.01, -0.01])
def test_unsettled_reference_fails(growth):
    at = 10.25 * SYNTHETIC_PERIOD
    waves = {isf.REFERENCE: waves_of(*synthetic(growth=growth)), "run": waves_of(*synthetic([(at, 0.006)]))}
    with pytest.raises(DataError, match=r"varies by [34]\.\d+ % over the 5 cycles"):
        isf.sensitivity(waves, {isf.REFERENCE: [], "run": [(at, 1e-15)]}, "tp", "tn", 100e-15)


def test_stand_in_before_it_settles_fails(stand_in):
    # From 0.6 V at t = 0 the swing still grows by 2.9 % over the 5 cycles before 0.4 ns
    _, _, waves, _ = stand_in
    with pytest.raises(DataError, match=r"varies by 2\.9\d % over the 5 cycles before 0\.4 ns"):
        isf.sensitivity(waves, {isf.REFERENCE: [], "single": [(0.4e-9, CHARGE)]}, "tp", "tn", CTANK)


def test_too_few_cycles_before_the_first_injection_fail():
    at = 3.25 * SYNTHETIC_PERIOD
    waves = {isf.REFERENCE: waves_of(*synthetic()), "run": waves_of(*synthetic([(at, 0.006)]))}
    with pytest.raises(DataError, match="where the settling check needs 5"):
        isf.sensitivity(waves, {isf.REFERENCE: [], "run": [(at, 1e-15)]}, "tp", "tn", 100e-15)


def test_too_few_cycles_after_an_injection_fail():
    at = (SYNTHETIC_CYCLES - 12.5) * SYNTHETIC_PERIOD
    with pytest.raises(DataError, match="before 10 cycles"):
        isf.injection_shifts(synthetic(), synthetic([(at, 0.01)]), [at], "synthetic")


def test_injections_too_close_fail():
    times = [10.25 * SYNTHETIC_PERIOD, 20.5 * SYNTHETIC_PERIOD]
    with pytest.raises(DataError, match="comes before the shift"):
        isf.injection_shifts(synthetic(), synthetic([(times[0], 0.01), (times[1], 0.01)]), times, "synthetic")


def test_runs_of_different_lengths_fail():
    at = 10.25 * SYNTHETIC_PERIOD
    with pytest.raises(DataError, match="both must be the same length"):
        isf.injection_shifts(synthetic(), synthetic([(at, 0.01)], cycles=SYNTHETIC_CYCLES - 1), [at], "synthetic")


def test_shift_over_a_quarter_period_fails():
    at = 10.25 * SYNTHETIC_PERIOD
    with pytest.raises(DataError, match="too large to measure"):
        isf.injection_shifts(synthetic(), synthetic([(at, 2.0)]), [at], "synthetic")


def test_missing_vector_fails():
    at = 10.25 * SYNTHETIC_PERIOD
    run = waves_of(*synthetic([(at, 0.006)]))
    del run["v(tn)"]
    waves = {isf.REFERENCE: waves_of(*synthetic()), "run": run}
    with pytest.raises(DataError, match=r"run: no vector v\(tn\)"):
        isf.sensitivity(waves, {isf.REFERENCE: [], "run": [(at, 1e-15)]}, "tp", "tn", 100e-15)


def test_template_without_placeholders_fails(tmp_path):
    template = (CASES / "isf_tank.sp").read_text().replace(isf.INJECTION, "dc 0")
    with pytest.raises(DataError, match="must hold ISF_PULSES once"):
        isf.write_deck(template, tmp_path, [], STEP)


def edited(folder, tmp_path, name, change):
    """A copy of a finished run folder with one of its files changed, or removed where change gives None."""
    copy = tmp_path / "copy"
    shutil.copytree(folder, copy)
    text = change((copy / name).read_text())
    if text is None:
        (copy / name).unlink()
    else:
        (copy / name).write_text(text)
    return copy


@pytest.mark.parametrize("name, change, message", [
    (isf.RAW_FILE, lambda text: None, "can't be read"),
    (isf.RAW_FILE, lambda text: text[:len(text) // 2], "cut short or garbled"),
    (isf.RAW_FILE, lambda text: text.replace("Values:\n 0\t", "Values:\n 0\tgarbage "), "not a number|garbled"),
    (isf.RAW_FILE, lambda text: text.replace("No. Points:", "No. Pts:"), "no number of variables or points"),
    (isf.DECK_FILE, lambda text: text.replace(" 15n ", " 20n "), "stopped early"),
], ids=["missing", "cut short", "not a number", "garbled header", "stopped early"])
def test_broken_run_fails(stand_in, tmp_path, name, change, message):
    folder = stand_in[0] / isf.REFERENCE
    isf.read_run(folder)
    with pytest.raises(DataError, match=message):
        isf.read_run(edited(folder, tmp_path, name, change))


def test_raw_file_without_a_vector_fails(stand_in, tmp_path):
    folder, runs, waves, _ = stand_in
    copy = edited(folder / "single", tmp_path, isf.RAW_FILE, lambda text: text.replace("\tv(tn)\t", "\tv(tx)\t"))
    with pytest.raises(DataError, match=r"single: no vector v\(tn\)"):
        isf.sensitivity(dict(waves, single=isf.read_run(copy)), runs, "tp", "tn", CTANK)
