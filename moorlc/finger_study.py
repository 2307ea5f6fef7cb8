import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from moorlc import varactor
from moorlc.multiplier import FingerError, finger_count
from moorlc.netlist import NetlistError, read_instances, spice_number
from moorlc.varactor import CORNERS, FREQUENCY, GATE_CONTACT, POLY_SHEET, DataError, models, run_ngspice
from moorlc.wiring import node

ROOT = varactor.ROOT
EXTRACTED = ROOT / "build/pex/vco.spice"
SPIRALS = ROOT / "build/models/spiral.lib"
STUDY_CORNERS = ("tt", "ss_cold")
RESISTOR_CORNERS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}  # the kit's res and cap corner of each MOS corner
TUNES = (0.0, 0.25, 1.2)  # V on VTUNE
SUPPLY = 1.2  # V, the buffers' drains through the output bias tees
MODEL = "sg13_lv_nmos"
TAG = "finger"
GATE_TAG = "rg"
OP_TAG = "op"
OP_NODES = ("tp", "tn", "cs", "gbp", "xvar_gp")
MATCH = 1e-5  # V, between a VTUNE asked for and the one the deck reports

# The kit's card (sg13g2_moslv_parm.lib, sg13g2_lv_nmos_psp_rf) and subcircuit (ngcon=2, sg13g2_moslv_mod.lib).
# XGW is PSP 103's default, as the card does not set it.
RSHG = 3.0  # ohm/sq, RF form only
RGO = 40.0  # ohm, RF form only
RINT = 1.3025e-11  # ohm m2, both forms
XGW = 0.1  # um
NGCON = 2

# The VCO's parts as our extraction names their nodes, drain, gate, source (a net that the extraction wires to a
# node, such as TP_pair, is read as that node)
PARTS = {
    "pair": ("TP", "TN", "CS"),
    "buffer": ("OUTP", "GBP", "VSS"),
    "varactor": ("VTUNE", "xvar_GP", "VTUNE"),
}
# The admittances measured: part, driven terminal
MEASURES = {"pair_gate": ("pair", "g"), "pair_drain": ("pair", "d"), "buffer_gate": ("buffer", "g"), "varactor": ("varactor", "g")}
DESCRIPTIONS = ("fingers", "device", "groups")
FORMS = (0, 1)


# SIZES

def part_sizes(part):
    """(finger width, length, fingers, drawn rows) in um of one side of a part, from the sizes the cells are drawn with."""
    from moorlc.cells import SIZES, VCO_SIZES

    if part == "pair":
        sizes = SIZES["xcp_pair"]
        return sizes["finger_width"], sizes["length"], sizes["fingers"], 1
    if part == "buffer":
        sizes = VCO_SIZES["buffer"]
        return sizes["finger_width"], sizes["length"], sizes["fingers"], 1
    if part == "varactor":
        sizes = SIZES["varactor_coupled"]
        return sizes["finger_width"], sizes["length"], sizes["fingers"] * sizes["rows"], sizes["rows"]
    raise ValueError(f"no part {part!r}; the parts are {', '.join(PARTS)}")


# JUNCTIONS

def junctions(text, nets, finger_width, length, fingers, source="extracted netlist", single=True):
    """Total ad, as, pd and ps (m2, m) of the fingers on nets (drain, gate, source) in a netlist, whichever way
    round each instance is written, counted by ng and m. With single, every instance must be ng=1, as our
    extraction writes them."""
    drain, gate, source_net = (net.lower() for net in nets)
    totals = dict(ad=0.0, as_=0.0, pd=0.0, ps=0.0)
    count = 0
    try:
        found = read_instances(text, source)
    except NetlistError as error:
        raise DataError(str(error)) from None
    for item in found:
        where = f"{source}:{item.line}"
        terminals = [node(net) for net in item.nets]
        if item.model != MODEL or len(terminals) != 4 or terminals[1] != gate or {terminals[0], terminals[2]} != {drain, source_net}:
            continue
        values = {}
        try:
            for name, text_value in item.parameters:
                values[name.lower()] = spice_number(text_value)
            copies = finger_count(item.words, where)
        except (NetlistError, FingerError) as error:
            raise DataError(str(error)) from None
        missing = [name for name in ("w", "l", "ad", "as", "pd", "ps") if name not in values]
        if missing:
            raise DataError(f"{where}: the instance has no {', '.join(missing)}")
        size = values.get("ng", 1)
        if size != int(size) or size < 1 or (single and size != 1):
            raise DataError(f"{where}: ng={size:g}, where " + ("our extraction writes single fingers" if single else "a whole count of fingers was expected"))
        size = int(size)
        if abs(values["w"] * 1e6 - size * finger_width) > 1e-6 or abs(values["l"] * 1e6 - length) > 1e-6:
            raise DataError(f"{where}: w {values['w'] * 1e6:g} um l {values['l'] * 1e6:g} um over {size} fingers, "
                            f"where a finger is {finger_width:g} um by {length:g} um")

        # An instance written source first puts its as on the side's drain
        flipped = terminals[0] != drain
        totals["ad"] += copies * values["as" if flipped else "ad"]
        totals["as_"] += copies * values["ad" if flipped else "as"]
        totals["pd"] += copies * values["ps" if flipped else "pd"]
        totals["ps"] += copies * values["pd" if flipped else "ps"]
        count += size * copies
    if count != fingers:
        raise DataError(f"{source}: {count} fingers with the gate on {nets[1]} between {nets[0]} and {nets[2]}, where {fingers} were expected")
    return totals


# DESCRIPTIONS

def groups(fingers, rows=1):
    """{fingers of a group: groups} for groups of 3 or 4 neighbouring fingers in each drawn row, most of them of 4."""
    if not isinstance(rows, int) or rows < 1 or fingers % rows:
        raise ValueError(f"{fingers} fingers can't sit in {rows} equal rows")
    per_row = fingers // rows
    threes = -per_row % 4
    if 3 * threes > per_row:
        raise ValueError(f"a row of {per_row} fingers can't be split into groups of 3 and 4")
    fours = (per_row - 3 * threes) // 4
    return {size: count * rows for size, count in ((4, fours), (3, threes)) if count}


def describe(description, finger_width, fingers, rows, totals):
    """[{ng, m, w (um), ad, as_, pd, ps}] of the instances that write one side of a part in a description.

    Each instance holds its share of the junction totals, since the kit's subcircuit passes a given as and ad
    to the model for the whole instance of ng fingers.
    """
    if description == "fingers":
        shape = {1: fingers}
    elif description == "device":
        shape = {fingers: 1}
    elif description == "groups":
        shape = groups(fingers, rows)
    else:
        raise ValueError(f"no description {description!r}; the descriptions are {', '.join(DESCRIPTIONS)}")
    instances = []
    for size, copies in shape.items():
        share = size / fingers
        instances.append(dict(ng=size, m=copies, w=size * finger_width, **{key: value * share for key, value in totals.items()}))
    return instances


def label(instances):
    return " + ".join(f"ng={item['ng']}" + (f" m={item['m']}" if item["m"] > 1 else "") for item in instances)


def descriptions(part, finger_width, fingers, rows, totals):
    """{description: instances}, leaving out groups where they are the one device."""
    found = {}
    for description in DESCRIPTIONS:
        instances = describe(description, finger_width, fingers, rows, totals)
        if description == "groups" and label(instances) == label(found["device"]):
            continue
        found[description] = instances
    return found


# GATE NETWORK

def model_terms(finger_width, length, fingers, rfmode):
    """{lateral, interface, access} in ohm, the three terms of PSP 103's RG_p: the gate poly contacted at
    NGCON ends, the silicide interface, and rgo, which the model puts in series with every finger of an
    instance, so that over the fingers in parallel it counts once an instance."""
    width, long = finger_width * 1e-6, length * 1e-6
    rshg, rgo = (RSHG, RGO) if rfmode else (0.0, 0.0)
    return dict(lateral=rshg * (width / 3 / NGCON + XGW * 1e-6) / (NGCON * long), interface=RINT / (width * long),
                access=fingers * rgo)


def model_gate(finger_width, length, fingers, rfmode):
    """RG_p of PSP 103 (ohm), one finger's gate resistance in an instance of `fingers` fingers."""
    return sum(model_terms(finger_width, length, fingers, rfmode).values())


def drawn_gate(row, side):
    """{poly, ends, whole} in ohm of one finger of a drawn Row, contacted on side (above, below or both): the
    salicided poly over the channel, and each contacted end's poly neck from the Activ edge to its pad, contact
    and Via1, the ends in parallel."""
    rule = row.rule
    necks = {"above": row.gate_rows["above"] - rule["Cnt.d"] - row.width,
             "below": -(row.gate_rows["below"] + rule["Cnt.a"] + rule["Cnt.d"])}
    sides = ["above", "below"] if side == "both" else [side]
    poly = POLY_SHEET * row.width / row.length / (12 if side == "both" else 3)
    ends = 1 / sum(1 / (POLY_SHEET * necks[end] / row.length + GATE_CONTACT) for end in sides)
    return dict(poly=poly, ends=ends, whole=poly + ends)


def drawn_rows(tech=None):
    """{part: (Row, side)}: a row of each part, with the Metal2 tracks and the gate contacts that its generator
    draws, and the side on which the fingers of the measured side are contacted."""
    from moorlc.primitives.fingers import Row
    from moorlc.primitives.xcp_pair import finger_order
    from moorlc.tech import sg13g2

    tech = tech or sg13g2()
    rows = {}
    for part, tracks, side in (("pair", ["DA", "CS", "DB"], "above"), ("buffer", ["D", "VSS"], "above"),
                               ("varactor", ["VTUNE"], "both")):
        finger_width, length, fingers, drawn = part_sizes(part)
        if part == "pair":
            # Fingers A, whose gate is DB (TN in the VCO), are contacted above and B below
            sides = ["above" if device == "A" else "below" for device in finger_order(fingers)[0]]
        else:
            sides = [side] * (fingers // drawn)
        row = Row(tech, tech.nm(finger_width), tech.nm(length), ["G"] * len(sides), ["S"] * (len(sides) + 1), tracks, sides)
        rows[part] = (row, side)
    return rows


# DECKS

def header(corner, wiring=False):
    process, temp = CORNERS[corner]
    kit = models() / "models"
    lines = [f".lib {kit / 'cornerMOSlv.lib'} mos_{process}"]
    if wiring:
        lines += [f".lib {kit / 'cornerRES.lib'} res_{RESISTOR_CORNERS[process]}", f".lib {kit / 'cornerCAP.lib'} cap_{RESISTOR_CORNERS[process]}"]
    return lines + [f".temp {temp}"]


def op_deck(corner, netlist=EXTRACTED, spirals=SPIRALS):
    """The extracted VCO's balanced operating point at VTUNE 0, with the output bias tees as 1.2 V sources."""
    for path, what in ((netlist, "extracted VCO"), (spirals, "spiral model")):
        if not Path(path).is_file():
            raise DataError(f"the {what} {path} is missing: run make first")
    nodes = " ".join(f"$&v(xvco.{node})" for node in OP_NODES)
    return "\n".join([f"* extracted vco operating point, {corner}", *header(corner, wiring=True),
                      f".include {spirals}", f".include {netlist}",
                      f"vdd vdd 0 dc {SUPPLY:g}", "vtune vtune 0 dc 0", "ibias vdd ibias dc 200u",
                      f"voutp outp 0 dc {SUPPLY:g}", f"voutn outn 0 dc {SUPPLY:g}",
                      "xvco vdd 0 vtune ibias outp outn vco",
                      ".control", "set num_threads=1", "op", f"echo {OP_TAG} {nodes}", ".endc", ".end", ""])


def read_op(text):
    """{node: V} from the operating point deck's output."""
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [OP_TAG]]
    if len(lines) != 1:
        raise DataError(f"the operating point output has {len(lines)} '{OP_TAG}' lines, where 1 was expected")
    words = lines[0][1:]
    if len(words) != len(OP_NODES):
        raise DataError(f"the operating point line has {len(words)} values, where {len(OP_NODES)} were expected")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise DataError(f"the operating point line {' '.join(lines[0])!r} holds a word that is not a number") from None
    if not all(map(math.isfinite, values)) or not all(0.0 <= value <= SUPPLY + 0.1 for value in values):
        raise DataError(f"the operating point {dict(zip(OP_NODES, values))} is not within the supply")
    return dict(zip(OP_NODES, values))


def terminals(measure, node):
    """(drain, gate, source, bulk) nodes of a measure whose driven terminal is node."""
    part, driven = MEASURES[measure]
    if part == "pair":
        return (node, "tn", "cs", "0") if driven == "d" else ("tp", node, "cs", "0")
    if part == "buffer":
        return ("out", node, "0", "0")
    return ("tune", node, "tune", "0")


def driven_bias(measure, bias):
    part, driven = MEASURES[measure]
    if part == "pair":
        return bias["tp"] if driven == "d" else bias["tn"]
    return bias["gbp"] if part == "buffer" else bias["xvar_gp"]


def instance_line(name, nets, length, instance, rfmode):
    return (f"{name} {' '.join(nets)} {MODEL} w={instance['w']:.6g}u l={length:g}u ng={instance['ng']} m={instance['m']} "
            f"ad={instance['ad']:.6g} as={instance['as_']:.6g} pd={instance['pd']:.6g} ps={instance['ps']:.6g} "
            f"pre_layout=0 rfmode={rfmode}")


def measure_lines(source, words):
    """Control lines that echo the admittance that a source drives after an ac run, as 'TAG words re im'."""
    return [f"let y = -i({source})", "let re = real(y)", "let im = imag(y)", f"echo {TAG} {words} $&re $&im"]


def deck(corner, bias, plan, tunes=TUNES):
    """Every measure in every description and form at one corner, each with its own AC source on the driven node.

    plan is {measure: (length, {description: instances})}. The pair and the buffer are measured at the first
    tuning point only, as VTUNE does not reach them. Returns the text, the keys of the admittances that the
    output must hold and those of the gate resistances.
    """
    process, temp = CORNERS[corner]
    lines = [f"* finger descriptions at {FREQUENCY / 1e9:g} GHz, both model forms, {corner} ({process}, {temp} C)", *header(corner),
             f"vtp tp 0 dc {bias['tp']:.6g}", f"vtn tn 0 dc {bias['tn']:.6g}", f"vcs cs 0 dc {bias['cs']:.6g}",
             f"vout out 0 dc {SUPPLY:g}", f"vtune tune 0 dc {tunes[0]:g}"]
    sources, gates, keys, gate_keys = [], [], [], []
    for measure, (length, found) in plan.items():
        for description, instances in found.items():
            for rfmode in FORMS:
                index = len(sources) + 1
                node, source = f"n{index}", f"v{index}"
                lines.append(f"{source} {node} 0 dc {driven_bias(measure, bias):.6g} ac 1")
                for number, instance in enumerate(instances, 1):
                    name = f"x{index}_{number}"
                    lines.append(instance_line(name, terminals(measure, node), length, instance, rfmode))
                    gates.append(f"echo {GATE_TAG} {measure} {description} {rfmode} {instance['ng']} {instance['m']} "
                                 f"$&@n.{name}.n{MODEL}[rg]")
                    gate_keys.append((measure, description, rfmode, instance["ng"]))
                sources.append((measure, description, rfmode, source))

    lines += [".control", "set num_threads=1"]
    for point, tune in enumerate(tunes):
        lines += [f"alter vtune dc = {tune:g}", "op"]
        if point == 0:
            lines += gates
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for measure, description, rfmode, source in sources:
            if point and MEASURES[measure][0] != "varactor":
                continue
            lines += measure_lines(source, f"{measure} {description} {rfmode} {tune:g}")
            keys.append((measure, description, rfmode, tune))
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ".end", ""]), keys, gate_keys


# READING

def admittance(real, imaginary, frequency=FREQUENCY):
    """{c, q, cs, rs} of a driven terminal's admittance: C = Im(Y) / w and Q = Im(Y) / Re(Y), with C in fF, and
    the series form of the same admittance (C in fF, R in ohm)."""
    values = (real, imaginary)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise DataError(f"the admittance {real!r} + j {imaginary!r} is not a pair of finite numbers")
    if imaginary <= 0 or real <= 0:
        raise DataError(f"the admittance {real:g} + j {imaginary:g} S is not a lossy capacitance")
    omega = 2 * math.pi * frequency
    magnitude = real ** 2 + imaginary ** 2
    return dict(c=imaginary / omega * 1e15, q=imaginary / real, cs=magnitude / (omega * imaginary) * 1e15, rs=real / magnitude)


def parse(text, keys):
    """{key: admittance} from the deck's output. Every key must be there exactly once, and nothing else."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] != [TAG]:
            continue
        if len(words) != 7:
            raise DataError(f"output line {number}: {len(words) - 1} fields, where 6 were expected, in {line.strip()!r}")
        try:
            rfmode, tune, real, imaginary = int(words[3]), float(words[4]), float(words[5]), float(words[6])
        except ValueError:
            raise DataError(f"output line {number}: not a number in {line.strip()!r}") from None
        matches = [key for key in keys if key[:3] == (words[1], words[2], rfmode) and abs(key[3] - tune) <= MATCH]
        if len(matches) != 1:
            raise DataError(f"output line {number}: {line.strip()!r} is no point that the deck asked for")
        if matches[0] in found:
            raise DataError(f"output line {number}: {' '.join(words[1:5])} is printed twice")
        try:
            found[matches[0]] = admittance(real, imaginary)
        except DataError as error:
            raise DataError(f"output line {number}: {error}") from None
    missing = [" ".join(map(str, key)) for key in keys if key not in found]
    if missing:
        raise DataError(f"the ngspice output has no {', '.join(missing)}")
    return found


def parse_gates(text, keys):
    """{(measure, description, rfmode, ng): RG_p of one finger in ohm} from the deck's rg lines, each of which
    prints an instance's whole gate resistance (RG_p over ng m). Every key must be there exactly once."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] != [GATE_TAG]:
            continue
        try:
            if len(words) != 7:
                raise ValueError
            key = (words[1], words[2], int(words[3]), int(words[4]))
            copies, value = int(words[5]), float(words[6])
        except ValueError:
            raise DataError(f"output line {number}: can't read the gate resistance line {line.strip()!r}") from None
        if key not in keys:
            raise DataError(f"output line {number}: {line.strip()!r} is no instance that the deck asked for")
        if key in found:
            raise DataError(f"output line {number}: the gate resistance of {' '.join(map(str, key))} is printed twice")
        if not math.isfinite(value) or value <= 0:
            raise DataError(f"output line {number}: a gate resistance of {value!r} ohm")
        found[key] = value * key[3] * copies
    missing = [" ".join(map(str, key)) for key in keys if key not in found]
    if missing:
        raise DataError(f"the ngspice output has no gate resistance of {', '.join(missing)}")
    return found


# STUDY

def plan(text, source=str(EXTRACTED)):
    """{measure: (length, {description: instances})} from the extracted netlist's junctions and the drawn sizes."""
    found, parts = {}, {}
    for measure, (part, _) in MEASURES.items():
        if part not in parts:
            finger_width, length, fingers, rows = part_sizes(part)
            varactor.check_geometry(finger_width, length)
            totals = junctions(text, PARTS[part], finger_width, length, fingers, source)
            parts[part] = (length, descriptions(part, finger_width, fingers, rows, totals))
        found[measure] = parts[part]
    return found


def study(corner, folder, netlist=EXTRACTED, spirals=SPIRALS, ngspice="ngspice"):
    """{corner, bias, plan, results, gates} of one corner: the VCO's operating point, then every measure."""
    if corner not in CORNERS:
        raise ValueError(f"no corner {corner!r}; the corners are {', '.join(CORNERS)}")
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise DataError(f"the extracted VCO {netlist} is missing: run make first")
    plans = plan(netlist.read_text(), str(netlist))
    bias = read_op(run_ngspice(folder / f"{corner}_op", op_deck(corner, netlist, spirals), ngspice))
    text, keys, gate_keys = deck(corner, bias, plans)
    output = run_ngspice(folder / f"{corner}_devices", text, ngspice)
    return dict(corner=corner, bias=bias, plan=plans, results=parse(output, keys), gates=parse_gates(output, gate_keys))


# COMMAND LINE

def table(result):
    corner = result["corner"]
    process, temp = CORNERS[corner]
    lines = [f"{corner} ({process}, {temp} C) at {FREQUENCY / 1e9:g} GHz: C = Im(Y)/w and Cs = -1/(w Im(1/Y)) in fF, "
             "Q = Im(Y)/Re(Y), operating point " + ", ".join(f"{node} {value:.4f} V" for node, value in result["bias"].items()),
             f"{'measure':12} {'vtune':>5}  {'description':24} {'c_qs':>7} {'q_qs':>6} {'c_rf':>7} {'q_rf':>6} {'cs_qs':>7} {'cs_rf':>7}"]
    for measure, (_, found) in result["plan"].items():
        tunes = TUNES if MEASURES[measure][0] == "varactor" else TUNES[:1]
        for tune in tunes:
            for description, instances in found.items():
                qs, rf = (result["results"][(measure, description, rfmode, tune)] for rfmode in FORMS)
                lines.append(f"{measure:12} {tune:5.2f}  {label(instances):24} {qs['c']:7.2f} {qs['q']:6.1f} "
                             f"{rf['c']:7.2f} {rf['q']:6.1f} {qs['cs']:7.2f} {rf['cs']:7.2f}")
    alike = sorted({MEASURES[measure][0] for measure, (_, found) in result["plan"].items() if "groups" not in found})
    if alike:
        lines.append(f"groups of 3 or 4 are the one device for the {' and the '.join(alike)}")
    return "\n".join(lines)


def side_gate(instances, per_finger):
    """The gate resistance of a side (ohm), its instances' fingers in parallel, from {ng: RG_p of one finger}."""
    return 1 / sum(instance["ng"] * instance["m"] / per_finger[instance["ng"]] for instance in instances)


def gate_table(result, rows):
    """The drawn gate network of a finger and a side against the model's RG_p in each description and form."""
    lines = [f"gate network in ohm, drawn: the poly over the channel at {POLY_SHEET:g} ohm/sq and each contacted end's neck, "
             f"contact and Via1 ({GATE_CONTACT:g} ohm), with the model's interface term RINT/(W L) added for the side",
             f"{'part':9} {'fingers':>7} {'contacted':>9} {'poly':>6} {'ends':>6} {'finger':>7} {'interface':>9} {'side':>6}"]
    parts = {}
    for measure, (length, found) in result["plan"].items():
        parts.setdefault(MEASURES[measure][0], (measure, length, found))
    for part, (measure, length, found) in parts.items():
        row, side = rows[part]
        fingers = part_sizes(part)[2]
        drawn = drawn_gate(row, side)
        interface = model_terms(row.width / 1000, length, 1, 0)["interface"]
        lines.append(f"{part:9} {fingers:7d} {side:>9} {drawn['poly']:6.1f} {drawn['ends']:6.1f} {drawn['whole']:7.1f} "
                     f"{interface:9.1f} {(drawn['whole'] + interface) / fingers:6.2f}")

    lines += ["", f"model: RG_p of one finger from ngspice at {result['corner']} (rg times ng m) and by hand, its terms by hand, "
                  "and the side's fingers in parallel",
              f"{'part':9} {'description':24} {'form':>4} {'ngspice':>8} {'hand':>8} {'lateral':>8} {'interface':>9} {'access':>7} {'side':>6}"]
    for part, (measure, length, found) in parts.items():
        finger_width = rows[part][0].width / 1000
        for description, instances in found.items():
            for rfmode in FORMS:
                per_finger = {}
                for instance in instances:
                    key = (measure, description, rfmode, instance["ng"])
                    if key not in result["gates"]:
                        raise DataError(f"no gate resistance of {' '.join(map(str, key))} at {result['corner']}")
                    per_finger[instance["ng"]] = result["gates"][key]
                    terms = model_terms(finger_width, length, instance["ng"], rfmode)
                    lines.append(f"{part:9} {label([instance]):24} {'rf' if rfmode else 'qs':>4} {per_finger[instance['ng']]:8.1f} "
                                 f"{sum(terms.values()):8.1f} {terms['lateral']:8.1f} {terms['interface']:9.1f} {terms['access']:7.1f} "
                                 + (f"{side_gate(instances, per_finger):6.2f}" if instance is instances[-1] else ""))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moorlc.finger_study",
                                     description="C and Q at 20 GHz of the VCO's pair, buffer and varactor side as single "
                                                 "fingers, one device and groups of fingers, in both model forms")
    parser.add_argument("--corner", choices=CORNERS, action="append", help=f"one corner, repeatable ({' and '.join(STUDY_CORNERS)})")
    parser.add_argument("--netlist", type=Path, default=EXTRACTED, help="our extraction of the VCO")
    parser.add_argument("--out", type=Path, default=ROOT / "build/finger_study", help="folder for the runs")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="corners run at a time (2)")
    options = parser.parse_args(argv)

    try:
        with ThreadPoolExecutor(options.jobs) as pool:
            results = list(pool.map(lambda corner: study(corner, options.out, options.netlist), options.corner or STUDY_CORNERS))
        text = "\n\n".join([table(result) for result in results] + [gate_table(results[0], drawn_rows())])
    except (DataError, ValueError) as error:
        print(f"finger_study: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
