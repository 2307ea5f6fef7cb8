import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from moorlc import spiral_model
from moorlc.tech import KitError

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
# with the two classes added as subcircuit calls, then runs its command line as usual.
LAUNCHER = """\
import json, sys
from klayout_pex.__main__ import main
from klayout_pex.pdk_config import PDK
added, path = json.loads(sys.argv[1]), sys.argv[2]
del sys.argv[1:3]
config = PDK.IHP_SG13G2.config
with open(config.tech_pb_json_path) as source:
    tech = json.load(source)
ours = {mapping["lvs_device_class_name"] for mapping in added}
mappings = tech["device_models"]["device_model_mappings"]
mappings[:] = [mapping for mapping in mappings if mapping["lvs_device_class_name"] not in ours] + added
with open(path, "w") as target:
    json.dump(tech, target)
config.tech_pb_json_path = path
main()
"""

# A mismatch against the schematic is no fault here. KLayout-PEX runs the deck without combining
# fingers, so every multi-finger device differs, and sign-off matches the netlist itself.
LVS_ERRORS_ALLOWED = ("Netlists don't match",)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
PLAIN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class ExtractError(RuntimeError):
    """An extraction that can't be run or whose result can't be used."""


# SPICE TEXT

def spice_number(text):
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise ExtractError(f"{text!r} is not a SPICE number")
    value = float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ExtractError(f"{text!r} is not finite")
    return value


def statements(text, source):
    """(line number, words) of each statement, continuation lines joined, comments and blank lines dropped."""
    result = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not result:
                raise ExtractError(f"{source}:{number}: a continuation line with nothing to continue")
            result[-1][1].extend(stripped[1:].split())
            continue
        result.append((number, stripped.split()))
    return result


def split_call(words, where):
    """(nets, model, [(name, value text)]) of an instance line's words after its name."""
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if count < 2:
        raise ExtractError(f"{where}: an instance needs nets and a model, not {' '.join(words)!r}")
    parameters = []
    for word in words[count:]:
        name, _, value = word.partition("=")
        if not name or not value or "=" in value:
            raise ExtractError(f"{where}: {word!r} is not a parameter NAME=VALUE")
        parameters.append((name, value))
    return words[:count - 1], words[count - 1], parameters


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
    netlist, ended = None, False
    for number, words in statements(text, source):
        where = f"{source}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise ExtractError(f"{where}: a second .subckt")
            if len(words) < 2 or words[1] != cell:
                raise ExtractError(f"{where}: the subcircuit is {' '.join(words[1:2]) or 'unnamed'}, not {cell}")
            netlist = Netlist(cell, words[2:], [], [], version[1] if version else "")
        elif netlist is None or ended:
            raise ExtractError(f"{where}: {' '.join(words)!r} stands outside the subcircuit")
        elif head == ".ends":
            if len(words) > 2 or (len(words) == 2 and words[1] != cell):
                raise ExtractError(f"{where}: {' '.join(words)!r} does not end {cell}")
            ended = True
        elif head[0] == "x":
            netlist.devices.append(Device(*split_call(words[1:], where)))
        elif head[0] in "cr" and len(words) == 4:
            try:
                value = spice_number(words[3])
            except ExtractError as error:
                raise ExtractError(f"{where}: {error}") from None
            netlist.elements.append((head[0].upper(), words[1], words[2], value))
        else:
            raise ExtractError(f"{where}: can't read {' '.join(words)!r}")
    if netlist is None:
        raise ExtractError(f"{source}: no subcircuit {cell}")
    if not ended:
        raise ExtractError(f"{source}: the subcircuit {cell} has no .ends")
    return netlist


def subcircuits(text, source):
    """{name: (ports, [(model, nets)] of its instances)} of a netlist, for schematics."""
    found, current = {}, None
    for number, words in statements(text, source):
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ExtractError(f"{source}:{number}: a .subckt without a name")
            current = found[words[1]] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            nets, model, _ = split_call(words[1:], f"{source}:{number}")
            current[1].append((model, nets))
    return found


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
        return sum(1 if model in SPIRALS else count(model, depth + 1) if model in found else 0
                   for model, _ in found[name][1])

    if cell not in found:
        raise ExtractError(f"{source}: no .subckt {cell}")
    return count(cell, 0)


def wiring_capacitance(text, source="netlist"):
    """Sum of the C elements of a flat extracted netlist in F. It must hold one subcircuit of X, C and R lines."""
    total, opened, ended = 0.0, False, False
    for number, words in statements(text, source):
        where = f"{source}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if opened:
                raise ExtractError(f"{where}: a second .subckt")
            opened = True
        elif not opened or ended:
            raise ExtractError(f"{where}: {' '.join(words)!r} stands outside the subcircuit")
        elif head == ".ends":
            ended = True
        elif head[0] == "x":
            split_call(words[1:], where)
        elif head[0] in "cr" and len(words) == 4:
            try:
                value = spice_number(words[3])
            except ExtractError as error:
                raise ExtractError(f"{where}: {error}") from None
            if head[0] == "c":
                total += value
        else:
            raise ExtractError(f"{where}: can't read {' '.join(words)!r}")
    if not opened:
        raise ExtractError(f"{source}: no subcircuit")
    if not ended:
        raise ExtractError(f"{source}: the subcircuit has no .ends")
    return total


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


def assemble(cell, extracted, ports, spirals_expected):
    """Text of build/pex/CELL.spice: one .subckt with the schematic's ports, spirals and their networks included."""
    missing = [port for port in ports if port not in extracted.ports]
    if missing:
        raise ExtractError(f"the layout of {cell} has no port {', '.join(missing)} of the schematic")
    extra = [port for port in extracted.ports if port not in ports]
    if extra:
        raise ExtractError(f"the layout of {cell} has ports that the schematic lacks: {', '.join(extra)}")
    spirals = [device for device in extracted.devices if device.model in SPIRALS]
    if len(spirals) != spirals_expected:
        raise ExtractError(f"the schematic of {cell} holds {spirals_expected} spiral(s), the layout {len(spirals)}")

    # Names first, so that a spiral's own nodes can be checked against every net
    nets = [net for device in extracted.devices for net in device.nets]
    nets += [node for _, first, second, _ in extracted.elements for node in (first, second)]
    names = NetNames(ports, dict.fromkeys(nets))
    devices = [(f"X{index}", device, [names(net) for net in device.nets]) for index, device in enumerate(extracted.devices, 1)]
    elements = [(kind, names(first), names(second), value) for kind, first, second, value in extracted.elements]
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

    command = [str(python), "-c", LAUNCHER, json.dumps(device_mappings()), str((folder / "tech.json").resolve()),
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
    partial = target.with_suffix(".partial")
    partial.write_text(assemble(cell, extracted, ports, spirals))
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
