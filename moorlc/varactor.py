import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 20e9
CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 125), "ss_cold": ("ss", -40), "ff_cold": ("ff", -40), "ff_hot": ("ff", 125)}
TUNES = tuple(step / 10 for step in range(13))  # V
CHANNEL_GONE = 1.2  # V on VTUNE, where only the fixed capacitance is left
LEAST_OVERDRIVE = 0.02  # V, strong inversion above this

# Valid range of the kit's sg13g2_lv_nmos_psp card, L = (0.13 - 10)um, W = (0.15 - 10)um (sg13g2_moslv_parm.lib)
LENGTH_RANGE = (0.13, 10.0)
WIDTH_RANGE = (0.15, 10.0)

# Hand loss (SG13G2 Process Specification, Sections 2.7 and 2.14; oxide from the model card)
MOBILITY = 0.02  # m2/Vs at 27 C, scaled as T^-1.5
OXIDE = 3.9 * 8.854e-12 / 2.2404e-9  # F/m2
POLY_SHEET = 7.0  # ohm/sq, salicided GatPoly
GATE_CONTACT = 15.0 + 9.0  # ohm, contact and Via1 at each end of a finger

TAG = "varactor"
FIELDS = ("vtune", "vth", "c_qs", "q_qs", "c_rf", "q_rf")
MATCH = 1e-5  # V, between a VTUNE asked for and the one the deck reports


class DataError(Exception):
    pass


# HAND EXPRESSIONS

def gate_resistance(finger_width, length, fingers=1):
    """Salicided gate of each finger with its contacts, contacted at both ends (ohm)."""
    return (POLY_SHEET * finger_width / length / 12 + GATE_CONTACT / 2) / fingers


def series_resistance(overdrive, temp, finger_width, length, fingers=1):
    """Channel in strong inversion and gate of each finger, both contacted at both ends (ohm)."""
    mobility = MOBILITY * ((temp + 273.15) / 300.15) ** -1.5
    channel = length * 1e-6 / (12 * mobility * OXIDE * finger_width * 1e-6 * overdrive)
    return channel / fingers + gate_resistance(finger_width, length, fingers)


def hand_q(capacitance, series, channel=None, gate=0.0):
    """1 / (w R C); with channel (F), only that share sits behind the channel's part (series - gate)."""
    omega = 2 * math.pi * FREQUENCY
    if channel is None:
        return 1 / (omega * series * capacitance)
    return capacitance / (omega * (channel ** 2 * (series - gate) + capacitance ** 2 * gate))


# DECK

def check_geometry(finger_width, length):
    for value, (low, high), what in ((length, LENGTH_RANGE, "length"), (finger_width, WIDTH_RANGE, "finger width")):
        if not low - 1e-9 <= value <= high + 1e-9:
            raise ValueError(f"a {what} of {value:g} um is outside the model's valid range of {low:g} to {high:g} um")


def tuning_points(extra=()):
    for tune in extra:
        if not 0.0 <= tune <= CHANNEL_GONE:
            raise ValueError(f"VTUNE {tune:g} V is outside 0 to {CHANNEL_GONE:g} V")
    points = list(TUNES)
    for tune in extra:
        if all(abs(tune - point) > MATCH for point in points):
            points.append(tune)
    return sorted(points)


def models():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    ngspice = Path(root) / "ihp-sg13g2/libs.tech/ngspice"
    if not (ngspice / "models/cornerMOSlv.lib").is_file():
        raise DataError(f"the kit's ngspice models are not under {ngspice} (PDK_ROOT {root})")
    return ngspice


def deck(corner, finger_width, length, gate, tunes):
    """Both forms of one finger side by side, each with its own AC source on the gate; one echo line a point."""
    process, temp = CORNERS[corner]
    device = f"sg13_lv_nmos w={finger_width:g}u l={length:g}u ng=1"
    lines = [f"* varactor finger w {finger_width:g} um l {length:g} um, gate {gate:g} V, both model forms, {corner}",
             f".lib {models() / 'models/cornerMOSlv.lib'} mos_{process}", f".temp {temp}",
             f"vqs gqs 0 dc {gate:g} ac 1", f"vrf grf 0 dc {gate:g} ac 1", "vtune tune 0 dc 0",
             f"xqs tune gqs tune 0 {device}", f"xrf tune grf tune 0 {device} rfmode=1",
             ".control", "set num_threads=1"]

    # Each point clears what it set, so a failed op leaves a short line rather than the last point's figures
    for tune in tunes:
        lines += [f"alter vtune dc = {tune:g}", "op",
                  'set vtune = "$&v(tune)"', 'set vth = "$&@n.xrf.nsg13_lv_nmos[vth]"',
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  "let yqs = -i(vqs)", "let yrf = -i(vrf)",
                  f"let cqs = imag(yqs) / (2 * pi * {FREQUENCY:g})", "let qqs = imag(yqs) / real(yqs)",
                  f"let crf = imag(yrf) / (2 * pi * {FREQUENCY:g})", "let qrf = imag(yrf) / real(yrf)",
                  f"echo {TAG} $vtune $vth $&cqs $&qqs $&crf $&qrf", "destroy all", "unset vtune vth"]
    return "\n".join(lines + [".endc", ".end", ""])


def run_ngspice(folder, text, ngspice="ngspice"):
    """ngspice -b on text in folder, beside the kit's .spiceinit; its standard output."""
    kit = models()
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(kit / ".spiceinit", folder)
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parents[2]), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise DataError(f"{ngspice} can't be found, so the varactor can't be simulated") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        last = ([line for line in (done.stderr + done.stdout).splitlines() if line.strip()] or ["no output"])[-1]
        raise DataError(f"ngspice exited with {done.returncode} in {folder} ({last.strip()}), see run.log")
    return done.stdout


# READING

def parse(text, tunes):
    """{vtune: point} from the deck's output, with C in fF; every VTUNE in tunes must be there exactly once."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] != [TAG]:
            continue
        if len(words) != len(FIELDS) + 1:
            raise DataError(f"output line {number}: {len(words) - 1} fields, where {len(FIELDS)} were expected, "
                            f"in {line.strip()!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise DataError(f"output line {number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise DataError(f"output line {number}: a value that is not finite in {line.strip()!r}")
        point = dict(zip(FIELDS, values))
        for form in ("qs", "rf"):
            if point[f"c_{form}"] <= 0 or point[f"q_{form}"] <= 0:
                raise DataError(f"output line {number}: C and Q of the {form} form must be positive in {line.strip()!r}")
            point[f"c_{form}"] *= 1e15
        points.append(point)

    found = {}
    for tune in tunes:
        matches = [point for point in points if abs(point["vtune"] - tune) <= MATCH]
        if len(matches) != 1:
            raise DataError(f"the ngspice output has {len(matches)} operating points at VTUNE {tune:g} V, "
                            "where 1 was expected")
        found[tune] = matches[0]
    if len(points) != len(tunes):
        raise DataError(f"the ngspice output has {len(points)} operating points, where {len(tunes)} were asked for")
    return found


# SWEEP

def least(rows, key):
    """The row with the least value of key."""
    if not rows:
        raise DataError("no rows to pick the least Q from")
    return min(rows, key=lambda row: row[key])


def sweep(corner, finger_width=2.0, length=0.13, gate=0.9, extra=(), folder=None, ngspice="ngspice"):
    """C (fF) and Q at 20 GHz of one finger in both forms against VTUNE at one corner, with the hand Q bounds.

    The hand figures take the RF form's capacitance. They are None where the overdrive is at or under 20 mV.
    """
    if corner not in CORNERS:
        raise ValueError(f"no corner {corner!r}; the corners are {', '.join(CORNERS)}")
    check_geometry(finger_width, length)
    tunes = tuning_points(extra)
    folder = Path(folder or ROOT / "build/varactor") / f"{corner}_w{finger_width:g}_l{length:g}_g{gate:g}"
    found = parse(run_ngspice(folder, deck(corner, finger_width, length, gate, tunes), ngspice), tunes)

    temp = CORNERS[corner][1]
    fixed = found[CHANNEL_GONE]
    if gate - CHANNEL_GONE - fixed["vth"] > LEAST_OVERDRIVE:
        raise DataError(f"at gate {gate:g} V the channel is still there at VTUNE {CHANNEL_GONE:g} V, "
                        "so the channel's share of the capacitance has nothing to be measured from")
    gate_ohm = gate_resistance(finger_width, length)
    rows = []
    for tune in tunes:
        point = found[tune]
        overdrive = gate - tune - point["vth"]
        row = dict(point, vtune=tune, overdrive=overdrive, c_added=point["c_rf"] - point["c_qs"],
                   hand_whole=None, hand_channel=None)
        if overdrive > LEAST_OVERDRIVE:
            series = series_resistance(overdrive, temp, finger_width, length)
            capacitance = point["c_rf"] * 1e-15
            channel = max(point["c_rf"] - fixed["c_rf"], 0.0) * 1e-15
            row["hand_whole"] = hand_q(capacitance, series)
            row["hand_channel"] = hand_q(capacitance, series, channel, gate_ohm)
        rows.append(row)
    return {"corner": corner, "rows": rows, "least_qs": least(rows, "q_qs"), "least_rf": least(rows, "q_rf")}


# COMMAND LINE

def hand(value):
    return f"{value:8.1f}" if value is not None else "Vov<=20mV"


def table(result, finger_width, length, gate):
    process, temp = CORNERS[result["corner"]]
    lines = [f"{result['corner']} ({process}, {temp} C): one finger w {finger_width:g} um, l {length:g} um, gate {gate:g} V, "
             f"{FREQUENCY / 1e9:g} GHz, C in fF",
             "vtune_v  vth_v  vov_v   c_qs   q_qs   c_rf   q_rf  c_rf-qs  hand_q_whole  hand_q_channel"]
    for row in result["rows"]:
        lines.append(f"{row['vtune']:7.2f} {row['vth']:6.3f} {row['overdrive']:6.3f} {row['c_qs']:6.3f} {row['q_qs']:6.1f} "
                     f"{row['c_rf']:6.3f} {row['q_rf']:6.1f} {row['c_added']:8.3f} {hand(row['hand_whole']):>13} "
                     f"{hand(row['hand_channel']):>15}")
    qs, rf = result["least_qs"], result["least_rf"]
    lines.append(f"least Q: quasi-static {qs['q_qs']:.1f} at VTUNE {qs['vtune']:g} V, RF {rf['q_rf']:.1f} at VTUNE "
                 f"{rf['vtune']:g} V, hand there {hand(rf['hand_whole']).strip()} whole, "
                 f"{hand(rf['hand_channel']).strip()} channel share")
    return "\n".join(lines)


def vco_finger():
    """Finger width and length of the VCO's varactor, and the gate bias that its divider sets from 1.2 V."""
    from moorlc.cells import SIZES, VCO_SIZES

    sizes, divider = SIZES["varactor_coupled"], VCO_SIZES["varactor_bias"]
    return sizes["finger_width"], sizes["length"], 1.2 * divider["lower"] / (divider["upper"] + divider["lower"])


def main(argv=None):
    width, length, gate = vco_finger()
    parser = argparse.ArgumentParser(prog="python3 -m moorlc.varactor",
                                     description="C and Q at 20 GHz of one varactor finger against VTUNE, both model forms")
    parser.add_argument("--width", type=float, default=width, help=f"finger width in um (the VCO's, {width:g})")
    parser.add_argument("--length", type=float, default=length, help=f"gate length in um (the VCO's, {length:g})")
    parser.add_argument("--gate", type=float, default=gate, help=f"gate bias in V (the VCO's, {gate:g})")
    parser.add_argument("--corner", choices=CORNERS, action="append", help="one corner, repeatable (all five)")
    parser.add_argument("--tune", type=float, action="append", default=[], help="a VTUNE point to add, repeatable")
    parser.add_argument("--jobs", type=int, default=2, help="corners run at a time (2)")
    parser.add_argument("--out", type=Path, default=ROOT / "build/varactor", help="folder for the runs")
    options = parser.parse_args(argv)

    def run(corner):
        return sweep(corner, options.width, options.length, options.gate, options.tune, options.out)

    try:
        with ThreadPoolExecutor(max(1, options.jobs)) as pool:
            results = list(pool.map(run, options.corner or CORNERS))
    except (DataError, ValueError) as error:
        print(f"varactor: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(table(result, options.width, options.length, options.gate) for result in results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
