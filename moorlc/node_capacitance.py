import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from moorlc.netlist import NetlistError, read_cell, read_text, spice_number

ROOT = Path(__file__).resolve().parent.parent
# At 100 MHz the gate and channel networks of the RF form, sized for 20 GHz, add nothing measurable. The RF
# form's own width and length offsets still count, so rfmode must match between the netlists compared. Note that
# a port behind a resistor (VB of varactor_coupled, through the rppd) still reads part of what lies beyond it here.
FREQUENCY = 100e6  # Hz
GROUND = "VSS"
DEFAULT_BIAS = 0.6  # V, every port other than VSS that the table leaves out
CELL_BIAS = {"varactor_coupled": {"VTUNE": 0.0, "VB": 0.8}}  # VTUNE 0 is the varactor's worst case
LIBRARIES = (("cornerMOSlv.lib", "mos_tt"), ("cornerCAP.lib", "cap_typ"), ("cornerRES.lib", "res_typ"))
TEMPERATURE = 27  # C
TAG = "nodecap"
TIMEOUT = 600  # s for one ngspice run


class NodeCapacitanceError(Exception):
    pass


# NETLIST

def netlist_text(path):
    try:
        return read_text(path)
    except NetlistError as error:
        raise NodeCapacitanceError(str(error)) from None


def read_ports(text, cell, source="netlist"):
    """Ports of the one subcircuit cell in text, after every statement of it has been read.

    The file must hold that subcircuit alone, of X, C and R lines, as both extractions write it.
    """
    try:
        ports = read_cell(text, cell, source).ports
    except NetlistError as error:
        raise NodeCapacitanceError(str(error)) from None
    if len({port.lower() for port in ports}) != len(ports):
        raise NodeCapacitanceError(f"{source}: the subcircuit {cell} names a port twice")
    return ports


# BIAS

def parse_bias(items):
    """{port: V} from PORT=V words."""
    found = {}
    for item in items:
        port, _, value = item.partition("=")
        if not port or not value:
            raise NodeCapacitanceError(f"{item!r} is not a bias PORT=V")
        try:
            found[port] = spice_number(value)
        except NetlistError:
            raise NodeCapacitanceError(f"{item!r} is not a bias PORT=V") from None
    return found


def bias_table(cell, ports, settings=None):
    """({port: V}, [ports that took DEFAULT_BIAS]) for every port of cell.

    VSS is 0 V and the cell's own values come next. A setting for a port that the cell lacks fails.
    """
    by_name = {port.lower(): port for port in ports}
    table = {port: 0.0 for port in ports if port.lower() == GROUND.lower()}
    for source in (CELL_BIAS.get(cell, {}), settings or {}):
        for name, volts in source.items():
            if name.lower() not in by_name:
                raise NodeCapacitanceError(f"{cell} has no port {name} to bias; its ports are {' '.join(ports)}")
            if not math.isfinite(volts):
                raise NodeCapacitanceError(f"the bias of {name} must be finite, not {volts!r}")
            table[by_name[name.lower()]] = volts
    defaulted = [port for port in ports if port not in table]
    table.update((port, DEFAULT_BIAS) for port in defaulted)
    return {port: table[port] for port in ports}, defaulted


# DECK

def models():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    ngspice = Path(root) / "ihp-sg13g2/libs.tech/ngspice"
    missing = [name for name, _ in LIBRARIES if not (ngspice / "models" / name).is_file()]
    if missing or not (ngspice / ".spiceinit").is_file():
        raise NodeCapacitanceError(f"the kit's ngspice models are not under {ngspice} (PDK_ROOT {root})")
    return ngspice


def source_name(port):
    return f"vport_{port}"


def deck(cell, ports, bias, frequency, title):
    """Every port held at its bias, and one .ac point a port with that port alone driven; one echo line a port."""
    kit = models()
    lines = [f"* node capacitance of {cell}, {title}, at {frequency:g} Hz",
             *(f".lib {kit / 'models' / name} {section}" for name, section in LIBRARIES),
             f".temp {TEMPERATURE}", ".include cell.spice"]
    lines += [f"{source_name(port)} {port} 0 dc {bias[port]:g} ac 0" for port in ports]
    lines += [f"xcell {' '.join(ports)} {cell}", ".control", "set num_threads=1"]

    # ngspice counts a source's current from its positive node through the source, so the current
    # that the source drives into the cell is -i. Each port clears what it set, so a failed point leaves a short line.
    for port in ports:
        source = source_name(port)
        lines += [f"alter {source} acmag = 1", f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let node = imag(-i({source})) / (2 * pi * {frequency:g})",
                  f"echo {TAG} {port} $&node", "destroy all", f"alter {source} acmag = 0"]
    return "\n".join(lines + [".endc", ".end", ""])


def run_ngspice(folder, text, netlist, ngspice="ngspice"):
    """ngspice -b on text in folder, emptied first, beside a copy of the netlist and the kit's .spiceinit."""
    kit = models()
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(kit / ".spiceinit", folder)
    shutil.copy(netlist, folder / "cell.spice")
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parents[2]), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except FileNotFoundError:
        raise NodeCapacitanceError(f"{ngspice} can't be found, so no node capacitance can be simulated") from None
    except subprocess.TimeoutExpired:
        raise NodeCapacitanceError(f"ngspice did not finish in {TIMEOUT} s in {folder}") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        last = ([line for line in (done.stderr + done.stdout).splitlines() if line.strip()] or ["no output"])[-1]
        raise NodeCapacitanceError(f"ngspice exited with {done.returncode} in {folder} ({last.strip()}), see run.log")
    return done.stdout


def parse(text, ports):
    """{port: C in fF} from the deck's output. Every port must be there exactly once, with C above 0."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] != [TAG]:
            continue
        if len(words) != 3 or words[1] not in ports:
            raise NodeCapacitanceError(f"output line {number}: expected '{TAG} PORT C', not {line.strip()!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise NodeCapacitanceError(f"output line {number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise NodeCapacitanceError(f"output line {number}: a node capacitance must be finite and above 0, "
                                       f"not {line.strip()!r}")
        if words[1] in found:
            raise NodeCapacitanceError(f"output line {number}: a second figure for {words[1]}")
        found[words[1]] = value * 1e15
    missing = [port for port in ports if port not in found]
    if missing:
        raise NodeCapacitanceError(f"the ngspice output has no figure for {', '.join(missing)}")
    return found


# MEASUREMENT

def measure(cell, netlist, folder, settings=None, frequency=FREQUENCY, title="extracted", ngspice="ngspice"):
    """({port: C in fF}, bias table, defaulted ports) of every port of cell in the netlist at path."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise NodeCapacitanceError(f"the frequency must be above 0 Hz, not {frequency!r}")
    netlist = Path(netlist)
    ports = read_ports(netlist_text(netlist), cell, str(netlist))
    bias, defaulted = bias_table(cell, ports, settings)
    output = run_ngspice(folder, deck(cell, ports, bias, frequency, title), netlist, ngspice)
    return parse(output, ports), bias, defaulted


def compare(cell, ours, magic, folder, settings=None, frequency=FREQUENCY, ngspice="ngspice"):
    """Rows (port, ours fF, Magic fF, difference %) and the bias table, both netlists run side by side."""
    ours, magic = Path(ours), Path(magic)
    ours_text, magic_text = netlist_text(ours), netlist_text(magic)
    ours_ports = read_ports(ours_text, cell, str(ours))
    magic_ports = read_ports(magic_text, cell, str(magic))
    if sorted(port.lower() for port in ours_ports) != sorted(port.lower() for port in magic_ports):
        raise NodeCapacitanceError(f"the netlists have other ports: {' '.join(ours_ports)} in {ours}, "
                                   f"{' '.join(magic_ports)} in {magic}")

    folder = Path(folder)
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(measure, cell, path, folder / name, settings, frequency, title, ngspice)
                for path, name, title in ((ours, "ours", "KLayout-PEX"), (magic, "magic", "Magic"))]
        (ours_figures, bias, defaulted), (magic_figures, _, _) = [run.result() for run in runs]

    by_name = {port.lower(): port for port in magic_ports}
    rows = []
    for port in ours_ports:
        first, second = ours_figures[port], magic_figures[by_name[port.lower()]]
        rows.append((port, first, second, (first - second) / second * 100))
    return rows, bias, defaulted


# COMMAND LINE

def table(cell, rows, bias, defaulted, frequency, ours, magic):
    marks = [f"{port} {volts:g} V{' (default)' if port in defaulted else ''}" for port, volts in bias.items()]
    lines = [f"{cell}: node capacitance at {frequency / 1e6:g} MHz, tt, {TEMPERATURE} C, C in fF",
             f"bias {', '.join(marks)}", f"ours {ours}", f"Magic {magic}",
             f"{'port':8} {'ours':>9} {'Magic':>9} {'diff %':>8}"]
    lines += [f"{port:8} {first:9.3f} {second:9.3f} {difference:+8.1f}" for port, first, second, difference in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m moorlc.node_capacitance",
        description="Capacitance of every port node of a cell from our extraction and Magic's, each from an ngspice "
                    ".ac run with every port held at its bias and that port alone driven. The difference is "
                    "(ours - Magic) / Magic.")
    parser.add_argument("cell")
    parser.add_argument("--ours", type=Path, help="our netlist (build/pex/CELL.spice)")
    parser.add_argument("--magic", type=Path, help="Magic's netlist (build/extracted/CELL.spice)")
    parser.add_argument("--bias", nargs="+", action="extend", default=[], metavar="PORT=V",
                        help=f"DC bias of a port. VSS is 0 V, and a port that is not given takes {DEFAULT_BIAS:g} V "
                             "(varactor_coupled: VTUNE 0 V, VB 0.8 V).")
    parser.add_argument("--frequency", type=float, default=FREQUENCY,
                        help=f"Hz ({FREQUENCY:g}, where the RF form's gate and channel networks add nothing)")
    parser.add_argument("--out", type=Path, default=ROOT / "build/node_capacitance", help="folder for the runs")
    options = parser.parse_args(argv)

    ours = options.ours or ROOT / "build/pex" / f"{options.cell}.spice"
    magic = options.magic or ROOT / "build/extracted" / f"{options.cell}.spice"
    start = time.monotonic()
    try:
        settings = parse_bias(options.bias)
        rows, bias, defaulted = compare(options.cell, ours, magic, options.out / options.cell, settings, options.frequency)
    except NodeCapacitanceError as error:
        print(f"node_capacitance: {error}", file=sys.stderr)
        return 1
    print(table(options.cell, rows, bias, defaulted, options.frequency, ours, magic))
    print(f"{time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
