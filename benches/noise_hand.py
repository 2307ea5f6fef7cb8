import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moorlc import fom, noise, spiral_model  # noqa: E402
from moorlc.measure import DataError, spice_lines, spice_number  # noqa: E402
from moorlc.netlist import NetlistError, read_subcircuits  # noqa: E402
from moorlc.wiring import node  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
CORNER = "mos_tt"
POINT = "vt25"
TUNE_V = 0.25
LOW_HZ = 100e6
LONG_CHANNEL_GAMMA = 2 / 3
SPAN_HZ = 0.5e9  # either side of f_res in the .ac runs without the spiral
SPAN_POINTS = 21
CHOKE_H = 1.0  # keeps the tank's DC path once the spiral is taken out, and is open at 20 GHz
SUM_TOLERANCE = 1e-3  # the device spectra must add up to ngspice's total
MOS = "sg13_lv_nmos"
FINGER_SIZES = ("w", "l", "as", "ad", "ps", "pd")
NUMBER = r"([-+]?\d[\d.]*(?:e[-+]?\d+)?)"


# RUN FOLDER

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise DataError(f"{path}: can't be read ({error.strerror or error})") from None


def run_settings(folder, corner=CORNER):
    """(deck lines outside .control, .lib lines, temperature in C, vdd) of the bench's run.sp at the MOS corner."""
    path = folder / noise.DECK_FILE
    text = read_text(path)
    kept, libraries, inside = [], [], False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] == [".control"]:
            inside = True
        elif words[:1] == [".endc"]:
            inside = False
        elif not inside and words[:1] != [".end"]:
            kept.append(line)
            if words[:1] == [".lib"]:
                libraries.append(line)
    if inside:
        raise DataError(f"{path}: .control has no .endc")
    lines = spice_lines(text, skip_title=True)
    temperatures = [line.split()[1] for line in lines if line.startswith(".temp ") and len(line.split()) == 2]
    supplies = re.findall(r"(?:^|\s)vdd=(\S+)", "\n".join(line for line in lines if line.startswith(".param")))
    if len(temperatures) != 1:
        raise DataError(f"{path}: {len(temperatures)} .temp lines, where the bench has one")
    if len(set(supplies)) != 1:
        raise DataError(f"{path}: the deck sets vdd {len(set(supplies))} ways, where one value was expected")
    if not any(line.split()[-1].lower() == corner for line in libraries):
        raise DataError(f"{path}: no '.lib ... {corner}' line, so this is not a run at {corner.removeprefix('mos_')}")
    includes = [line for line in kept if re.fullmatch(r'\s*\.include\s+"?cells\.spice"?\s*', line, re.IGNORECASE)]
    if len(includes) != 1 or not any(line.lower().startswith("iac ") for line in kept):
        raise DataError(f"{path}: the deck must include cells.spice once and drive the tank from iac")
    return kept, libraries, spice_number(temperatures[0]), spice_number(supplies[0])


def bench_figures(folder, kelvin, vdd):
    """The bench's own figures at VTUNE 0.25 V, as moorlc.noise computes them, with the pair's gm a side."""
    log = read_text(folder / noise.LOG_FILE)
    found = dict(noise.GM_LINE.findall(log))
    if POINT not in found:
        raise DataError(f"{folder / noise.LOG_FILE}: no gm_s_{POINT} line, so the run has no point at VTUNE {TUNE_V} V")
    gm = spice_number(found[POINT])
    if gm <= 0:
        raise DataError(f"{folder / noise.LOG_FILE}: the pair's gm at {POINT} is {gm:g} S")
    paths = [folder / f"{kind}_{POINT}.raw" for kind in ("ac", "noise", "tran")]
    figures = noise.point_figures(*paths, gm, kelvin, vdd)
    figures["gm_s"] = gm
    return figures


# NETLIST

class Element:
    def __init__(self, words):
        self.name = words[0].lower()
        plain = [word for word in words[1:] if "=" not in word]
        self.parameters = {key.lower(): value for key, _, value in (word.partition("=") for word in words[1:] if "=" in word)}
        self.words = words
        kind = self.name[0]
        if kind == "x":
            if len(plain) < 2:
                raise DataError(f"cells.spice: the instance {words[0]} names no subcircuit")
            self.nets, self.model = [net.lower() for net in plain[:-1]], plain[-1].lower()
        elif kind in "rcl":
            if len(plain) != 3:
                raise DataError(f"cells.spice: the element line {' '.join(words)!r} is garbled")
            self.nets, self.model = [net.lower() for net in plain[:2]], kind
            self.value = spice_number(plain[2])
        else:
            self.nets, self.model = [net.lower() for net in plain], kind

    def number(self, key):
        if key not in self.parameters:
            raise DataError(f"cells.spice: {self.words[0]} has no {key}")
        return spice_number(self.parameters[key])


def read_vco(folder):
    """(.subckt line, body lines, [Element]) of the vco in the run's cells.spice."""
    path = folder / "cells.spice"
    text = read_text(path)
    try:
        cell = read_subcircuits(text, str(path)).get("vco")
    except NetlistError as error:
        raise DataError(str(error)) from None
    if cell is None:
        raise DataError(f"{path}: no complete .subckt vco")
    lines = text.splitlines()
    body = [line for line in lines[cell.first:cell.last - 1] if line.split() and not line.startswith("*")]
    if any(line.startswith("+") for line in body):
        raise DataError(f"{path}: a continuation line, which the extraction never writes")
    return lines[cell.first - 1], body, [Element(line.split()) for line in body]


def one(elements, test, what):
    found = [element for element in elements if test(element)]
    if len(found) != 1:
        raise DataError(f"cells.spice: {len(found)} {what}, where exactly one was expected")
    return found[0]


def tank_spiral(elements):
    """(Spiral, its element, feed inductance in H, [feed wiring R]) of the tank's inductor3 as extracted."""
    spiral = one(elements, lambda element: element.model == "inductor3", "inductor3 instances")
    try:
        shape = spiral_model.Spiral(spiral.number("w"), spiral.number("s"), spiral.number("d"),
                                    int(round(spiral.number("nr_r"))), centre_tap=True)
    except spiral_model.ModelError as error:
        raise DataError(f"cells.spice: {spiral.words[0]}: {error}") from None
    feeds = spiral.number("lfa") + spiral.number("lfb")
    ends = {spiral.nets[0], spiral.nets[2]}
    wires = [element for element in elements if element.model == "r" and set(element.nets) & ends]
    if len(wires) != 2:
        raise DataError(f"cells.spice: {len(wires)} resistors on the spiral's ends, where the feed wiring has two")
    return shape, spiral, feeds, wires


def pair_finger(elements):
    """The first single finger of the pair whose gate is on TN, in the RF form."""
    for element in elements:
        if element.model == MOS and element.parameters.get("rfmode") == "1" and "m" not in element.parameters \
                and len(element.nets) == 4 and [node(net) for net in element.nets[:3]] == ["tp", "tn", "cs"]:
            return element
    raise DataError("cells.spice: no single pair finger with its drain on TP, gate on TN and source on CS")


def pair_wire(elements):
    """The drain wiring resistance between TP and the pair's fingers."""
    wire = one(elements, lambda element: element.model == "r" and {node(net) for net in element.nets} == {"tp"}
               and any(net != "tp" and net.endswith("pair") for net in element.nets), "wires from TP to the pair")
    return wire.value


def group(element, spiral_name, tail_names):
    """The part of the VCO that a noise source belongs to, by its nets."""
    if element is None:
        return "output loads (bench)"
    nets = set(element.nets)
    if element.name == spiral_name or any(net.startswith(f"{spiral_name}_sub") for net in nets) \
            or any(net.endswith("_feed") for net in nets):
        return "tank spiral, substrate, feeds"
    if element.model == MOS and nets & {"tp_pair", "tn_pair"}:
        return "pair"
    if element.model == "r" and nets & {"tp_pair", "tn_pair", "cs_pair"}:
        return "pair wiring"
    if element.model == "rppd" and "vvar" in nets:
        return "varactor bias rppd"
    if element.model == "rppd" and nets & {"vbuf", "gbp", "gbn"}:
        return "buffer bias rppd"
    if {node(net) for net in nets} & {"xvar_gp", "xvar_gn", "vtune"} or nets & {"tp_plate", "tn_plate"}:
        return "varactors, coupling, wiring"
    if nets & {"outp", "outn", "gbp", "gbn"}:
        return "buffers"
    if element.name in tail_names or any(net.startswith(tuple(f"{name}_sub" for name in tail_names)) for net in nets) \
            or nets & {"tail", "ibias", "cs"}:
        return "tail and mirror"
    return "other"


# NGSPICE

def run_deck(work, name, text):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    log = work / f"{name}.log"
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                              env=environment)
    output = log.read_text(errors="replace")
    errors = [line for line in output.splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode or errors:
        raise DataError(f"{log}: ngspice {'exited ' + str(done.returncode) if done.returncode else 'reports'}"
                        f"{': ' + errors[0] if errors else ''}")
    return output


def printed(output, start=None, stop=None):
    """{vector: value} of the 'name = value' lines, between two echoed markers where given. A marker that
    ngspice did not print, or a value that is no number, is an error."""
    for marker, keep in ((start, -1), (stop, 0)):
        if marker:
            if marker not in output:
                raise DataError(f"ngspice printed no {marker} marker")
            output = output.split(marker, 1)[keep]
    values = {}
    for name, value in re.findall(rf"^(\S[^=\n]*?) = {NUMBER}\s*$", output, re.MULTILINE | re.IGNORECASE):
        name = name.strip().lower()
        try:
            number = float(value)
        except ValueError:
            raise DataError(f"ngspice printed {name} = {value}, which is no number") from None
        # ngspice names two of the PSP model's flicker sources alike, so repeats add as noise does
        values[name] = math.hypot(values[name], number) if name in values else number
    return values


def need(values, key, where):
    if key not in values:
        raise DataError(f"{where}: ngspice printed no {key}")
    return values[key]


def control(*lines):
    return "\n".join([".control", "set num_threads=1", *lines, ".endc", ".end", ""])


def bench_deck(kept, cells_name, body):
    lines = [re.sub(r"cells\.spice", cells_name, line) if ".include" in line.lower() and "cells.spice" in line else line
             for line in kept]
    return "\n".join(lines) + "\n" + body


def write_cells(work, name, vco, drop=(), add=()):
    """A copy of the vco subcircuit with the named elements left out and lines added."""
    header, vco_lines = vco
    dropped = {element.lower() for element in drop}
    lines = [line for line in vco_lines if line.split()[0].lower() not in dropped]
    if len(vco_lines) - len(lines) != len(dropped):
        raise DataError(f"cells.spice: the variant {name} leaves out {len(vco_lines) - len(lines)} elements "
                        f"of the {len(dropped)} named")
    path = work / f"cells_{name}.spice"
    path.write_text("\n".join([f"* vco, {name}", header, *lines, *add, ".ends vco", ""]))
    return path.name


# CHECK 1: Q

def spiral_admittance(shape, feeds, wires, frequency, celsius):
    """Differential admittance of the spiral model's ladder with the feeds' L and R, centre tap at AC ground."""
    resistance = sum(wire.value * (1 + spice_number(wire.parameters.get("tc1", "0")) * (celsius - 27.0)) for wire in wires)
    impedance = spiral_model.ladder(shape).impedance(frequency, celsius) + 2j * math.pi * frequency * feeds + resistance
    return 1 / impedance, impedance


def susceptance_at(path, omega):
    """(Im Y, d Im Y / d omega, Re Y) at omega from an .ac raw file of the tank nodes, by a cubic fit."""
    sweep = noise.read_sweep(path)
    plus, minus = (noise.sweep_vector(sweep, name, path) for name in noise.TANK)
    admittance = 1 / (plus - minus)
    scaled = 2 * math.pi * sweep["frequency"] / omega
    imaginary = np.polynomial.Polynomial.fit(scaled, admittance.imag, 3)
    real = np.polynomial.Polynomial.fit(scaled, admittance.real, 3)
    return float(imaginary(1.0)), float(imaginary.deriv()(1.0)) / omega, float(real(1.0))


def q_check(work, kept, vco, elements, bench, celsius):
    shape, spiral, feeds, wires = tank_spiral(elements)
    f_res, conductance = bench["f_res_hz"], bench["conductance_s"]
    omega = 2 * math.pi * f_res
    ladder = spiral_model.ladder(shape)
    effective = ladder.impedance(f_res, celsius).imag / omega
    low = ladder.series + ladder.l1
    sheet = spiral_model.inductance(shape)
    admittance, impedance = spiral_admittance(shape, feeds, wires, f_res, celsius)
    inductance = impedance.imag / omega
    q_hand = 1 / (omega * inductance * conductance)

    # Inductor slope, by difference on the model
    step = 1e-5 * f_res
    slope_spiral = (spiral_admittance(shape, feeds, wires, f_res + step, celsius)[0].imag
                    - spiral_admittance(shape, feeds, wires, f_res - step, celsius)[0].imag) / (4 * math.pi * step)

    # Tank without its spiral, and without one branch at a time
    varactors = [element.words[0] for element in elements
                 if element.model == MOS and element.parameters.get("rfmode") == "1" and element.nets[0] == element.nets[2]]
    buffer_gates = {element.nets[1] for element in elements if element.model == MOS and element.nets[0] in ("outp", "outn")}
    couplings = [element.words[0] for element in elements
                 if element.model == "cap_cmim" and {node(net) for net in element.nets} & {"tp", "tn"}
                 and set(element.nets) & buffer_gates]
    oxide = [element.words[0] for element in elements if element.model == "c"
             and any(net.startswith(f"{spiral.name}_sub") for net in element.nets)
             and {node(net) for net in element.nets} & {"tp", "tn"}]
    if len(varactors) != 2 or len(couplings) != 2 or len(oxide) != 2:
        raise DataError(f"cells.spice: {len(varactors)} varactor devices, {len(couplings)} buffer coupling capacitors "
                        f"and {len(oxide)} spiral oxide capacitors on the tank, where two of each were expected")
    chokes = [f"Lchoke_a {spiral.words[1]} {spiral.words[2]} {CHOKE_H}", f"Lchoke_b {spiral.words[3]} {spiral.words[2]} {CHOKE_H}"]
    variants = {"no_spiral": [], "no_varactors": varactors, "no_buffers": couplings, "no_substrate": oxide}
    slopes = {}
    for name, extra in variants.items():
        cells = write_cells(work, name, vco, [spiral.words[0], *extra], chokes)
        sweep = f"ac lin {SPAN_POINTS} {f_res - SPAN_HZ:.6e} {f_res + SPAN_HZ:.6e}"
        run_deck(work, f"ac_{name}", bench_deck(kept, cells, control(
            "set filetype=ascii", f"alterparam vt = {TUNE_V}", "reset", sweep, f"write ac_{name}.raw v(xdut.tp) v(xdut.tn)")))
        slopes[name] = susceptance_at(work / f"ac_{name}.raw", omega)
    rest_b, rest_slope, rest_g = slopes["no_spiral"]

    # The spiral model put back: its resonance and Q against the bench's
    total_b = rest_b + admittance.imag
    total_slope = rest_slope + slope_spiral
    rebuilt_f = f_res * (1 - total_b / (omega * total_slope))
    rebuilt_q = omega / (2 * conductance) * total_slope

    # Each term is a branch's d Im(Y) / d omega less its Im(Y) / omega, which an ideal L or C makes zero
    capacitance = 1 / (omega**2 * inductance)
    terms = {"spiral and feeds (L falls with f, R)": (slope_spiral - capacitance) / (2 * capacitance)}
    excess = rest_slope - rest_b / omega
    for name, label in (("no_varactors", "varactors behind their wiring"), ("no_buffers", "buffers behind their cmim"),
                        ("no_substrate", "spiral oxide and substrate")):
        terms[label] = (excess - slopes[name][1] + slopes[name][0] / omega) / (2 * capacitance)
    terms["pair, parasitics, remainder"] = (total_slope - 2 * capacitance) / (2 * capacitance) - sum(terms.values())

    return {
        "q_hand": q_hand, "inductance": inductance, "effective": effective, "low": low, "sheet": sheet, "feeds": feeds,
        "q_low": 1 / (omega * (low + feeds) * conductance), "series_r": impedance.real,
        "spiral_g": admittance.real, "rebuilt_f": rebuilt_f, "rebuilt_q": rebuilt_q, "rebuilt_g": rest_g + admittance.real,
        "terms": terms, "shape": shape,
    }


# CHECK 2: F

def gamma_deck(libraries, celsius, finger, bias, f_res):
    parameters = " ".join(word for word in finger.words[1:] if "=" in word and not word.lower().startswith("m="))
    drain, gate, source = bias
    return "\n".join([
        "* one pair finger at the VCO's balanced bias, every terminal held",
        *libraries,
        f".temp {celsius:g}",
        f"vd drain_supply 0 dc {drain:.6f}",
        "vmeter drain_supply drain dc 0",
        f"vg gate_supply 0 dc {gate:.6f} ac 1",
        "vgmeter gate_supply gate dc 0",
        f"vs source 0 dc {source:.6f}",
        f"x1 drain gate source 0 {MOS} {parameters}",
        # Noiseless read-outs of the terminal currents, 1 V per A
        "hdrain drain_current 0 vmeter 1",
        "hdifference difference 0 poly(2) vmeter vgmeter 0 1 -1",
    ]) + "\n" + control(
        "op",
        "print @n.x1.nsg13_lv_nmos[gm] @n.x1.nsg13_lv_nmos[ids] @n.x1.nsg13_lv_nmos[vgs] @n.x1.nsg13_lv_nmos[vds] "
        "@n.x1.nsg13_lv_nmos[vsb]",
        "echo @@high", f"noise v(drain_current) vg lin 1 {f_res:.6e} {f_res:.6e} 1", "print all",
        "echo @@low", f"noise v(drain_current) vg lin 1 {LOW_HZ:.6e} {LOW_HZ:.6e} 1", "print all",
        "echo @@difference", f"noise v(difference) vg lin 1 {f_res:.6e} {f_res:.6e}", "print onoise_spectrum",
        "echo @@end")


def f_check(work, kept, libraries, elements, bench, celsius, kelvin):
    finger = pair_finger(elements)
    for key in FINGER_SIZES:
        finger.number(key)
    f_res = bench["f_res_hz"]
    nets = [f"v(xdut.{net})" for net in finger.nets[:3]]
    if finger.nets[3] != "vss":
        raise DataError(f"cells.spice: the pair finger {finger.words[0]} has its bulk on {finger.nets[3]}, not VSS")

    # Operating point and noise contributions of the bench deck
    output = run_deck(work, "bench_noise", bench_deck(kept, "cells.spice", control(
        f"alterparam vt = {TUNE_V}", "reset", "op",
        "print " + " ".join(nets),
        # The points-per-summary argument makes ngspice keep each device's spectrum
        "echo @@noise", f"noise v(xdut.tp, xdut.tn) iac lin 1 {f_res:.6e} {f_res:.6e} 1", "print all", "echo @@end")))
    where = work / "bench_noise.log"
    point = printed(output, stop="@@noise")
    bias = [need(point, net, where) for net in nets]
    spectra = printed(output, "@@noise", "@@end")
    total_in = need(spectra, "inoise_spectrum", where)
    total_out = need(spectra, "onoise_spectrum", where)
    sources = {name[len("onoise_"):]: value for name, value in spectra.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {name: value for name, value in sources.items()
               if not any(name.startswith((other + "_", other + " ")) for other in sources if other != name)}
    if abs(math.sqrt(sum(value**2 for value in devices.values())) / total_out - 1) > SUM_TOLERANCE:
        raise DataError(f"{where}: the device spectra do not add up to onoise_spectrum")
    noise_f = total_in**2 / (4 * noise.BOLTZMANN * kelvin * bench["conductance_s"])

    by_name = {element.name: element for element in elements}
    spiral_name = one(elements, lambda element: element.model == "inductor3", "inductor3 instances").name
    tail_names = [element.name for element in elements if element.model == "inductor"]
    shares = {}
    for name, value in devices.items():
        parts = name.split(".")
        element = by_name.get(parts[2]) if len(parts) > 2 and parts[1] == "xdut" else None
        if element is None and not (len(parts) == 1 and name.startswith("rload")):
            raise DataError(f"{where}: the noise source {name} belongs to no element of the bench or the vco")
        part = group(element, spiral_name, tail_names)
        shares[part] = shares.get(part, 0.0) + (value / total_out) ** 2 * noise_f
    mechanisms = {}
    for name, value in sources.items():
        if f".{finger.name}.nsg13_lv_nmos_" in name:
            mechanism = name.rsplit("_", 1)[-1]
            mechanisms[mechanism] = mechanisms.get(mechanism, 0.0) + value**2
    finger_total = need(devices, f"n.xdut.{finger.name}.nsg13_lv_nmos", where) ** 2

    # One finger alone, every terminal held at its bias
    output = run_deck(work, "gamma", gamma_deck(libraries, celsius, finger, bias, f_res))
    where = work / "gamma.log"
    op = printed(output, stop="@@high")
    gm = need(op, "@n.x1.nsg13_lv_nmos[gm]", where)
    scale = 4 * noise.BOLTZMANN * kelvin * gm
    high = printed(output, "@@high", "@@low")
    low = printed(output, "@@low", "@@difference")
    difference = printed(output, "@@difference", "@@end")
    flicker_low = low.get("onoise_n.x1.nsg13_lv_nmos_flicker", 0.0)
    gamma = {
        "high": need(high, "onoise_spectrum", where) ** 2 / scale,
        "low": need(low, "onoise_spectrum", where) ** 2 / scale,
        "low_thermal": (need(low, "onoise_spectrum", where) ** 2 - flicker_low**2) / scale,
        "in_place": need(difference, "onoise_spectrum", where) ** 2 / scale,
    }
    channel = sum(high.get(f"onoise_n.x1.nsg13_lv_nmos_{key}", 0.0) ** 2 for key in ("idid", "igig")) / scale

    gain = bench["loop_gain"]
    wire = pair_wire(elements)
    # The pair's noise enters behind the drain wiring, whose far end sees the pair's -gm a side (jwC left out, 0.04 %)
    wiring_gain = 1 / (1 - wire * bench["gm_s"]) ** 2
    return {
        "finger": finger, "bias": bias, "op": op, "gamma": gamma, "channel": channel, "gain": gain,
        "f_hand": 1 + gamma["high"] * gain, "f_long": 1 + LONG_CHANNEL_GAMMA * gain, "f_rerun": noise_f,
        "shares": shares, "wire": wire, "wiring_gain": wiring_gain,
        "pair_predicted": gamma["in_place"] * gain * wiring_gain,
        "mechanisms": {key: value / finger_total for key, value in mechanisms.items()},
    }


# REPORT

def row(name, hand, bench):
    return f"  {name:28s} {hand:10.3f} {bench:10.3f} {100 * (hand / bench - 1):+8.2f} %"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/noise_hand.py",
                                     description="Hand checks of the noise bench's Q, F and L(1 MHz) at tt, VTUNE 0.25 V.")
    parser.add_argument("run_dir", type=Path, help="a tt run folder of the noise bench")
    parser.add_argument("--work", type=Path, help="folder for the ngspice decks (default: a new one under /tmp)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        folder = args.run_dir
        if not folder.is_dir():
            raise DataError(f"{folder}: no such folder")
        kept, libraries, celsius, vdd = run_settings(folder)
        kelvin = celsius + noise.KELVIN
        bench = bench_figures(folder, kelvin, vdd)
        header, vco_lines, elements = read_vco(folder)
        if shutil.which("ngspice") is None:
            raise DataError("ngspice is not on the PATH")
        if not SPICEINIT.is_file():
            raise DataError(f"{SPICEINIT}: missing, so ngspice can't load the kit's OSDI models")
        work = args.work or Path(tempfile.mkdtemp(prefix="noise_hand_"))
        work.mkdir(parents=True, exist_ok=True)
        shutil.copy(SPICEINIT, work / ".spiceinit")
        shutil.copy(folder / "cells.spice", work / "cells.spice")
        tank = q_check(work, kept, (header, vco_lines), elements, bench, celsius)
        device = f_check(work, kept, libraries, elements, bench, celsius, kelvin)
        rp = 1 / bench["conductance_s"]
        signal = bench["swing_v"] ** 2 / (2 * rp)
        pn_hand = noise.leeson_dbc(device["f_hand"], kelvin, signal, bench["carrier_hz"], tank["q_hand"])
    except (DataError, fom.FomError, spiral_model.ModelError) as error:
        print(f"noise_hand: {error}", file=sys.stderr)
        return 1

    shape = tank["shape"]
    lines = [
        f"run {folder}, {celsius:g} C, VTUNE {TUNE_V} V, work folder {work}",
        f"bench: f_res {bench['f_res_hz'] / 1e9:.3f} GHz, f0 {bench['carrier_hz'] / 1e9:.3f} GHz, G {bench['conductance_s'] * 1e3:.3f} mS "
        f"(Rp {rp:.1f} ohm), loop gain {bench['loop_gain']:.3f}, A {bench['swing_v']:.4f} V",
        f"  {'':28s} {'hand':>10s} {'bench':>10s} {'hand/bench':>10s}",
        "",
        "Q",
        f"  spiral w {shape.w * 1e6:g} s {shape.s * 1e6:g} d {shape.d * 1e6:g} um, {shape.turns} turns, LA to LB with LC at AC ground",
        f"  L used: {tank['effective'] * 1e12:.1f} pH spiral at f_res (Im Z / omega of the model's ladder) + "
        f"{tank['feeds'] * 1e12:.2f} pH feeds (lfa + lfb) = {tank['inductance'] * 1e12:.1f} pH, effective at f_res",
        f"  spiral at low frequency {tank['low'] * 1e12:.1f} pH, current sheet {tank['sheet'] * 1e12:.1f} pH; "
        f"Q with the low-frequency L {tank['q_low']:.3f}",
        f"  spiral and feeds alone: {tank['series_r']:.3f} ohm series, "
        f"{100 * tank['spiral_g'] / bench['conductance_s']:.1f} % of G",
        row("Rp / (omega0 L)", tank["q_hand"], bench["q"]),
        f"  rest of the tank from .ac plus the spiral model: f_res {tank['rebuilt_f'] / 1e9:.3f} GHz, "
        f"Q {tank['rebuilt_q']:.3f}, Re Y + gm/2 {(tank['rebuilt_g'] + bench['gm_s'] / 2) * 1e3:.3f} mS",
        "  bench Q over hand Q, 1 + the sum of these slope terms of d Im(Y) / d omega against 2C:",
    ]
    lines += [f"    {label:36s} {100 * value:+7.2f} %" for label, value in tank["terms"].items()]
    gamma, point = device["gamma"], device["op"]
    finger = device["finger"]
    drain, gate, source = device["bias"]
    lines += [
        "",
        "F",
        f"  finger {finger.words[0]} as extracted, {' '.join(word for word in finger.words[1:] if '=' in word)}",
        f"  bias from the bench deck's .op: Vgs {gate - source:.4f} V, Vds {drain - source:.4f} V, Vbs {-source:.4f} V, "
        f"Id {point.get('@n.x1.nsg13_lv_nmos[ids]', float('nan')) * 1e6:.1f} uA, "
        f"gm {point['@n.x1.nsg13_lv_nmos[gm]'] * 1e3:.4f} mS",
        f"  gamma = S_id / 4kT gm, gate and drain held: {gamma['high']:.3f} at {bench['f_res_hz'] / 1e9:.3f} GHz "
        f"(channel alone {device['channel']:.3f}), {gamma['low_thermal']:.3f} at {LOW_HZ / 1e6:g} MHz without flicker "
        f"({gamma['low']:.3f} with it); long channel {LONG_CHANNEL_GAMMA:.3f}",
        f"  gamma of the current that reaches the tank, S(i_d - i_g) / 4kT gm: {gamma['in_place']:.3f}",
        row("1 + gamma x loop gain", device["f_hand"], bench["noise_factor"]),
        row("1 + 2/3 x loop gain", device["f_long"], bench["noise_factor"]),
        f"  re-run of the bench's .noise at f_res: F {device['f_rerun']:.3f}, by part:",
    ]
    parts = sorted(device["shares"].items(), key=lambda item: -item[1])
    lines += [f"    {label:36s} {value:7.3f}  ({100 * value / device['f_rerun']:4.1f} %)" for label, value in parts if value >= 5e-4]
    lines.append(f"    under 0.0005: {', '.join(label for label, value in parts if value < 5e-4) or 'none'}")
    lines.append(f"    all but the pair {device['f_rerun'] - device['shares'].get('pair', 0.0):.3f}")
    mechanisms = ", ".join(f"{key} {100 * value:.1f} %" for key, value in
                           sorted(device["mechanisms"].items(), key=lambda item: -item[1]) if value >= 0.005)
    lines += [
        f"  one pair finger in place: {mechanisms}",
        f"  pair by hand: {gamma['in_place']:.3f} x {device['gain']:.3f} x {device['wiring_gain']:.4f} "
        f"(1 / (1 - {device['wire']:.2f} ohm x gm)^2, its noise entering behind the drain wiring) = "
        f"{device['pair_predicted']:.3f}, against {device['shares'].get('pair', 0.0):.3f}",
        "",
        "L(1 MHz)",
        f"  hand: F {device['f_hand']:.3f}, Q {tank['q_hand']:.3f}, Psig = A^2 / 2Rp {10 * math.log10(signal / 1e-3):.2f} dBm, "
        f"f0 {bench['carrier_hz'] / 1e9:.3f} GHz",
        f"  {'':28s} {pn_hand:10.2f} {bench['pn_dbc']:10.2f} {pn_hand - bench['pn_dbc']:+8.2f} dB  dBc/Hz",
        f"  of which Q {-20 * math.log10(tank['q_hand'] / bench['q']):+.2f} dB, "
        f"F {10 * math.log10(device['f_hand'] / bench['noise_factor']):+.2f} dB",
        "",
        f"{time.monotonic() - started:.1f} s",
    ]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
