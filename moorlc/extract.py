import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from moorlc import spiral_model
from moorlc.feeds import FeedError, spiral_feeds
from moorlc.multiplier import FingerError, finger_count
from moorlc.netlist import NetlistError, instances, read_cell, read_subcircuits, statements
from moorlc.netlist import spice_number as netlist_number
from moorlc.tech import KitError
from moorlc.wiring import WiringError, wire

ROOT = Path(__file__).resolve().parent.parent
REQUIREMENTS = ROOT / "requirements-kpex.txt"
TIMEOUT = 600  # s for one KLayout-PEX run

# Terminals of the deck's spiral devices in its own order. The deck sorts the ports by x, so the
# centre tap LC comes between LA and LB wherever the feeds leave along a horizontal edge.
SPIRALS = {
    "inductor": ("inductor_1", "inductor_2", "inductor_sub"),
    "inductor3": ("inductor3_1", "inductor3_2", "inductor3_3", "inductor3_sub"),
}
SPIRAL_PARAMETERS = ("w", "s", "d", "nr_r")

# KLayout-PEX 0.6.12 knows no device model for the kit's spirals and stops before it writes the
# netlist of a cell that holds one. This launcher gives it a copy of its own technology file
# with the two classes added as subcircuit calls and the edits below, then runs its command line as usual.
LAUNCHER = """\
import json, sys
from klayout_pex.__main__ import main
from klayout_pex.pdk_config import PDK
added, edits, path = json.loads(sys.argv[1]), json.loads(sys.argv[2]), sys.argv[3]
del sys.argv[1:4]
config = PDK.IHP_SG13G2.config
with open(config.tech_pb_json_path) as source:
    tech = json.load(source)
ours = {mapping["lvs_device_class_name"] for mapping in added}
mappings = tech["device_models"]["device_model_mappings"]
mappings[:] = [mapping for mapping in mappings if mapping["lvs_device_class_name"] not in ours] + added
capacitance = tech["process_parasitics"]["capacitance"]
for entry in capacitance["sidewalls"]:
    entry["capacitance"] *= edits["sidewall_factor"]
for kind, top, bottom in edits["dropped"]:
    for entry in capacitance[kind]:
        if (entry.get("top_layer_name", entry.get("in_layer_name")), entry.get("bottom_layer_name", entry.get("out_layer_name"))) == (top, bottom):
            entry["capacitance"] *= 1e-9
with open(path, "w") as target:
    json.dump(tech, target)
config.tech_pb_json_path = path
main()
"""

# KLayout-PEX 0.6.12 halves the kit's sidewall coefficient, reading it as the coupling of both edges of a
# pair, so from 0.3 um spacing up it finds about half the coupling of a field solution (tests/test_extract.py).
# The kit's own coefficient is put back.
SIDEWALL_FACTOR = 2.0
# KLayout-PEX counts a MIM capacitor as wiring, a fixed 1.5 fF/um2 and 40 aF/um of edge to Metal5 at every
# corner. Those terms are scaled by 1e-9 and the kit's cap_cmim device, which carries its corners, is written in
# their place. They are not set to 0, because the fringe extractor divides by the area term.
DROPPED = [("overlaps", "MIM", "Metal5"), ("sideoverlaps", "MIM", "Metal5"), ("sideoverlaps", "Metal5", "MIM")]
MIM = "cap_cmim"
# Text of the kit deck's inductor pins, which it joins to a net's own name (LA|TP)
PIN_TEXTS = {"LA", "LB", "LC"}
# The MOS models that take the kit's device conventions. Our extraction writes the wiring, so every MOS takes
# pre_layout=0 (as Magic writes it), and the kit's default of 1 would count its own estimate of that wiring too.
# A spiral takes pre_layout=0 as well, since the extraction writes its oxide and substrate network beside it.
#
# Fingers are written as single devices (ng=1), and those in parallel merged by m (merge_parallel), as the kit's
# KLayout deck and Magic write them. The kit's model gives one layout different devices by its description
# (design review, P2; python3 -m moorlc.finger_study), and single fingers are the description closest to the drawn
# gate network: every finger has its own gate contact, at both ends on the varactors and at one end on the pair
# and the buffers, so the card's gate access (rgo, 40 ohm) belongs to each finger once, as ng=1 counts it. One
# device of ng fingers puts ng times that access in series with the whole side: 41.5 ohm on a varactor side
# against 2.0 ohm drawn and 2.5 ohm as single fingers. The charge of a single finger carries the card's charge
# length offset (dlq, +40 nm for ng < 3), which the layout can neither confirm nor refute; the VCO note gives the
# band's spread under the other descriptions, and the band's model allowance that the sizes must keep for it.
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# KLayout-PEX runs in capacitance mode, so the wiring between the tank's devices carries no resistance. In these
# cells each tank-side path's series resistance, counted from the drawn shapes and the kit's typical sheet and via
# resistances by moorlc.wiring (the greater of its two sides), is written as a resistor in the path with the
# path's temperature coefficient as tc1. The nets keep their names on the tap side, where the wiring's capacitance
# stays, and the device side is named for the path (TP_pair, xvar_GP_gate, VTUNE_P; moorlc.wiring.node reads them back).
WIRED = {"vco"}

# A mismatch against the schematic is no fault here. KLayout-PEX runs the deck without combining
# fingers, so every multi-finger device differs, and sign-off matches the netlist itself.
LVS_ERRORS_ALLOWED = ("Netlists don't match",)

PLAIN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class ExtractError(RuntimeError):
    """An extraction that can't be run or whose result can't be used."""


# SPICE TEXT

@contextmanager
def reading():
    """A NetlistError raised inside as an ExtractError, which the callers of the extraction catch."""
    try:
        yield
    except NetlistError as error:
        raise ExtractError(str(error)) from None


def spice_number(text):
    with reading():
        return netlist_number(text)


@dataclass
class Device:
    nets: list
    model: str
    parameters: list


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    elements: list  # (kind, node, node, value)
    version: str = ""


def read_kpex(text, cell, source="KLayout-PEX netlist"):
    """The one subcircuit of a KLayout-PEX 2.5D netlist. Any statement that is not understood fails."""
    version = re.search(r"created by KLayout-PEX (\S+)", text)
    with reading():
        found = read_cell(text, cell, source)
    devices = [Device(item.nets, item.model, item.parameters) for item in found.instances]
    return Netlist(cell, found.ports, devices, found.elements, version[1] if version else "")


def subcircuits(text, source):
    """{name: (ports, [Instance] of its X lines)} of a netlist, for schematics."""
    with reading():
        found = read_subcircuits(text, source)
        return {name: (block.ports, instances(block.body, source)) for name, block in found.items()}


def schematic_devices(text, cell, source="schematic"):
    """[(model, nets, {parameter: text})] of every device under cell, flattened.

    A net inside an instance takes the instance's path and its own name joined by '_' (x1/n becomes x1_n).
    """
    found = subcircuits(text, source)
    if cell not in found:
        raise ExtractError(f"{source}: no .subckt {cell}")

    devices = []

    def walk(name, mapping, prefix, depth):
        if depth > len(found):
            raise ExtractError(f"{source}: the subcircuit {name} calls itself")
        for item in found[name][1]:
            outer = [mapping.get(net, prefix + net) for net in item.nets]
            if item.model in found:
                ports = found[item.model][0]
                if len(ports) != len(outer):
                    raise ExtractError(f"{source}: {item.name} gives {item.model} {len(outer)} nets for its {len(ports)} ports")
                walk(item.model, dict(zip(ports, outer)), f"{prefix}{item.name}_", depth + 1)
            else:
                devices.append((item.model, outer, dict(item.parameters)))

    walk(cell, {port: port for port in found[cell][0]}, "", 0)
    return devices


def _finger_width(parameters):
    """Width of one finger in um, from w and ng."""
    return round(spice_number(parameters.get("w", "0")) / max(1, round(spice_number(parameters.get("ng", "1")))) * 1e6, 4)


def rf_signatures(devices):
    """(model, finger width, l) in um of the MOS in the RF form.

    Only devices whose gate is not tied to both their source and drain count, as dummies are quasi-static. A size
    that the schematic gives both forms can't be told apart in a layout and fails.
    """
    forms = {}
    for model, nets, parameters in devices:
        if model not in MOS or nets[1] == nets[0] == nets[2]:
            continue
        signature = (model, _finger_width(parameters), round(spice_number(parameters.get("l", "0")) * 1e6, 4))
        forms.setdefault(signature, set()).add(parameters.get("rfmode") == "1")
    mixed = [signature for signature, found in forms.items() if len(found) > 1]
    if mixed:
        raise ExtractError(f"the schematic gives {', '.join(f'{model} {width:g} x {length:g} um' for model, width, length in mixed)} "
                           "both the RF and the quasi-static form")
    return {signature for signature, found in forms.items() if True in found}


def read_mims(text, source="LVS netlist"):
    """The kit's cap_cmim devices of the deck's own netlist, as Devices with w and l."""
    mims = []
    with reading():
        found = statements(text, source)
    for number, words in found:
        if words[0][0].lower() == "c" and len(words) > 3 and words[3] == MIM:
            parameters = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            missing = [name for name in ("w", "l") if name not in parameters]
            if missing:
                raise ExtractError(f"{source}:{number}: the {MIM} has no {', '.join(missing)}")
            mims.append(Device(words[1:3], MIM, [("w", parameters["w"]), ("l", parameters["l"])]))
    return mims


def plain_net(name):
    """A net's own name without the inductor pin text that the kit deck joins to it (LA|TP is TP)."""
    parts = name.split("|")
    if len(parts) == 1:
        return name
    own = [part for part in parts if part not in PIN_TEXTS]
    if len(own) > 1:
        raise ExtractError(f"the net {name} carries two names, {' and '.join(own)}")
    return own[0] if own else parts[0]


def mim_order(device):
    """Sort key of a cap_cmim: its nets by their own names, then w and l, then its parameters as written."""
    values = dict(device.parameters)
    return [plain_net(net) for net in device.nets], spice_number(values["w"]), spice_number(values["l"]), device.parameters


def schematic_ports(text, cell, source="schematic"):
    found = subcircuits(text, source)
    if cell not in found:
        raise ExtractError(f"{source}: no .subckt {cell}")
    return found[cell][0]


def spiral_count(text, cell, source="schematic"):
    """Spiral devices under cell, through its subcircuits."""
    found = subcircuits(text, source)

    def count(name, depth):
        if depth > len(found):
            raise ExtractError(f"{source}: the subcircuit {name} calls itself")
        return sum(1 if item.model in SPIRALS else count(item.model, depth + 1) if item.model in found else 0
                   for item in found[name][1])

    if cell not in found:
        raise ExtractError(f"{source}: no .subckt {cell}")
    return count(cell, 0)


def wiring_capacitance(text, source="netlist"):
    """Sum of the C elements of a flat extracted netlist in F. It must hold one subcircuit of X, C and R lines."""
    with reading():
        found = read_cell(text, None, source)
    return sum(value for kind, *_, value in found.elements if kind == "C")


def deviation(ours, reference):
    """|ours - reference| / reference of two capacitances."""
    if not (math.isfinite(ours) and math.isfinite(reference)) or ours < 0 or reference <= 0:
        raise ExtractError(f"capacitances {ours!r} and {reference!r} can't be compared")
    return abs(ours - reference) / reference


# NETLIST

class NetNames:
    """Plain SPICE names for the nets of one netlist. Ports keep theirs, and no two nets share one in any case."""

    def __init__(self, ports, nets):
        self.names = {port: port for port in ports}
        self.taken = {port.lower() for port in ports}
        for net in nets:
            if net not in self.names and PLAIN.fullmatch(net) and net.lower() not in self.taken:
                self.names[net] = net
                self.taken.add(net.lower())

    def __call__(self, net):
        if net not in self.names:
            base = re.sub(r"[^A-Za-z0-9_]", "_", net)
            if not base[:1].isalpha():
                base = "n" + base
            name, suffix = base, 1
            while name.lower() in self.taken:
                suffix += 1
                name = f"{base}_{suffix}"
            self.taken.add(name.lower())
            self.names[net] = name
        return self.names[net]


def spiral_parameters(device):
    values = {}
    for name, text in device.parameters:
        if name in SPIRAL_PARAMETERS:
            values[name] = spice_number(text)
    missing = [name for name in SPIRAL_PARAMETERS if name not in values]
    if missing:
        raise ExtractError(f"the {device.model} on {' '.join(device.nets)} has no {', '.join(missing)}")
    turns = values["nr_r"]
    if turns != round(turns):
        raise ExtractError(f"the {device.model} on {' '.join(device.nets)} has {turns:g} turns")
    values["nr_r"] = int(round(turns))
    return values


def spiral_network(model, values, nets, prefix):
    """[(kind, node, node, value)] of one spiral's oxide and substrate network, from the lumped model."""
    if len(nets) != len(SPIRALS[model]):
        raise ExtractError(f"the {model} {prefix} has {len(nets)} nets, not {len(SPIRALS[model])}")
    if model == "inductor":
        la, lb, sub = nets
    else:
        la, _, lb, sub = nets
    try:
        spiral = spiral_model.Spiral(values["w"], values["s"], values["d"], values["nr_r"], centre_tap=model == "inductor3")
        return spiral_model.terminal_elements(spiral, la, lb, sub, prefix)
    except spiral_model.ModelError as error:
        raise ExtractError(f"the {model} {prefix}: {error}") from None


def check_network(elements, nets, prefix):
    for element in elements:
        if len(element) != 4:
            raise ExtractError(f"the network of {prefix} holds {element!r}, not (kind, node, node, value)")
        kind, first, second, value = element
        if kind not in ("C", "R"):
            raise ExtractError(f"the network of {prefix} holds a {kind!r}, where only C and R are written")
        for node in (first, second):
            if not isinstance(node, str) or (node not in nets and not node.startswith(prefix + "_")):
                raise ExtractError(f"the network of {prefix} reaches {node!r}, which is neither its net nor its own node")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ExtractError(f"the network of {prefix} gives a {kind} of {value!r}")
    return elements


def conventions(device, nets, rf):
    """The device's parameters with the conventions of our extraction: pre_layout=0 on MOS devices and spirals,
    and the RF form where the schematic gives it to a device of the same model, finger width and length,
    dummies excepted."""
    parameters = list(device.parameters)
    values = dict(parameters)
    if device.model in SPIRALS or device.model in MOS:
        if "pre_layout" not in values:
            parameters.append(("pre_layout", "0"))
    if device.model not in MOS:
        return parameters
    signature = (device.model, _finger_width(values), round(spice_number(values.get("l", "0")) * 1e6, 4))
    tied = nets[1] == nets[0] == nets[2]
    if signature in rf and not tied and "rfmode" not in values:
        parameters.append(("rfmode", "1"))
    return parameters


def merge_parallel(devices):
    """[(name, Device, nets)] with the MOS fingers that share model, nets and every parameter written as one
    device, under the first finger's name, with m the count of fingers.

    The kit's MOS subcircuits hand m to the model's mult, so the merged device is the same circuit
    (tests/test_extract.py compares the two in ngspice, DC and at 20 GHz in the RF form). Our extraction
    writes no wire resistance between fingers (the wiring's resistance of WIRED cells is written in series with
    a whole path), so fingers on the same nets are in parallel. The RF form adds about 40 internal
    nodes a device, and the VCO's 76 varactor fingers are two devices once merged: a tran run of the extracted
    VCO takes about a fifth of the time.
    """
    merged, groups = [], {}
    for name, device, nets in devices:
        if device.model not in MOS:
            merged.append([name, device, nets, 0])
            continue
        try:
            count = finger_count([f"{key}={value}" for key, value in device.parameters], name)
        except FingerError as error:
            raise ExtractError(str(error)) from None
        parameters = tuple((key, value) for key, value in device.parameters if key.lower() != "m")
        key = (device.model, tuple(nets), parameters)
        if key in groups:
            groups[key][3] += count
            continue
        groups[key] = [name, Device(device.nets, device.model, list(parameters)), nets, count]
        merged.append(groups[key])
    return [(name, device if count <= 1 else Device(device.nets, device.model, device.parameters + [("m", str(count))]), nets)
            for name, device, nets, count in merged]


def assemble(cell, extracted, ports, spirals_expected, rf=frozenset(), mims=(), feeds=None):
    """Text of build/pex/CELL.spice: one .subckt with the schematic's ports, spirals and their networks included.

    rf holds the schematic's RF devices (rf_signatures), mims the kit capacitors of the deck's netlist and feeds
    the drawn feed inductance of each spiral class, (lfa, lfb) in H. Nets that the layout labels beyond the
    schematic's ports stay inside the subcircuit.
    """
    feeds = feeds or {}
    # The kit deck makes ports only of nets that reach a device, so a labelled net that carries wiring alone
    # (VTUNE of a VCO drawn without varactors, say) is found among the wiring's nodes instead
    layout_ports = {plain_net(port) for port in extracted.ports}
    wired = [plain_net(node) for _, first, second, _ in extracted.elements for node in (first, second)]
    known = layout_ports.union(wired)
    missing = [port for port in ports if port not in known]
    if missing:
        raise ExtractError(f"the layout of {cell} has no port {', '.join(missing)} of the schematic")
    spirals = [device for device in extracted.devices if device.model in SPIRALS]
    if len(spirals) != spirals_expected:
        raise ExtractError(f"the schematic of {cell} holds {spirals_expected} spiral(s), the layout {len(spirals)}")

    # Names first, so that a spiral's own nodes can be checked against every net. The layout does not fix the
    # deck's device order, so the cap_cmim devices are sorted by nets and size to write the same netlist every run.
    # The other devices keep the deck's order and names, because the benches name the pair's fingers (X77).
    try:
        mims = sorted(mims, key=mim_order)
    except KeyError as error:
        raise ExtractError(f"a {MIM} has no {error.args[0]}") from None
    every = list(extracted.devices) + mims
    nets = [plain_net(net) for device in every for net in device.nets]
    nets += wired
    names = NetNames(ports, dict.fromkeys(nets))
    devices = []
    for index, device in enumerate(every, 1):
        device_nets = [names(plain_net(net)) for net in device.nets]
        parameters = conventions(device, device_nets, rf)
        if device.model in feeds:
            parameters += [("lfa", f"{feeds[device.model][0]:.4g}"), ("lfb", f"{feeds[device.model][1]:.4g}")]
        devices.append((f"X{index}", Device(device.nets, device.model, parameters), device_nets))
    devices = merge_parallel(devices)
    elements = [(kind, names(plain_net(first)), names(plain_net(second)), value) for kind, first, second, value in extracted.elements]
    layout_nets = {name.lower() for name in names.names.values()}

    version = f" {extracted.version}" if extracted.version else ""
    lines = [f"* {cell}, extracted by KLayout-PEX{version} (2.5D) with moorlc.extract",
             f".subckt {cell} {' '.join(ports)}"]
    for name, device, device_nets in devices:
        lines.append(" ".join([name, *device_nets, device.model, *(f"{key}={value}" for key, value in device.parameters)]))
        if device.model not in SPIRALS:
            continue
        network = check_network(spiral_network(device.model, spiral_parameters(device), device_nets, name), device_nets, name)
        clashes = {node for _, *nodes, _ in network for node in nodes if node not in device_nets and node.lower() in layout_nets}
        if clashes:
            raise ExtractError(f"the network of {name} names nodes {', '.join(sorted(clashes))} that are nets of {cell}")
        elements += network

    counts = {"C": 0, "R": 0}
    for kind, first, second, value in elements:
        counts[kind] += 1
        lines.append(f"{kind}{counts[kind]} {first} {second} {value:.6g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


# KLAYOUT-PEX

def kpex_venv():
    if os.environ.get("KPEX_VENV"):
        return Path(os.environ["KPEX_VENV"])
    cache = os.environ.get("XDG_CACHE_HOME") or os.path.join(os.environ.get("HOME", ""), ".cache")
    return Path(cache) / "moorlc" / "kpex"


def check_venv(venv):
    """The environment's Python, once its stamp shows that it was installed from requirements-kpex.txt."""
    python, stamp = venv / "bin" / "python", venv / "installed"
    if not python.is_file() or not stamp.is_file():
        raise ExtractError(f"KLayout-PEX is not installed in {venv}: run make kpex")
    if stamp.read_text() != REQUIREMENTS.read_text():
        raise ExtractError(f"KLayout-PEX in {venv} was installed from another requirements-kpex.txt: run make kpex")
    return python


def device_mappings():
    parameters = [{"name": name, "lvs_parameter_name": name, "lvs_parameter_factor": 1e-6} for name in ("w", "s", "d")]
    parameters.append({"name": "nr_r", "lvs_parameter_name": "nr_r"})
    return [{"lvs_device_class_name": model, "spice_prefix": "X", "terminal_names": list(terminals), "parameters": parameters}
            for model, terminals in SPIRALS.items()]


def tail(path, count=30):
    return "\n".join(path.read_text(errors="replace").splitlines()[-count:])


def check_lvs_log(path):
    if not path.is_file():
        raise ExtractError(f"KLayout-PEX left no LVS log at {path}")
    errors = [line.split(" : ERROR : ", 1)[1].strip() for line in path.read_text(errors="replace").splitlines()
              if " : ERROR : " in line]
    errors = [error for error in errors if error not in LVS_ERRORS_ALLOWED]
    if errors:
        raise ExtractError(f"the LVS deck reported in {path}:\n" + "\n".join(errors))


def run_kpex(cell, gds, schematic, folder, venv):
    """Path of KLayout-PEX's 2.5D netlist of cell, run in folder, which is emptied first."""
    python = check_venv(venv)
    if shutil.which("klayout") is None:
        raise ExtractError("klayout is not on PATH, and KLayout-PEX runs the LVS deck in it")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    edits = {"sidewall_factor": SIDEWALL_FACTOR, "dropped": DROPPED}
    command = [str(python), "-c", LAUNCHER, json.dumps(device_mappings()), json.dumps(edits), str((folder / "tech.json").resolve()),
               "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "CC", "--cache-lvs", "false",
               "--gds", str(gds.resolve()), "--schematic", str(schematic.resolve()), "--cell", cell,
               "--out-dir", str(folder.resolve())]
    log = folder / "kpex.txt"
    try:
        with log.open("w") as output:
            done = subprocess.run(command, cwd=folder, env=os.environ | {"PDK": "ihp-sg13g2"}, stdin=subprocess.DEVNULL,
                                  stdout=output, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"KLayout-PEX did not finish {cell} in {TIMEOUT} s, see {log}") from None
    if done.returncode != 0:
        raise ExtractError(f"KLayout-PEX failed on {cell} with exit code {done.returncode}, see {log}:\n{tail(log)}")

    run = folder / f"{gds.stem}__{cell}"
    check_lvs_log(run / f"{cell}_lvs.log")
    netlist = run / f"{cell}_k25d_pex_netlist.spice"
    if not netlist.is_file():
        raise ExtractError(f"KLayout-PEX wrote no netlist {netlist}")
    return netlist


def extract(cell, build=Path("build"), venv=None):
    """Write build/pex/CELL.spice from build/gds/CELL.gds and build/netlist/CELL.spice."""
    gds, schematic = build / "gds" / f"{cell}.gds", build / "netlist" / f"{cell}.spice"
    target = build / "pex" / f"{cell}.spice"
    target.unlink(missing_ok=True)
    for path, what in ((gds, "layout"), (schematic, "schematic")):
        if not path.is_file():
            raise ExtractError(f"the {what} {path} is missing")
    schematic_text = schematic.read_text()
    ports = schematic_ports(schematic_text, cell, str(schematic))
    spirals = spiral_count(schematic_text, cell, str(schematic))

    netlist = run_kpex(cell, gds, schematic, build / "pex" / cell, venv or kpex_venv())
    extracted = read_kpex(netlist.read_text(), cell, str(netlist))
    deck_netlist = netlist.parent / f"{cell}_extracted.cir"
    if not deck_netlist.is_file():
        raise ExtractError(f"KLayout-PEX left no netlist of the kit deck at {deck_netlist}")
    mims = read_mims(deck_netlist.read_text(), str(deck_netlist))
    rf = rf_signatures(schematic_devices(schematic_text, cell, str(schematic)))
    partial = target.with_suffix(".partial")
    try:
        feeds = spiral_feeds(gds) if spirals else {}
    except FeedError as error:
        raise ExtractError(f"the feeds of {cell}: {error}") from None
    text = assemble(cell, extracted, ports, spirals, rf, mims, feeds)
    if cell in WIRED:
        try:
            text, left_out = wire(text, gds, cell)
        except (WiringError, KitError) as error:
            raise ExtractError(f"the wiring of {cell}: {error}") from None
        if left_out:
            print(f"note: {cell} has no {', '.join(left_out)} wiring: the netlist holds none of its devices", file=sys.stderr)
    partial.write_text(text)
    partial.replace(target)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moorlc.extract",
                                     description="Extract a cell with KLayout-PEX into build/pex/CELL.spice.")
    parser.add_argument("cell")
    parser.add_argument("--build", type=Path, default=Path("build"), help="folder holding gds/, netlist/ and pex/")
    args = parser.parse_args(argv)
    try:
        path = extract(args.cell, args.build)
    except (ExtractError, KitError, OSError) as error:
        print(f"moorlc.extract: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
