"""Sizing studies of the VCO schematic outside CI, on benches/vco_tran.sp and moorlc/measure.py.

    python3 benches/vco_study.py allowance   25 fF across the tank, at the five corners
    python3 benches/vco_study.py loss        the varactor's hand-calculated channel and gate loss across the tank
    python3 benches/vco_study.py loss_channel  the same, with only the channel's share of the capacitance behind it
    python3 benches/vco_study.py width       the pair's width against start-up at ss_hot and ss_cold
    python3 benches/vco_study.py extracted   every cell from its extracted netlist (after signoff run), no routing

Each run works in build/study/vco/NAME/ and prints one line of figures.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moorlc import measure  # noqa: E402
from moorlc.cells import SIZES, VCO_SIZES  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
CORNERS = {"tt": ("tt", 27, "typ"), "ss_hot": ("ss", 125, "wcs"), "ss_cold": ("ss", -40, "wcs"),
           "ff_cold": ("ff", -40, "bcs"), "ff_hot": ("ff", 125, "bcs")}
TUNES = (0.0, 0.3, 0.4, 0.5, 0.6, 0.7, 1.2)
WORKERS = 6

# Hand loss of the varactor (SG13G2 Process Specification, Sections 2.7 and 2.14; oxide from the model card)
MOBILITY = 0.02  # m2/Vs at 27 C, scaled as T^-1.5
OXIDE = 3.9 * 8.854e-12 / 2.2404e-9  # F/m2
POLY_SHEET = 7.0  # ohm/sq, salicided GatPoly
GATE_CONTACT = 15.0 + 9.0  # ohm, contact and Via1 at each end of a finger
FREQUENCY = 20e9


def subcircuits(text):
    found, name, body = {}, None, []
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            name, body = words[1], [line]
        elif name:
            body.append(line)
            if words[:1] == [".ends"]:
                found[name] = "\n".join(body)
                name = None
    return found


def header(corner):
    process, temp, rc = CORNERS[corner]
    return [f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".lib {MODELS}/cornerRES.lib res_{rc}",
            f".lib {MODELS}/cornerCAP.lib cap_{rc}", f".temp {temp}"]


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), timeout=1800)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return done.stdout


def tran(name, corner, tunes, vco_lines=(), pair_scale=1.0, length="20n", extracted=False):
    """The tran deck on the schematic, with lines added to the vco subcircuit. Returns measure's figures."""
    folder = ROOT / "build/study/vco" / name
    shutil.rmtree(folder, ignore_errors=True)
    cells = subcircuits((ROOT / "build/netlist/vco.spice").read_text())
    if extracted:
        for cell in [name for name in cells if name != "vco"]:
            netlist = ROOT / "build/signoff/vco/netlists" / f"{cell}.spice"
            if not netlist.is_file():
                raise RuntimeError(f"{netlist} is missing: run signoff run signoff/vco.toml first")
            cells[cell] = subcircuits(netlist.read_text())[cell]
    cells["vco"] = cells["vco"].replace("\n.ends", "\n" + "\n".join(vco_lines) + "\n.ends")
    if pair_scale != 1.0:
        cells["xcp_pair"] = re.sub(r"w=([\d.]+)u l=0.13u ng=8",
                                   lambda found: f"w={float(found.group(1)) * pair_scale:g}u l=0.13u ng=8", cells["xcp_pair"])
    body = (ROOT / "benches/vco_tran.sp").read_text().splitlines()[1:]
    deck = "\n".join(body).replace("tran 2p 30n 0 2p", f"tran 2p {length} 0 2p")
    points = "\n".join(f"let tunes[{index}] = {value}" for index, value in enumerate(tunes))
    # ngspice takes a vector of one element for a scalar and refuses to index it, so it gets two
    deck = re.sub(r"let tunes = vector\(6\)\n(let tunes\[\d\] = [\d.]+\n)+", f"let tunes = vector({max(2, len(tunes))})\n{points}\n", deck)
    deck = deck.replace("while point < 6", f"while point < {len(tunes)}")
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("\n".join(cells.values()) + "\n")
    ngspice(folder, "\n".join([f"* study {name}", *header(corner), f".include {ROOT}/build/models/spiral.lib",
                               ".include cells.spice", deck]))
    figures, _ = measure.measure(folder)
    return figures


# VARACTOR LOSS

def varactor_point(corner, tune):
    """Threshold, C and model Q of one side of the coupled varactor's devices at a tuning voltage."""
    sizes = SIZES["varactor_coupled"]
    fingers = sizes["rows"] * sizes["fingers"]
    bias = 1.2 * VCO_SIZES["varactor_bias"]["lower"] / (VCO_SIZES["varactor_bias"]["upper"] + VCO_SIZES["varactor_bias"]["lower"])
    lines = [f"* varactor at {tune} V", *header(corner), f"vg g 0 dc {bias} ac 1", f"vt t 0 dc {tune}"]
    lines += [f"x{index} t g t 0 sg13_lv_nmos w={sizes['finger_width']}u l={sizes['length']}u ng=1" for index in range(fingers)]
    lines += [".control", "set num_threads=1", "op", "let vth = @n.x0.nsg13_lv_nmos[vth]", "echo vth = $&vth",
              f"ac lin 1 {FREQUENCY} {FREQUENCY}", "let y = -i(vg)", f"let c = imag(y) / (2 * pi * {FREQUENCY})",
              "let q = imag(y) / real(y)", "echo c = $&c", "echo q = $&q", ".endc", ".end"]
    out = ngspice(ROOT / f"build/study/vco/varactor_{corner}_{int(round(tune * 100))}", "\n".join(lines))
    found = dict(re.findall(r"^(vth|c|q) = (\S+)$", out, re.MULTILINE))
    return float(found["vth"]), float(found["c"]), float(found["q"]), bias


def series_resistance(overdrive, temp, finger_width, length, fingers):
    """Hand series resistance of one side: each finger's channel and gate, contacted at both ends (ohm)."""
    mobility = MOBILITY * ((temp + 273.15) / 300.15) ** -1.5
    width, length = finger_width * 1e-6, length * 1e-6
    channel = length / (12 * mobility * OXIDE * width * overdrive)
    gate = POLY_SHEET * width / length / 12 + GATE_CONTACT / 2
    return (channel + gate) / fingers


def added_resistance(capacitance, model_q, series, channel=None, gate=0.0):
    """Differential resistance across the tank that adds the hand loss the model lacks, hand Q; None if none.

    With channel (F), only that share of the capacitance sits behind the channel's part of the series
    resistance (series - gate); the gate's part still carries all of it.
    """
    omega = 2 * math.pi * FREQUENCY
    if channel is None:
        hand_q = 1 / (omega * series * capacitance)
    else:
        hand_q = capacitance / (omega * (channel ** 2 * (series - gate) + capacitance ** 2 * gate))
    extra = omega * capacitance * (1 / hand_q - 1 / model_q)
    return (2 / extra if extra > 0 else None), hand_q


def hand_loss(corner, tune, channel_only=False):
    """Differential resistance for the varactor's missing loss at one tuning voltage, with the figures behind it."""
    sizes = SIZES["varactor_coupled"]
    fingers = sizes["rows"] * sizes["fingers"]
    vth, capacitance, model_q, bias = varactor_point(corner, tune)
    overdrive = bias - tune - vth
    if overdrive <= 0.02:  # no channel to speak of: the strong-inversion expression does not apply
        return None, vth, capacitance, model_q, None
    series = series_resistance(overdrive, CORNERS[corner][1], sizes["finger_width"], sizes["length"], fingers)
    if not channel_only:
        resistance, hand_q = added_resistance(capacitance, model_q, series)
    else:
        # The capacitance with the channel gone (VTUNE 1.2 V) is the fixed share
        fixed = varactor_point(corner, 1.2)[1]
        gate = series_resistance(1e9, CORNERS[corner][1], sizes["finger_width"], sizes["length"], fingers)
        resistance, hand_q = added_resistance(capacitance, model_q, series, max(capacitance - fixed, 0.0), gate)
    return resistance, vth, capacitance, model_q, hand_q


def main(argv):
    study = argv[1] if len(argv) > 1 else ""
    jobs = []
    if study == "allowance":
        for corner in CORNERS:
            jobs.append((f"allowance {corner}", lambda corner=corner: tran(f"allowance_{corner}", corner, (0.0, 0.6, 1.2),
                                                                            ["Callowance TP TN 25f"])))
    elif study in ("loss", "loss_channel"):
        for corner in ("tt", "ss_hot", "ff_hot"):
            for tune in TUNES:
                resistance, vth, capacitance, model_q, hand_q = hand_loss(corner, tune, study == "loss_channel")
                print(f"{study} {corner} vtune {tune}: vth {vth:.3f} V, C {capacitance * 1e15:.1f} fF a side, model Q {model_q:.1f}, "
                      f"hand Q {hand_q:.1f}" if hand_q else f"{study} {corner} vtune {tune}: below threshold, no loss added", flush=True)
                lines = [f"Rloss TP TN {resistance:.6g}"] if resistance else []
                jobs.append((f"{study} {corner} vtune {tune}", lambda corner=corner, tune=tune, lines=lines:
                             tran(f"{study}_{corner}_{int(round(tune * 100))}", corner, (tune,), lines)))
    elif study == "width":
        for corner in ("ss_hot", "ss_cold"):
            for scale in (1.0, 0.75, 0.5, 0.375, 0.25):
                jobs.append((f"width {corner} {12 * scale:g} um", lambda corner=corner, scale=scale:
                             tran(f"width_{corner}_{int(scale * 1000)}", corner, (0.0, 0.6, 1.2), pair_scale=scale, length="25n")))
    elif study == "extracted":
        for corner in CORNERS:
            jobs.append((f"extracted {corner}", lambda corner=corner: tran(f"extracted_{corner}", corner, (0.0, 0.4, 1.2),
                                                                            extracted=True)))
    else:
        print(__doc__, file=sys.stderr)
        return 2
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: (job[0], job[1]()), jobs))
    for name, figures in results:
        keep = ("f_min_ghz", "f_max_ghz", "range_pct", "swing_vpk", "startup_ns", "stress_v", "core_ma")
        print(name + ": " + ", ".join(f"{key} {figures[key]:.4g}" for key in keep if key in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
