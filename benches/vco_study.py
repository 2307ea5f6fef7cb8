"""Sizing studies of the VCO schematic outside CI, on benches/vco_tran_long.sp and moorlc/measure.py.

    python3 benches/vco_study.py allowance       25 fF across the tank, at the five corners
    python3 benches/vco_study.py width [SCALE ...]  the pair's width against start-up at ss_hot and ss_cold
    python3 benches/vco_study.py extracted       every cell from its extracted netlist (after signoff run), in the
                                                 RF form, with the routing allowance between them
    python3 benches/vco_study.py extracted_bare  the same without the routing allowance

Every run takes the bench's six tuning points over its 30 ns, works in build/study/vco/NAME/ and prints a line
for each tuning point and one line of figures. MOORLC_WORKERS sets how many runs go at once, at most 6.
"""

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
from moorlc.cells import SIZES  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
CORNERS = {"tt": ("tt", 27, "typ"), "ss_hot": ("ss", 125, "wcs"), "ss_cold": ("ss", -40, "wcs"),
           "ff_cold": ("ff", -40, "bcs"), "ff_hot": ("ff", 125, "bcs")}
BENCH = ROOT / "benches/vco_tran_long.sp"
RUN_S = 30e-9
RUN_TOLERANCE = 1e-6  # of RUN_S
MOST_WORKERS = 6

# Routing allowance of the extracted study
ROUTING_FEED_H = 20e-12  # from the tank spiral to TP and to TN, each side (case C1: drawn feeds near 35 pH in all)
ROUTING_C_F = 10e-15  # wiring between the cells, across TP and TN

PAIR_DEVICES = 2  # XM1 and XM2 of the schematic
WIDTH_SCALES = (1.0, 0.75, 0.5, 0.375, 0.25)
PAIR_DUMMY_GATE = "vss"
VARACTOR_DUMMY_GATE = "vtune"
DEVICE_MODEL = "sg13_lv_nmos"
SCALED = ("w", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)


class StudyError(Exception):
    pass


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


def bench_tunes(text):
    """The tuning points of the tran deck, from its 'let tunes[N] = V' lines, which must agree with its loop."""
    size = re.findall(r"^\s*let tunes = vector\((\d+)\)\s*$", text, re.MULTILINE)
    loop = re.findall(r"^\s*while point < (\d+)\s*$", text, re.MULTILINE)
    points = re.findall(r"^\s*let tunes\[(\d+)\] = ([\d.]+)\s*$", text, re.MULTILINE)
    if len(size) != 1 or len(loop) != 1 or size != loop:
        raise StudyError(f"the tran deck's tuning loop can't be read: vector size {size}, loop count {loop}")
    if sorted(int(index) for index, _ in points) != list(range(int(size[0]))):
        raise StudyError(f"the tran deck sets tunes {sorted(int(index) for index, _ in points)}, "
                         f"where 0 to {int(size[0]) - 1} were expected once each")
    return tuple(float(value) for _, value in sorted(points, key=lambda point: int(point[0])))


def workers():
    setting = os.environ.get("MOORLC_WORKERS")
    if setting is None:
        return MOST_WORKERS
    if not setting.strip().isdigit() or int(setting) < 1:
        raise StudyError(f"MOORLC_WORKERS is {setting!r}, where a whole number from 1 was expected")
    return min(int(setting), MOST_WORKERS)


# NETLIST EDITS

def _devices(text, cell):
    """(line index, words, (d, g, s) in lower case) of every sg13_lv_nmos line of a subcircuit's text."""
    found = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise StudyError(f"{cell}: a continued line {line.strip()!r}, which the edits can't follow")
        plain = [word.lower() for word in words if "=" not in word]
        if plain[0].startswith("x") and plain[-1] == DEVICE_MODEL:
            if len(plain) != 6:
                raise StudyError(f"{cell}: {words[0]} has {len(plain) - 2} nodes, where d g s b was expected")
            found.append((index, words, tuple(plain[1:4])))
    return found


def _scaled(word, scale):
    key, value = word.split("=", 1)
    found = NUMBER.fullmatch(value)
    if not found:
        raise StudyError(f"{word!r} is not a number that can be scaled")
    return f"{key}={float(found.group(1)) * scale:.6g}{found.group(2)}"


def scale_pair(text, scale, expected=None):
    """The xcp_pair subcircuit with every device whose gate is not on VSS scaled in width.

    An extracted netlist writes each finger as a device with its own ad, as, pd and ps. They are scaled
    with w, as if the diffusion narrowed with the finger, so the areas stay exact and the perimeters come
    out a little small (their fixed part at the finger ends, about a fifth on the pair, is scaled too).
    The devices scaled must number expected, or by default every device whose drain, gate and source are
    on the pair's own nets.
    """
    if scale <= 0 or scale == 1:
        raise StudyError(f"a pair scale of {scale:g} changes nothing or makes no device")
    lines = text.splitlines()
    ports = lines[0].lower().split()[2:] if lines and lines[0].lower().startswith(".subckt") else []
    pair_nets = {net for net in ports if net != PAIR_DUMMY_GATE}
    devices = _devices(text, "xcp_pair")
    if expected is None:
        expected = sum(1 for _, _, nets in devices if pair_nets and set(nets) <= pair_nets)

    scaled = 0
    for index, words, (_, gate, _) in devices:
        if gate == PAIR_DUMMY_GATE:
            continue
        if not any(word.lower().startswith("w=") for word in words):
            raise StudyError(f"xcp_pair: {words[0]} has no w= to scale")
        words = [_scaled(word, scale) if "=" in word and word.split("=")[0].lower() in SCALED else word for word in words]
        lines[index] = " ".join(words)
        scaled += 1

    edited = "\n".join(lines)
    if scaled == 0 or edited == text:
        raise StudyError("the pair scale changed nothing in xcp_pair")
    if scaled != expected:
        raise StudyError(f"the pair scale changed {scaled} devices in xcp_pair, where {expected} were expected")
    return edited


def rf_form(text, cell, dummy_gates=(PAIR_DUMMY_GATE, VARACTOR_DUMMY_GATE)):
    """A subcircuit with rfmode=1 on every sg13_lv_nmos whose gate is not a dummy's."""
    lines = text.splitlines()
    changed = 0
    for index, words, (_, gate, _) in _devices(text, cell):
        if gate in dummy_gates:
            continue
        lines[index] = " ".join([word for word in words if not word.lower().startswith("rfmode=")] + ["rfmode=1"])
        changed += 1
    if not changed:
        raise StudyError(f"{cell}: no device to put in the RF form")
    return "\n".join(lines)


def add_routing(text):
    """The vco subcircuit with the tank spiral behind a feed inductor on each side and the wiring across the tank."""
    lines = text.splitlines()
    tanks = [index for index, line in enumerate(lines)
             if line.split()[:1] and line.split()[0].lower().startswith("x") and line.lower().split()[-1:] == ["spiral_tank"]]
    if len(tanks) != 1:
        raise StudyError(f"vco: {len(tanks)} instances of spiral_tank, where one was expected")
    words = lines[tanks[0]].split()
    if [word.lower() for word in words[1:3]] != ["tp", "tn"]:
        raise StudyError(f"vco: the tank spiral sits on {words[1]} and {words[2]}, where TP and TN were expected")
    lines[tanks[0]] = " ".join([words[0], "SPIRAL_P", "SPIRAL_N", *words[3:]])
    lines[tanks[0] + 1:tanks[0] + 1] = [f"Lroute_p TP SPIRAL_P {ROUTING_FEED_H:g}", f"Lroute_n TN SPIRAL_N {ROUTING_FEED_H:g}",
                                        f"Croute TP TN {ROUTING_C_F:g}"]
    return "\n".join(lines)


# RUNS

def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise StudyError(f"ngspice failed in {folder}, see run.log")
    return done.stdout


def tran(name, corner, vco_lines=(), pair_scale=1.0, extracted=False, routing=False):
    """The tran deck on the schematic or the extracted cells, with lines added to the vco subcircuit.
    Returns measure's figures and {label: figures} of each tuning point."""
    folder = ROOT / "build/study/vco" / name
    shutil.rmtree(folder, ignore_errors=True)
    cells = subcircuits((ROOT / "build/netlist/vco.spice").read_text())
    if extracted:
        for cell in [cell for cell in cells if cell != "vco"]:
            netlist = ROOT / "build/signoff/vco/netlists" / f"{cell}.spice"
            if not netlist.is_file():
                raise StudyError(f"{netlist} is missing: run signoff run signoff/vco.toml first")
            found = subcircuits(netlist.read_text())
            if cell not in found:
                raise StudyError(f"{netlist} holds no subcircuit {cell}")
            cells[cell] = found[cell]
        for cell in ("xcp_pair", "varactor_coupled", "vco"):
            cells[cell] = rf_form(cells[cell], cell)
    if routing:
        cells["vco"] = add_routing(cells["vco"])
    cells["vco"] = cells["vco"].replace("\n.ends", "\n" + "\n".join(vco_lines) + "\n.ends")
    if pair_scale != 1.0:
        cells["xcp_pair"] = scale_pair(cells["xcp_pair"], pair_scale, None if extracted else PAIR_DEVICES)

    bench = BENCH.read_text()
    tunes = bench_tunes(bench)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("\n".join(cells.values()) + "\n")
    ngspice(folder, "\n".join([f"* study {name}", *header(corner), f".include {ROOT}/build/models/spiral.lib",
                               ".include cells.spice", *bench.splitlines()[1:]]))

    points = check_points(folder, measure.run_points(folder), tunes)
    return measure.summary(points), points


def check_points(folder, points, tunes):
    """The points of a run, which must be the bench's own, each 30 ns long."""
    labels = {f"vt{round(tune * 100)}" for tune in tunes}
    if set(points) != labels:
        raise StudyError(f"{folder}: tuning points {', '.join(sorted(points)) or 'none'}, "
                         f"where {', '.join(sorted(labels))} were expected")
    for label, point in points.items():
        if abs(point["length_s"] - RUN_S) > RUN_TOLERANCE * RUN_S:
            raise StudyError(f"{folder}: {label} ran {point['length_s'] * 1e9:g} ns, where every study runs {RUN_S * 1e9:g} ns "
                             "(ngspice ends a point early when its time step collapses, see run.log)")
    return points


def main(argv):
    study = argv[1] if len(argv) > 1 else ""
    jobs = []
    if study == "allowance":
        for corner in CORNERS:
            jobs.append((f"allowance {corner}", lambda corner=corner: tran(f"allowance_{corner}", corner, ["Callowance TP TN 25f"])))
    elif study == "width":
        pair = SIZES["xcp_pair"]
        width = pair["finger_width"] * pair["fingers"]
        scales = [float(scale) for scale in argv[2:]] or WIDTH_SCALES
        for corner in ("ss_hot", "ss_cold"):
            for scale in scales:
                jobs.append((f"width {corner} {width * scale:g} um", lambda corner=corner, scale=scale:
                             tran(f"width_{corner}_{int(scale * 1000)}", corner, pair_scale=scale)))
    elif study in ("extracted", "extracted_bare"):
        for corner in CORNERS:
            jobs.append((f"{study} {corner}", lambda corner=corner: tran(f"{study}_{corner}", corner, extracted=True,
                                                                          routing=study == "extracted")))
    else:
        print(__doc__, file=sys.stderr)
        return 2

    with ThreadPoolExecutor(workers()) as pool:
        results = list(pool.map(lambda job: (job[0], *job[1]()), jobs))
    keep = ("f_min_ghz", "f_max_ghz", "range_pct", "swing_vpk", "startup_ns", "stress_v", "core_ma")
    for name, figures, points in results:
        for label, point in sorted(points.items(), key=lambda item: int(item[0][2:])):
            print(f"{name} {label}: f {point['frequency_hz'] / 1e9:.4g} GHz, swing {point['swing_v']:.4g} V, "
                  f"settled {'yes' if point['settled'] else 'no'}, startup {point['startup_s'] * 1e9:.4g} ns")
        print(name + ": " + ", ".join(f"{key} {figures[key]:.4g}" for key in keep if key in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
