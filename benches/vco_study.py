"""Sizing studies of the VCO schematic outside CI, on benches/vco_tran_long.sp and moorlc/measure.py.

    python3 benches/vco_study.py allowance       25 fF across the tank, at the five corners
    python3 benches/vco_study.py width [SCALE ...]  the pair's width against start-up at ss_hot and ss_cold
    python3 benches/vco_study.py extracted       every cell from its extracted netlist (after signoff run), in the
                                                 RF form, with the routing allowance between them
    python3 benches/vco_study.py extracted_bare  the same without the routing allowance
    python3 benches/vco_study.py startup [SCALE ...]  the pair's width against start-up at ss_hot and ss_cold on our
                                                 own extraction of the whole VCO (make), at VTUNE 0, 0.25 and 1.2 V
    python3 benches/vco_study.py check CORNER    our own extraction of the whole VCO at one corner, at the same three
                                                 points; exits 1 unless the run holds every tran row of the
                                                 specification (the command of the xcp_half_width fault)
    python3 benches/vco_study.py whole           our own extraction of the whole VCO at the five corners, at the
                                                 six tuning points, each a run of its own
    python3 benches/vco_study.py tuning V [V ...]  the same at tuning points of the command line, 0 to 1.2 V, for
                                                 the datasheet's curves between the bench's own points
    python3 benches/vco_study.py describe        our own extraction of the whole VCO with the pair's and the buffers'
                                                 fingers (and the varactors') written as one device or groups,
                                                 at the band's binding corners, at VTUNE 0, 0.25 and 1.2 V
    python3 benches/vco_study.py growth RAW START_NS STOP_NS
                                                 the growth rate of the tank's envelope in a raw file of the tran
                                                 bench, a second look at the loop gain
    python3 benches/vco_study.py loopgain        the loop-gain bench on our own extraction of the whole VCO at the
                                                 five corners (build/benches/vco_loopgain_extracted.sp, from make)

Every run takes the bench's six tuning points over its 30 ns from the IBIAS step (startup: three of them, each a run of its own),
works in build/study/vco/NAME/ and prints a line for each tuning point and one line of figures. MOORLC_WORKERS
sets how many runs go at once, at most 6.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moorlc import measure  # noqa: E402
from moorlc.cells import SIZES  # noqa: E402
from moorlc.finger_study import DataError, describe, junctions, label, part_sizes  # noqa: E402
from moorlc.multiplier import FingerError, finger_count  # noqa: E402
from moorlc.netlist import NetlistError, read_instances, read_subcircuits  # noqa: E402
from moorlc.wiring import node  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
CORNERS = {"tt": ("tt", 27, "typ"), "ss_hot": ("ss", 125, "wcs"), "ss_cold": ("ss", -40, "wcs"),
           "ff_cold": ("ff", -40, "bcs"), "ff_hot": ("ff", 125, "bcs")}
BENCH = ROOT / "benches/vco_tran_long.sp"
LOOPGAIN = ROOT / "build/benches/vco_loopgain_extracted.sp"
LOOPGAIN_FIGURES = ("gm_ms", "core_ma", "f_res_ghz", "rp_ohm", "loop_gain")
EXTRACTED_VCO = ROOT / "build/pex/vco.spice"
RUN_S = 31e-9  # 1 ns at IBIAS 0 before the step, then 30 ns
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

# Start-up margin on the whole extracted VCO: the band's ends and the least-Q point of the slow hot corner
# (VTUNE 0.25 V, where the tran bench swings least), against the specification's startup row
STARTUP_TUNES = (0.0, 0.25, 1.2)
STARTUP_SCALES = (1.0, 0.75, 0.5, 0.375)
STARTUP_CORNERS = ("ss_hot", "ss_cold")
STARTUP_LIMIT_NS = 20.0  # the limits of the check's rows, held to signoff/vco.limits.toml by a test
SWING_MIN_V = 0.6
STRESS_MAX_V = 1.65
RANGE_MIN_PCT = 8.0
CORE_MAX_MA = 6.0
CHECKED_ROWS = ("band_low", "band_high", "tuning_range", "core_current", "swing", "startup", "device_stress")
CHECKED_FIGURES = ("frequency_hz", "core_a", "swing_v", "startup_s", "stress_v")
VCO_PAIR_NETS = frozenset({"tp", "tn", "cs"})
GROWTH_WINDOW_S = 0.25e-9

# Descriptions of the extraction's fingers in the kit's model: each side of a part, (drain, gate, source) as
# our extraction names the tank's nodes (its wired nets are read as the nodes they are wired to), is written as
# single fingers, one device of ng fingers, or groups of 3 or 4
DESCRIBE_SIDES = {
    "pair": (("TP", "TN", "CS"), ("TN", "TP", "CS")),
    "buffer": (("OUTP", "GBP", "VSS"), ("OUTN", "GBN", "VSS")),
    "varactor": (("VTUNE", "xvar_GP", "VTUNE"), ("VTUNE", "xvar_GN", "VTUNE")),
}
DESCRIBE_ALTERNATIVES = {
    "extracted": {},
    "device": {"pair": "device", "buffer": "device"},
    "groups": {"pair": "groups", "buffer": "groups", "varactor": "groups"},
    "all_device": {"pair": "device", "buffer": "device", "varactor": "device"},
}
# The band's binding corners: f_min is highest at the slow corners and f_max lowest at the fast ones
DESCRIBE_CORNERS = ("ss_cold", "ss_hot", "ff_cold", "ff_hot")
BAND_GHZ = 20.0  # band_low's max and band_high's min, held to signoff/vco.limits.toml by a test
DESCRIBED = ("w", "ng", "m", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)


class StudyError(Exception):
    pass


def subcircuits(text, source="netlist"):
    """{name in lower case: text of its lines from .subckt to .ends}."""
    try:
        found = read_subcircuits(text, source)
    except NetlistError as error:
        raise StudyError(str(error)) from None
    lines = text.splitlines()
    return {name.lower(): "\n".join(lines[block.first - 1:block.last]) for name, block in found.items()}


def header(corner):
    process, temp, rc = CORNERS[corner]
    return [f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".lib {MODELS}/cornerRES.lib res_{rc}",
            f".lib {MODELS}/cornerCAP.lib cap_{rc}", f".temp {temp}"]


def bench_tunes(text):
    """The tuning points of the tran deck, from its 'let tunes[N] = V' lines, which must agree with its loop."""
    size = re.findall(r"^\s*let tunes = vector\((\d+)\)\s*$", text, re.MULTILINE)
    loop = re.findall(r"^\s*while point < (\d+)\s*$", text, re.MULTILINE)
    points = re.findall(r"^\s*let tunes\[(\d+)\] = ([\d.]+)\s*$", text, re.MULTILINE)
    # ngspice takes a vector of one element for a scalar, which can't be indexed, so a one-point deck pads its
    # vector with a second element that the loop never reads
    if len(size) != 1 or len(loop) != 1 or (size != loop and (size[0], loop[0]) != ("2", "1")):
        raise StudyError(f"the tran deck's tuning loop can't be read: vector size {size}, loop count {loop}")
    if sorted(int(index) for index, _ in points) != list(range(int(loop[0]))):
        raise StudyError(f"the tran deck sets tunes {sorted(int(index) for index, _ in points)}, "
                         f"where 0 to {int(loop[0]) - 1} were expected once each")
    return tuple(float(value) for _, value in sorted(points, key=lambda point: int(point[0])))


def with_tunes(text, tunes, own_only=True):
    """The tran deck with its tuning loop cut to tunes, each one of the deck's own points unless own_only is false."""
    own = bench_tunes(text)
    if not tunes or (own_only and any(tune not in own for tune in tunes)):
        raise StudyError(f"tuning points {', '.join(f'{tune:g}' for tune in tunes) or 'none'}, where the deck's are "
                         f"{', '.join(f'{tune:g}' for tune in own)}")
    lines = []
    for line in text.splitlines():
        if re.fullmatch(r"\s*let tunes\[\d+\] = [\d.]+\s*", line):
            continue
        if re.fullmatch(r"\s*let tunes = vector\(\d+\)\s*", line):
            lines.append(f"let tunes = vector({max(len(tunes), 2)})")
            lines += [f"let tunes[{index}] = {tune:g}" for index, tune in enumerate(tunes)]
        elif re.fullmatch(r"\s*while point < \d+\s*", line):
            lines.append(f"while point < {len(tunes)}")
        else:
            lines.append(line)
    cut = "\n".join(lines) + "\n"
    if bench_tunes(cut) != tuple(tunes):
        raise StudyError(f"the cut deck's tuning points are {bench_tunes(cut)}, not {tuple(tunes)}")
    return cut


def workers():
    setting = os.environ.get("MOORLC_WORKERS")
    if setting is None:
        return MOST_WORKERS
    if not setting.strip().isdigit() or int(setting) < 1:
        raise StudyError(f"MOORLC_WORKERS is {setting!r}, where a whole number from 1 was expected")
    return min(int(setting), MOST_WORKERS)


# NETLIST EDITS

def _devices(text, cell):
    """(line index, words, (d, g, s) in lower case) of every sg13_lv_nmos line of a subcircuit's text, each net given
    as the tank node that it is wired to (moorlc.wiring) where the extraction wires it."""
    continued = [line.strip() for line in text.splitlines() if line.strip().startswith("+")]
    if continued:
        raise StudyError(f"{cell}: a continued line {continued[0]!r}, which the edits can't follow")
    try:
        found = read_instances(text, cell)
    except NetlistError as error:
        raise StudyError(str(error)) from None
    devices = []
    for item in found:
        if item.model.lower() != DEVICE_MODEL:
            continue
        if len(item.nets) != 4:
            raise StudyError(f"{cell}: {item.name} has {len(item.nets)} nodes, where d g s b was expected")
        devices.append((item.line - 1, item.words, tuple(node(net) for net in item.nets[:3])))
    return devices


def fingers(words, cell):
    """The devices in parallel that a line stands for: its m, 1 where none is given."""
    try:
        return finger_count(words, f"{cell}: {words[0]}")
    except FingerError as error:
        raise StudyError(str(error)) from None


def _scaled(word, scale):
    key, value = word.split("=", 1)
    found = NUMBER.fullmatch(value)
    if not found:
        raise StudyError(f"{word!r} is not a number that can be scaled")
    return f"{key}={float(found.group(1)) * scale:.6g}{found.group(2)}"


def scale_pair(text, scale, expected=None, nets=None, cell="xcp_pair"):
    """The xcp_pair subcircuit with every device whose gate is not on VSS scaled in width.

    With nets, as for the whole VCO, only the devices whose drain, gate and source all lie on those nets
    are scaled, and expected must be given.

    An extracted netlist writes each finger as a device with its own ad, as, pd and ps, and our own extraction
    writes fingers of the same nets and parameters as one device with their count in m. They are scaled with w,
    as if the diffusion narrowed with the finger, so the areas stay exact and the perimeters come out a little
    small (their fixed part at the finger ends, about a fifth on the pair, is scaled too). The devices scaled,
    counted by their m, must number expected, or by default every device whose drain, gate and source are on
    the pair's own nets.
    """
    if scale <= 0 or scale == 1:
        raise StudyError(f"a pair scale of {scale:g} changes nothing or makes no device")
    lines = text.splitlines()
    ports = lines[0].lower().split()[2:] if lines and lines[0].lower().startswith(".subckt") else []
    pair_nets = {net for net in ports if net != PAIR_DUMMY_GATE}
    devices = _devices(text, cell)
    if nets is not None and expected is None:
        raise StudyError(f"{cell}: a pair scale on named nets needs the count of devices expected")
    if expected is None:
        expected = sum(fingers(words, cell) for _, words, found in devices if pair_nets and set(found) <= pair_nets)

    scaled = 0  # devices, counted by their m
    for index, words, (drain, gate, source) in devices:
        if gate == PAIR_DUMMY_GATE:
            continue
        if nets is not None and not {drain, gate, source} <= nets:
            continue
        if not any(word.lower().startswith("w=") for word in words):
            raise StudyError(f"{cell}: {words[0]} has no w= to scale")
        words = [_scaled(word, scale) if "=" in word and word.split("=")[0].lower() in SCALED else word for word in words]
        lines[index] = " ".join(words)
        scaled += fingers(words, cell)

    edited = "\n".join(lines)
    if scaled == 0 or edited == text:
        raise StudyError(f"the pair scale changed nothing in {cell}")
    if scaled != expected:
        raise StudyError(f"the pair scale changed {scaled} devices, counted by their m, in {cell}, where {expected} were expected")
    return edited


def require_rf_form(text, cell, nets, expected):
    """Every device on the nets, expected in number counted by their m, must carry rfmode=1 (the extraction
    writes the RF form)."""
    found = [words for _, words, dgs in _devices(text, cell) if set(dgs) <= nets]
    count = sum(fingers(words, cell) for words in found)
    plain = [words[0] for words in found if "rfmode=1" not in [word.lower() for word in words]]
    if count != expected or plain:
        raise StudyError(f"{cell}: {count} devices, counted by their m, on {', '.join(sorted(nets))}, where {expected} "
                         f"were expected, and {len(plain)} of them not in the RF form")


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


def describe_fingers(text, parts, cell="vco"):
    """The subcircuit with the fingers of each side of the parts, {part: description}, rewritten in that
    description, keeping the side's summed ad, as, pd and ps. Every side must hold exactly the part's fingers
    as single fingers before, and the edit must have changed those lines and no other."""
    lines = text.splitlines()
    devices = _devices(text, cell)
    replaced, added = set(), {}
    for part, description in parts.items():
        if part not in DESCRIBE_SIDES:
            raise StudyError(f"no part {part!r} to describe; the parts are {', '.join(DESCRIBE_SIDES)}")
        finger_width, length, count, rows = part_sizes(part)
        for side, nets in enumerate(DESCRIBE_SIDES[part], 1):
            drain, gate, source = (net.lower() for net in nets)
            found = [(index, words) for index, words, (d, g, s) in devices if g == gate and {d, s} == {drain, source}]
            try:
                totals = junctions(text, nets, finger_width, length, count, cell)
                instances = describe(description, finger_width, count, rows, totals)
            except (DataError, ValueError) as error:
                raise StudyError(f"{cell}: {error}") from None

            # Bulk and every other parameter (l, pre_layout, rfmode) come from the side's fingers, which must agree
            kept = {tuple([words[4]] + [word for word in words[6:] if word.split("=")[0].lower() not in DESCRIBED]) for _, words in found}
            if len(kept) != 1:
                raise StudyError(f"{cell}: the fingers with the gate on {nets[1]} differ in bulk or parameters: {sorted(kept)}")
            bulk, *others = kept.pop()
            # The side's devices are written on the nets that its fingers use, which the extraction may have wired
            spelled = {node(net): net for _, words in found for net in words[1:4]}
            if len(spelled) != len({net for _, words in found for net in words[1:4]}):
                raise StudyError(f"{cell}: the fingers with the gate on {nets[1]} lie on more than one net of a node")
            drain_net, gate_net, source_net = (spelled[net.lower()] for net in nets)
            added[found[0][0]] = [
                f"Xdescribe_{part}{side}_{number} {drain_net} {gate_net} {source_net} {bulk} {DEVICE_MODEL} "
                f"w={instance['w'] * 1e-6:.6g} ng={instance['ng']} m={instance['m']} ad={instance['ad']:.6g} "
                f"as={instance['as_']:.6g} pd={instance['pd']:.6g} ps={instance['ps']:.6g} " + " ".join(others)
                for number, instance in enumerate(instances, 1)]
            replaced |= {index for index, _ in found}

    edited = []
    for index, line in enumerate(lines):
        edited += added.get(index, [])
        if index not in replaced:
            edited.append(line)
    edited = "\n".join(edited)
    check_described(text, edited, parts, cell)
    return edited


def check_described(before, after, parts, cell="vco"):
    """The edit of describe_fingers: every other line as it was, and each side in its description with the
    same fingers and the same summed junctions."""
    sides = {tuple(net.lower() for net in nets) for part in parts for nets in DESCRIBE_SIDES[part]}

    def others(text):
        found = {index for index, _, (d, g, s) in _devices(text, cell) for nets in sides if g == nets[1] and {d, s} == {nets[0], nets[2]}}
        return sorted(line for index, line in enumerate(text.splitlines()) if index not in found)

    if others(before) != others(after):
        raise StudyError(f"{cell}: the description changed lines other than the fingers it rewrote")
    for part, description in parts.items():
        finger_width, length, count, rows = part_sizes(part)
        for nets in DESCRIBE_SIDES[part]:
            try:
                was = junctions(before, nets, finger_width, length, count, cell)
                now = junctions(after, nets, finger_width, length, count, cell, single=False)
                shape = label(describe(description, finger_width, count, rows, was))
            except (DataError, ValueError) as error:
                raise StudyError(f"{cell}: {error}") from None
            written = [(int(re.search(r"\bng=(\d+)", line).group(1)), fingers(line.split(), cell)) for line in after.splitlines()
                       if line.startswith(f"Xdescribe_{part}") and node(line.split()[2]) == nets[1].lower()]
            if label([dict(ng=size, m=copies) for size, copies in written]) != shape:
                raise StudyError(f"{cell}: the side with the gate on {nets[1]} is written as {written}, where {shape} was meant")
            if any(abs(now[key] - was[key]) > 1e-9 * abs(was[key]) for key in was):
                raise StudyError(f"{cell}: the side with the gate on {nets[1]} sums to {now}, where it summed to {was}")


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


def tran(name, corner, vco_lines=(), pair_scale=1.0, extracted=False, routing=False, whole=False, tunes=None, edit=None,
         any_tunes=False):
    """The tran deck on the schematic, the extracted cells, or our own extraction of the whole VCO (whole),
    with lines added to the vco subcircuit, the vco subcircuit's text passed through edit last and, with tunes,
    only those tuning points.
    Returns measure's figures and {label: figures} of each tuning point."""
    folder = ROOT / "build/study/vco" / name
    shutil.rmtree(folder, ignore_errors=True)
    pair_fingers = 2 * SIZES["xcp_pair"]["fingers"]
    if not whole:
        schematic = ROOT / "build/netlist/vco.spice"
        cells = subcircuits(schematic.read_text(), str(schematic))
    else:
        if extracted or routing:
            raise StudyError("the whole extracted VCO holds its own wiring and cells")
        if not EXTRACTED_VCO.is_file():
            raise StudyError(f"{EXTRACTED_VCO} is missing: run make first")
        found = subcircuits(EXTRACTED_VCO.read_text(), str(EXTRACTED_VCO))
        if "vco" not in found:
            raise StudyError(f"{EXTRACTED_VCO} holds no subcircuit vco")
        require_rf_form(found["vco"], "vco", VCO_PAIR_NETS, pair_fingers)
        cells = {"vco": found["vco"]}
    if extracted:
        for cell in [cell for cell in cells if cell != "vco"]:
            netlist = ROOT / "build/signoff/vco/netlists" / f"{cell}.spice"
            if not netlist.is_file():
                raise StudyError(f"{netlist} is missing: run signoff run signoff/vco.toml first")
            found = subcircuits(netlist.read_text(), str(netlist))
            if cell not in found:
                raise StudyError(f"{netlist} holds no subcircuit {cell}")
            cells[cell] = found[cell]
        for cell in ("xcp_pair", "varactor_coupled", "vco"):
            cells[cell] = rf_form(cells[cell], cell)
    if routing:
        cells["vco"] = add_routing(cells["vco"])
    cells["vco"] = cells["vco"].replace("\n.ends", "\n" + "\n".join(vco_lines) + "\n.ends")
    if pair_scale != 1.0 and whole:
        cells["vco"] = scale_pair(cells["vco"], pair_scale, pair_fingers, VCO_PAIR_NETS, "vco")
    elif pair_scale != 1.0:
        cells["xcp_pair"] = scale_pair(cells["xcp_pair"], pair_scale, None if extracted else PAIR_DEVICES)
    if edit is not None:
        edited = edit(cells["vco"])
        if edited == cells["vco"]:
            raise StudyError(f"{name}: the edit changed nothing in the vco subcircuit")
        cells["vco"] = edited

    bench = BENCH.read_text()
    if tunes is not None:
        bench = with_tunes(bench, tunes, own_only=not any_tunes)
    tunes = bench_tunes(bench)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("\n".join(cells.values()) + "\n")
    ngspice(folder, "\n".join([f"* study {name}", *header(corner), f".include {ROOT}/build/models/spiral.lib",
                               ".include cells.spice", *bench.splitlines()[1:]]))

    points = check_points(folder, measure.run_points(folder), tunes)
    return measure.summary(points), points


def loopgain(corner):
    """{figure: value} that the loop-gain bench on the whole extracted VCO prints at a corner. Every figure of
    LOOPGAIN_FIGURES must come once for each of the bench's tuning points."""
    if not LOOPGAIN.is_file():
        raise StudyError(f"{LOOPGAIN} is missing: run make first")
    bench = LOOPGAIN.read_text()
    folder = ROOT / "build/study/vco" / f"loopgain_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    output = ngspice(folder, "\n".join([f"* study loopgain {corner}", *header(corner), f".include {ROOT}/build/models/spiral.lib",
                                        *bench.splitlines()[1:]]))
    return loopgain_figures(output, bench_tunes(bench), folder)


def loopgain_figures(output, tunes, where):
    figures = {}
    for name, value in re.findall(r"^(\w+_vt\d+) = (\S+)\s*$", output, re.MULTILINE):
        if name in figures:
            raise StudyError(f"{where}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise StudyError(f"{where}: {name} = {value} is not a number") from None
    expected = {f"{figure}_vt{round(tune * 100)}" for figure in LOOPGAIN_FIGURES for tune in tunes}
    if not expected <= set(figures):
        raise StudyError(f"{where}: no {', '.join(sorted(expected - set(figures)))} in the bench's output")
    return {name: figures[name] for name in sorted(expected, key=lambda name: (LOOPGAIN_FIGURES.index(name.rsplit("_vt", 1)[0]), int(name.rsplit("_vt", 1)[1])))}


def check_points(folder, points, tunes):
    """The points of a run, which must be the bench's own, each of the bench's length."""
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
    elif study == "startup":
        pair = SIZES["xcp_pair"]
        width = pair["finger_width"] * pair["fingers"]
        scales = [float(scale) for scale in argv[2:]] or STARTUP_SCALES
        for corner in STARTUP_CORNERS:
            for scale in scales:
                for tune in STARTUP_TUNES:
                    jobs.append((f"startup {corner} {width * scale:g} um", lambda corner=corner, scale=scale, tune=tune:
                                 tran(f"startup_{corner}_{int(scale * 1000)}_vt{round(tune * 100)}", corner,
                                      pair_scale=scale, whole=True, tunes=(tune,))))
    elif study == "check":
        if len(argv) != 3 or argv[2] not in CORNERS:
            print(f"usage: vco_study.py check CORNER, with CORNER one of {', '.join(CORNERS)}", file=sys.stderr)
            return 2
        corner = argv[2]
        for tune in STARTUP_TUNES:
            jobs.append((f"check {corner}", lambda tune=tune: tran(f"check_{corner}_vt{round(tune * 100)}", corner,
                                                                   whole=True, tunes=(tune,))))
    elif study == "whole":
        tunes = bench_tunes(BENCH.read_text())
        for corner in CORNERS:
            for tune in tunes:
                jobs.append((f"whole {corner}", lambda corner=corner, tune=tune:
                             tran(f"whole_{corner}_vt{round(tune * 100)}", corner, whole=True, tunes=(tune,))))
    elif study == "tuning":
        try:
            tunes = [float(word) for word in argv[2:]]
        except ValueError:
            tunes = []
        if not tunes or any(not 0 <= tune <= 1.2 for tune in tunes):
            print("usage: vco_study.py tuning V [V ...], each from 0 to 1.2 V", file=sys.stderr)
            return 2
        for corner in CORNERS:
            for tune in tunes:
                jobs.append((f"whole {corner}", lambda corner=corner, tune=tune:
                             tran(f"whole_{corner}_vt{round(tune * 100)}", corner, whole=True, tunes=(tune,),
                                  any_tunes=True)))
    elif study == "describe":
        for corner in DESCRIBE_CORNERS:
            for alternative, parts in DESCRIBE_ALTERNATIVES.items():
                edit = (lambda text, parts=parts: describe_fingers(text, parts)) if parts else None
                for tune in STARTUP_TUNES:
                    jobs.append((f"describe {alternative} {corner}", lambda alternative=alternative, corner=corner, tune=tune, edit=edit:
                                 tran(f"describe_{alternative}_{corner}_vt{round(tune * 100)}", corner, whole=True,
                                      tunes=(tune,), edit=edit)))
    elif study == "growth":
        if len(argv) != 5:
            print("usage: vco_study.py growth RAW START_NS STOP_NS", file=sys.stderr)
            return 2
        waves = measure.read_raw(Path(argv[2]))
        difference = measure.vector(waves, "v(xdut.tp)", argv[2]) - measure.vector(waves, "v(xdut.tn)", argv[2])
        rate = envelope_growth(waves["time"], difference, float(argv[3]) * 1e-9, float(argv[4]) * 1e-9)
        print(f"growth {argv[2]} {argv[3]} to {argv[4]} ns: {rate * 1e-9:.4g} per ns")
        return 0
    elif study == "loopgain":
        with ThreadPoolExecutor(workers()) as pool:
            found = list(pool.map(lambda corner: (corner, loopgain(corner)), CORNERS))
        for corner, figures in found:
            print(f"loopgain {corner}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
        return 0
    elif study in ("extracted", "extracted_bare"):
        for corner in CORNERS:
            jobs.append((f"{study} {corner}", lambda corner=corner: tran(f"{study}_{corner}", corner, extracted=True,
                                                                          routing=study == "extracted")))
    else:
        print(__doc__, file=sys.stderr)
        return 2

    with ThreadPoolExecutor(workers()) as pool:
        results = merged(pool.map(lambda job: (job[0], *job[1]()), jobs))
    keep = ("f_min_ghz", "f_max_ghz", "range_pct", "swing_vpk", "startup_ns", "stress_v", "core_ma")
    for name, figures, points in results:
        for label, point in sorted(points.items(), key=lambda item: int(item[0][2:])):
            print(f"{name} {label}: f {point['frequency_hz'] / 1e9:.4g} GHz, swing {point['swing_v']:.4g} V, "
                  f"settled {'yes' if point['settled'] else 'no'}, startup {point['startup_s'] * 1e9:.4g} ns")
        print(name + ": " + ", ".join(f"{key} {figures[key]:.4g}" for key in keep if key in figures))
    if study == "startup":
        for line in smallest_widths(results):
            print(line)
    if study == "check":
        return check_verdict(results)
    if study == "describe":
        for line in band_spread(results):
            print(line)
    return 0


def band_spread(results):
    """A table of the describe study: f_min, f_max, the least swing, the stress and the start-up of each
    alternative at each corner, with the margin of band_low (f_min under 20 GHz) and band_high (f_max over 20 GHz)."""
    lines = [f"{'alternative':12} {'corner':8} {'f_min_ghz':>9} {'low_pct':>7} {'f_max_ghz':>9} {'high_pct':>8} "
             f"{'swing_v':>7} {'stress_v':>8} {'startup_ns':>10}"]
    for name, figures, points in results:
        words = name.split()
        if len(words) != 3 or words[0] != "describe" or words[1] not in DESCRIBE_ALTERNATIVES or words[2] not in CORNERS:
            raise StudyError(f"{name!r} is not a describe study's run name")
        if len(points) != len(STARTUP_TUNES):
            raise StudyError(f"{name}: {len(points)} tuning points, where {len(STARTUP_TUNES)} were run")
        if "f_min_ghz" in figures:
            low, high = figures["f_min_ghz"], figures["f_max_ghz"]
            band = (f"{low:9.4f} {100 * (BAND_GHZ - low) / BAND_GHZ:7.2f} {high:9.4f} "
                    f"{100 * (high - BAND_GHZ) / BAND_GHZ:8.2f}")
        else:
            band = f"{'none':>9} {'':7} {'':9} {'':8}"  # a point does not oscillate
        lines.append(f"{words[1]:12} {words[2]:8} {band} {figures['swing_vpk']:7.4f} {figures['stress_v']:8.4f} "
                     f"{figures['startup_ns']:10.3f}")
    return lines


def check_verdict(results):
    """Print whether a check run holds every tran row of the specification; 0 if so, else 1.

    The band_low, band_high and tuning_range rows are figures over the run's points, so they are judged on the
    least and the greatest frequency among them. The other rows are judged at each point.
    """
    if len(results) != 1 or len(results[0][2]) != len(STARTUP_TUNES):
        raise StudyError(f"a check gives one run of {len(STARTUP_TUNES)} points, not {[(name, len(points)) for name, _, points in results]}")
    name, _, points = results[0]
    labels = {f"vt{round(tune * 100)}" for tune in STARTUP_TUNES}
    if set(points) != labels:
        raise StudyError(f"{name}: tuning points {', '.join(ordered(points))}, where {', '.join(ordered(labels))} were expected")
    for label, point in points.items():
        check_figures(f"{name} {label}", point)

    found = {label: misses(point) for label, point in points.items()}
    outside = [f"{label} ({', '.join(missed)})" for label, missed in found.items() if missed]
    band, figures = band_misses(points)
    if not outside and not band:
        low, at_low, high, at_high, spread = figures
        rows = ", ".join(CHECKED_ROWS[:-1]) + " and " + CHECKED_ROWS[-1]
        print(f"{name}: {rows} hold: f_min {low:.6g} GHz at {at_low} (at most {BAND_GHZ:g}), f_max {high:.6g} GHz "
              f"at {at_high} (at least {BAND_GHZ:g}), range {spread:.4g} % (at least {RANGE_MIN_PCT:g}), and every point "
              f"draws at most {CORE_MAX_MA:g} mA in the core, starts within {STARTUP_LIMIT_NS:g} ns, swings at least "
              f"{SWING_MIN_V:g} V and stresses a device by at most {STRESS_MAX_V:g} V")
        return 0
    parts = (["at " + ", ".join(outside)] if outside else []) + (["in " + ", ".join(band)] if band else [])
    print(f"{name}: outside the specification " + "; ".join(parts))
    return 1


def ordered(labels):
    return sorted(labels, key=lambda label: int(label[2:]))


def named(labels):
    labels = ordered(labels)
    return " and ".join(labels) if len(labels) < 3 else ", ".join(labels[:-1]) + " and " + labels[-1]


def check_figures(where, point):
    """Refuse a point whose figures the check can't judge: each of CHECKED_FIGURES a finite number, the frequency
    not negative, and settled yes or no."""
    for key in (*CHECKED_FIGURES, "settled"):
        if key not in point:
            raise StudyError(f"{where}: no {key}, so the check can't judge the point")
    for key in CHECKED_FIGURES:
        value = point[key]
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise StudyError(f"{where}: {key} is {value!r}, where a finite number was expected")
    if point["frequency_hz"] < 0:
        raise StudyError(f"{where}: frequency_hz is {point['frequency_hz']!r}, where a frequency is never negative")
    if not isinstance(point["settled"], (bool, np.bool_)):
        raise StudyError(f"{where}: settled is {point['settled']!r}, where yes or no was expected")


def band_misses(points):
    """What the run misses of the band_low, band_high and tuning_range rows, as measure.summary forms their
    figures over the points, and (f_min, its points, f_max, its points, range) in GHz and %.

    measure writes a frequency of 0 for a point that does not oscillate, which would hold band_low. Such a point
    leaves the three rows undecided instead, and that fails them.
    """
    dead = [label for label, point in points.items() if point["frequency_hz"] <= 0]
    if dead:
        return [f"band_low, band_high and tuning_range (no frequency at {named(dead)}, so undecided)"], None

    frequencies = {label: point["frequency_hz"] for label, point in points.items()}
    low, high = min(frequencies.values()), max(frequencies.values())
    at_low = named(label for label, frequency in frequencies.items() if frequency == low)
    at_high = named(label for label, frequency in frequencies.items() if frequency == high)
    spread = 200 * (high - low) / (high + low)

    found = []
    if low / 1e9 > BAND_GHZ:
        found.append(f"band_low (f_min {low / 1e9:.6g} GHz at {at_low}, over {BAND_GHZ:g})")
    if high / 1e9 < BAND_GHZ:
        found.append(f"band_high (f_max {high / 1e9:.6g} GHz at {at_high}, under {BAND_GHZ:g})")
    if spread < RANGE_MIN_PCT:
        found.append(f"tuning_range ({spread:.4g} % from f_min at {at_low} to f_max at {at_high}, under {RANGE_MIN_PCT:g})")
    return found, (low / 1e9, at_low, high / 1e9, at_high, spread)


def start_misses(point):
    """What a tuning point misses of the startup row: a swing that has not settled, or a late start."""
    found = []
    if not point["settled"]:
        found.append("not settled")
    if point["startup_s"] * 1e9 > STARTUP_LIMIT_NS:
        found.append(f"start-up {point['startup_s'] * 1e9:.4g} ns, over {STARTUP_LIMIT_NS:g}")
    return found


def misses(point):
    """What a tuning point misses of the startup, swing, device_stress and core_current rows."""
    found = start_misses(point)
    if point["swing_v"] < SWING_MIN_V:
        found.append(f"swing {point['swing_v']:.4g} V, under {SWING_MIN_V:g}")
    if point["stress_v"] > STRESS_MAX_V:
        found.append(f"stress {point['stress_v']:.4g} V, over {STRESS_MAX_V:g}")
    if point["core_a"] * 1e3 > CORE_MAX_MA:
        found.append(f"core current {point['core_a'] * 1e3:.4g} mA, over {CORE_MAX_MA:g}")
    return found


def envelope_growth(time, difference, start, stop, window=GROWTH_WINDOW_S):
    """Growth rate in 1/s of the tank's envelope from start to stop: a least-squares line through the log of the
    largest |difference| in each window. A window must hold at least one cycle, and there must be three."""
    edges = np.arange(start, stop + window / 2, window)
    if stop <= start or len(edges) < 4:
        raise StudyError(f"{start * 1e9:g} to {stop * 1e9:g} ns holds fewer than three windows of {window * 1e9:g} ns")
    centres, logs = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (time >= low) & (time < high)
        peak = float(np.max(np.abs(difference[inside]))) if inside.any() else 0.0
        if peak <= 0:
            raise StudyError(f"no tank voltage from {low * 1e9:g} to {high * 1e9:g} ns")
        centres.append((low + high) / 2)
        logs.append(np.log(peak))
    return float(np.polyfit(centres, logs, 1)[0])


def predicted_growth(gm_s, rp_ohm, f_res_hz, inductance_h):
    """The envelope growth rate in 1/s that the loop-gain bench gives: (gm / 2 - 1 / Rp) / (2 C), with C the
    differential capacitance that resonates with the tank's inductance at f_res."""
    capacitance = 1 / ((2 * np.pi * f_res_hz) ** 2 * inductance_h)
    return (gm_s / 2 - 1 / rp_ohm) / (2 * capacitance)


def merged(results):
    """(name, figures, points) with the runs of one name joined, in the order the names first came."""
    joined = {}
    for name, figures, points in results:
        if name in joined:
            if set(points) & set(joined[name][1]):
                raise StudyError(f"{name}: tuning point {', '.join(sorted(set(points) & set(joined[name][1])))} ran twice")
            joined[name] = (None, {**joined[name][1], **points})
        else:
            joined[name] = (figures, dict(points))
    return [(name, figures if figures is not None else measure.summary(points), points)
            for name, (figures, points) in joined.items()]


def starts(points):
    """Whether every tuning point settled and started within the startup row's limit."""
    return not any(start_misses(point) for point in points.values())


def smallest_widths(results):
    """A line for each corner of the startup study: the smallest width that starts within the limit at every
    point, and whether a wider pair failed (a start-up that is not monotonic in width)."""
    widths = {}
    for name, _, points in results:
        words = name.split()
        if len(words) != 4 or words[0] != "startup" or words[3] != "um":
            raise StudyError(f"{name!r} is not a startup study's run name")
        widths.setdefault(words[1], []).append((float(words[2]), starts(points)))
    lines = []
    for corner, found in widths.items():
        good = sorted(width for width, started in found if started)
        bad = sorted(width for width, started in found if not started)
        smallest = f"{good[0]:g} um" if good else "none"
        wider = [width for width in bad if good and width > good[0]]
        lines.append(f"startup {corner}: smallest width that starts within {STARTUP_LIMIT_NS:g} ns at every point: {smallest}"
                     + (f"; fails at {', '.join(f'{width:g}' for width in wider)} um, wider" if wider else "")
                     + (f"; fails at {', '.join(f'{width:g}' for width in bad)} um" if bad and not wider else ""))
    return lines


if __name__ == "__main__":
    sys.exit(main(sys.argv))
