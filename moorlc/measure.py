import math
import os
import re
import sys
from pathlib import Path

import numpy as np

KICK_V = 1e-4  # the startup row's largest kick
KICK_WINDOW_S = 1e-10
KICK_FLOOR = 0.2  # of KICK_V; a smaller kick did not reach the tank (the bench's kick gives 0.3 to 0.4 of KICK_V)
WINDOW_S = 2e-9
SETTLE_PCT = 5.0
STARTUP_FRACTION = 0.9
LIVE_SWING_V = 100 * KICK_V
SHORTEST_RUN_S = 2 * WINDOW_S
STOP_TOLERANCE = 1e-6

RAW_PATTERN = "tran_*.raw"
CELLS_FILE = "cells.spice"
DECK_FILE = "run.sp"
INSTANCE = "xdut"
TOP_CELL = "vco"
TANK_NETS = ("tp", "tn")
SUPPLY = "vdd"
STEP_METER = "vibias"  # the ammeter in series with the IBIAS source
LEAST_BIAS_A = 1e-6
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUNDS = ("0", "gnd")
GROUND = "0"
DEEPEST = 50


class DataError(Exception):
    pass


# RAW FILES

def _vector_key(name, kind):
    """ngspice's own spelling of a vector, as v(net) or i(source), in lower case."""
    name = name.lower()
    if name.startswith(("v(", "i(")) and name.endswith(")"):
        return name
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if kind == "voltage":
        return f"v({name})"
    if kind == "current":
        return f"i({name})"
    return name


def read_raw_header(path):
    """(header {key: value}, [(name, kind)] of the variables, number of points, text of the values) of an ngspice
    ASCII raw file of one plot."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DataError(f"{path}: can't be read ({error.strerror or error})") from None

    if text.startswith("Binary:") or "\nBinary:" in text:
        raise DataError(f"{path}: a binary raw file, where the deck must write ASCII (set filetype=ascii)")
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise DataError(f"{path}: no 'Values:' line, so this is not an ngspice ASCII raw file")
    if "Title:" in body or "Plotname:" in body:
        raise DataError(f"{path}: more than one plot in the file")
    lines = head.splitlines()
    header = {key.strip(): value.strip() for key, _, value in
              (line.partition(":") for line in lines if ":" in line and not line.startswith("\t"))}
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise DataError(f"{path}: the header gives no number of variables or points") from None

    marks = [index for index, line in enumerate(lines) if line.strip() == "Variables:"]
    listed = lines[marks[0] + 1:] if marks else []
    if len(listed) != count:
        raise DataError(f"{path}: {len(listed)} variables listed, where the header gives {count}")
    variables = []
    for line in listed:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(variables)):
            raise DataError(f"{path}: garbled variable line {line.strip()!r}")
        variables.append((words[1], words[2]))
    return header, variables, points, body


def read_raw(path):
    """{vector: array} from one plot of an ngspice ASCII raw file, with keys 'time', 'v(net)' and 'i(source)'."""
    header, variables, points, body = read_raw_header(path)
    if "complex" in header.get("Flags", ""):
        raise DataError(f"{path}: complex data, where a transient was expected")
    names = [_vector_key(name, kind) for name, kind in variables]
    if names[0] != "time":
        raise DataError(f"{path}: the first variable is {names[0]!r}, where time was expected")
    if len(set(names)) != len(names):
        raise DataError(f"{path}: a variable is listed twice")

    count = len(names)
    try:
        values = np.fromstring(body, sep=" ")
    except ValueError:
        raise DataError(f"{path}: a value that is not a number") from None
    if len(values) != points * (count + 1):
        raise DataError(f"{path}: {len(values)} values, where {points} points of {count} variables need "
                        f"{points * (count + 1)}; the file is cut short or garbled")
    table = values.reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise DataError(f"{path}: the points are not numbered 0 to {points - 1} in order")
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: a value that is not finite")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number such as 30n, 2.5p or 1e-8, with its scale suffix and any unit after it."""
    found = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not found:
        raise DataError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def vector(waves, key, path):
    try:
        return waves[key]
    except KeyError:
        raise DataError(f"{path}: no vector {key}") from None


# NETLISTS

def spice_lines(text, skip_title=False):
    """Logical lines in lower case, with continuations joined, comments dropped and 'a = b' closed up."""
    joined = []
    for number, line in enumerate(text.splitlines()):
        if skip_title and number == 0:
            continue
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise DataError(f"a continuation line {line!r} with nothing to continue")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [" ".join(line.lower().replace("=", " = ").split()).replace(" = ", "=") for line in joined]


def _nodes_and_name(words):
    """The nodes and the subcircuit or model name of an instance line, parameters left off."""
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    if not plain:
        raise DataError(f"the instance line {' '.join(words)!r} names no subcircuit")
    return plain[:-1], plain[-1]


def read_cells(path):
    """({subcircuit: (ports, instance lines)}, global nets) from a netlist of subcircuits."""
    path = Path(path)
    try:
        lines = spice_lines(path.read_text())
    except OSError as error:
        raise DataError(f"{path}: can't be read ({error.strerror or error})") from None

    cells, nets, current = {}, set(), None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise DataError(f"{path}: a .subckt line without a name")
            if current is not None:
                raise DataError(f"{path}: .subckt {words[1]} inside .subckt {current}")
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word and word != "params:"], [])
        elif words[0] == ".ends":
            if current is None:
                raise DataError(f"{path}: .ends outside any subcircuit")
            current = None
        elif words[0] == ".global":
            nets.update(words[1:])
        elif current is not None and words[0].startswith("x"):
            cells[current][1].append(words)
    if current is not None:
        raise DataError(f"{path}: .subckt {current} has no .ends")
    return cells, nets


def read_instance(path, name=INSTANCE, cell=TOP_CELL):
    """The top-level nodes on which the deck places the cell, and the deck's global nets."""
    path = Path(path)
    try:
        lines = spice_lines(path.read_text(), skip_title=True)
    except OSError as error:
        raise DataError(f"{path}: can't be read ({error.strerror or error})") from None

    found, nets, inside = [], set(), None
    for line in lines:
        words = line.split()
        if words[0] in (".subckt", ".control"):
            inside = words[0]
        elif words[0] in (".ends", ".endc"):
            inside = None
        elif inside is None and words[0] == ".global":
            nets.update(words[1:])
        elif inside is None and words[0] == name:
            found.append(_nodes_and_name(words))
    if len(found) != 1:
        raise DataError(f"{path}: {len(found)} instances named {name}, where exactly one was expected")
    nodes, model = found[0]
    if model != cell:
        raise DataError(f"{path}: {name} is an instance of {model}, where {cell} was expected")
    return nodes, nets


def devices(cells, global_nets, top_nodes, instance=INSTANCE, cell=TOP_CELL):
    """[(device, {pin: net})] for every sg13_lv MOS under the instance, with nets as ngspice names them
    in the raw file and '0' for ground."""
    if cell not in cells:
        raise DataError(f"the netlist holds no subcircuit {cell}")
    ports = cells[cell][0]
    if len(top_nodes) != len(ports):
        raise DataError(f"{instance} has {len(top_nodes)} nodes, where {cell} has {len(ports)} ports")

    def top_net(net):
        return GROUND if net in GROUNDS else net

    found = []

    def expand(name, prefix, outside, depth):
        if depth > DEEPEST:
            raise DataError(f"subcircuits nest deeper than {DEEPEST} levels at {prefix}; {name} calls itself")

        def net(local):
            if local in outside:
                return outside[local]
            if local in GROUNDS:
                return GROUND
            if local in global_nets:
                return local
            return f"{prefix}.{local}"

        for words in cells[name][1]:
            nodes, model = _nodes_and_name(words)
            path = f"{prefix}.{words[0]}"
            if model in DEVICE_MODELS:
                if len(nodes) != 4:
                    raise DataError(f"{path}: {model} with {len(nodes)} nodes, where d g s b was expected")
                found.append((path, dict(zip("dgsb", map(net, nodes)))))
            elif model in cells:
                inner = cells[model][0]
                if len(nodes) != len(inner):
                    raise DataError(f"{path}: {len(nodes)} nodes, where {model} has {len(inner)} ports")
                expand(model, path, dict(zip(inner, map(net, nodes))), depth + 1)

    expand(cell, instance, dict(zip(ports, map(top_net, top_nodes))), 0)
    if not found:
        raise DataError(f"no {' or '.join(DEVICE_MODELS)} device under {cell}")
    return found


# WAVEFORMS

def window(time, values, start, stop):
    """The samples from start to stop, with the ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((ends[:1], values[inside], ends[1:])))


def swing(time, difference, start, stop):
    """Half the peak-to-peak value between start and stop."""
    _, values = window(time, difference, start, stop)
    return float(values.max() - values.min()) / 2


def mean(time, values, start, stop):
    """Time-weighted mean, since ngspice's time steps are uneven."""
    times, samples = window(time, values, start, stop)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2 / (stop - start))


def rising_crossings(time, values):
    """Times at which values rise through zero, linear between samples."""
    index = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    before, after = values[index], values[index + 1]
    return time[index] - before * (time[index + 1] - time[index]) / (after - before)


def frequency(time, difference, start, stop):
    """1 / the mean period between rising zero crossings from start to stop, or 0 for fewer than two."""
    crossings = rising_crossings(time, difference)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < 2:
        return 0.0
    return float((len(crossings) - 1) / (crossings[-1] - crossings[0]))


def first_peak_reaching(time, difference, level):
    """Time of the peak of the first half cycle whose peak |difference| reaches level, which some sample must."""
    size = np.abs(difference)
    first = np.flatnonzero(size >= level)[0]
    positive = difference >= 0
    changes = np.flatnonzero(positive[1:] != positive[:-1]) + 1
    begin = changes[changes <= first]
    end = changes[changes > first]
    begin = begin[-1] if len(begin) else 0
    end = end[0] if len(end) else len(difference)
    return float(time[begin + int(np.argmax(size[begin:end]))])


def step_time(time, current, path):
    """When IBIAS steps: the first sample at half of its mean over the last window."""
    length = float(time[-1])
    level = abs(mean(time, current, length - WINDOW_S, length))
    if level < LEAST_BIAS_A:
        raise DataError(f"{path}: IBIAS carries {level * 1e6:.3g} uA at the end of the run, so it never stepped")
    step = float(time[np.flatnonzero(np.abs(current) >= level / 2)[0]])
    if step > length - SHORTEST_RUN_S:
        raise DataError(f"{path}: IBIAS steps at {step * 1e9:.4g} ns, less than the {SHORTEST_RUN_S * 1e9:g} ns "
                        "that the settling check needs before the end")
    return step


def check_kick(time, difference, step, path):
    """The kick as the startup row bounds it: the peak tank voltage over the first 0.1 ns from the IBIAS step,
    which a current stored in the spiral would raise far above the kick itself."""
    _, head = window(time, difference, step, step + KICK_WINDOW_S)
    peak = float(np.max(np.abs(head)))
    if peak > KICK_V:
        raise DataError(f"{path}: the tank reaches {peak * 1e3:.4g} mV within {KICK_WINDOW_S * 1e9:g} ns of the IBIAS step, over the "
                        f"{KICK_V * 1e3:g} mV kick that the startup row allows (a current stored at t = 0 shows here)")
    if peak < KICK_FLOOR * KICK_V:
        raise DataError(f"{path}: the tank reaches {peak * 1e3:.4g} mV within {KICK_WINDOW_S * 1e9:g} ns of the IBIAS step, under "
                        f"{KICK_FLOOR * KICK_V * 1e3:g} mV, so the kick did not reach the tank")

    # The deck drives tp up. A first swing downwards means that the nets read here are not the ones kicked.
    first = float(head[np.flatnonzero(np.abs(head) >= peak / 2)[0]])
    if first < 0:
        raise DataError(f"{path}: {' - '.join(TANK_NETS)} first swings to {first * 1e3:.4g} mV, where the kick "
                        "drives it up, so the kick did not reach the tank as the deck places it")
    return peak


def point_figures(path, mos):
    """Figures of one tuning point from its raw file, with the stress taken over the devices in mos."""
    waves = read_raw(path)
    time = waves["time"]
    if len(time) < 2:
        raise DataError(f"{path}: {len(time)} time points")
    if np.any(np.diff(time) < 0):
        raise DataError(f"{path}: the time goes backwards")
    if abs(time[0]) > 1e-15:
        raise DataError(f"{path}: the run starts at {time[0]:g} s, where it must start at 0")
    length = float(time[-1])
    if length < SHORTEST_RUN_S:
        raise DataError(f"{path}: the run is {length * 1e9:g} ns long, shorter than the {SHORTEST_RUN_S * 1e9:g} ns "
                        "that the settling check needs")

    plus, minus = (vector(waves, f"v({INSTANCE}.{net})", path) for net in TANK_NETS)
    difference = plus - minus

    step = step_time(time, vector(waves, f"i({STEP_METER})", path), path)
    kick = check_kick(time, difference, step, path)

    start, earlier = length - WINDOW_S, length - 2 * WINDOW_S
    final = swing(time, difference, start, length)
    before = swing(time, difference, earlier, start)
    settled = abs(final - before) <= SETTLE_PCT / 100 * before
    alive = final >= LIVE_SWING_V

    startup = length - step
    if settled and alive:
        after = time >= step
        startup = first_peak_reaching(time[after], difference[after], STARTUP_FRACTION * final) - step

    # stress over the window
    held = {}

    def voltage(net):
        if net not in held:
            held[net] = 0.0 if net == GROUND else window(time, vector(waves, f"v({net})", path), start, length)[1]
        return held[net]

    stress, worst = 0.0, ""
    for name, pins in mos:
        for pin in "sd":
            peak = float(np.max(np.abs(voltage(pins["g"]) - voltage(pins[pin]))))
            if peak > stress:
                stress, worst = peak, f"{name} |Vg{pin}|"

    # Below a hundred kicks the tank holds only the kick's remains or numerical noise, whose zero
    # crossings give no oscillation frequency, so such a point counts as dead.
    return {
        "frequency_hz": frequency(time, difference, start, length) if alive else 0.0,
        "swing_v": final,
        "settled": settled,
        "startup_s": startup,
        "length_s": length,
        "step_s": step,
        "kick_v": kick,
        "core_a": -mean(time, vector(waves, f"i({SUPPLY})", path), start, length),
        "stress_v": stress,
        "stress_at": worst,
    }


def summary(points):
    """Figures across tuning points, from {label: point figures}."""
    if not points:
        raise DataError("no tuning points")
    frequencies = [point["frequency_hz"] for point in points.values()]
    low, high = min(frequencies), max(frequencies)
    figures = {}

    # A point that does not oscillate has no frequency, so the band's ends and the range are not printed and their
    # rows fail as unmeasured; a 0 would pass band_low.
    if low > 0:
        figures |= {"f_min_ghz": low / 1e9, "f_max_ghz": high / 1e9, "range_pct": 200 * (high - low) / (high + low)}
    figures |= {
        "core_ma": max(point["core_a"] for point in points.values()) * 1e3,
        "swing_vpk": min(point["swing_v"] for point in points.values()),
        "startup_ns": max(point["startup_s"] for point in points.values()) * 1e9,
        "stress_v": max(point["stress_v"] for point in points.values()),
    }
    for label, point in points.items():
        figures[f"freq_ghz_{label}"] = point["frequency_hz"] / 1e9
        figures[f"swing_v_{label}"] = point["swing_v"]
        figures[f"startup_ns_{label}"] = point["startup_s"] * 1e9
    return figures


def run_devices(folder):
    """The sg13_lv devices under xdut, from the run folder's cells and deck."""
    cells, cell_globals = read_cells(Path(folder, CELLS_FILE))

    # ngspice names a net on a port of xdut after the deck's node, so the deck's own instance line is read.
    nodes, deck_globals = read_instance(Path(folder, DECK_FILE))
    return devices(cells, cell_globals | deck_globals, nodes)


def deck_stop(path):
    """The stop time of the deck's tran command, which every tuning point must reach."""
    path = Path(path)
    try:
        lines = spice_lines(path.read_text(), skip_title=True)
    except OSError as error:
        raise DataError(f"{path}: can't be read ({error.strerror or error})") from None
    stops = set()
    for line in lines:
        words = line.split()
        if words[0] in ("tran", ".tran"):
            if len(words) < 3:
                raise DataError(f"{path}: the tran line {line!r} gives no stop time")
            stops.add(spice_number(words[2]))
    if len(stops) != 1:
        raise DataError(f"{path}: {len(stops)} tran stop times, where the bench runs one")
    return stops.pop()


def run_points(folder):
    """{label: point figures} for every tuning point in a run folder of the tran bench."""
    folder = Path(folder)
    raws = sorted(folder.glob(RAW_PATTERN))
    if not raws:
        raise DataError(f"{folder}: no {RAW_PATTERN}, so the deck wrote no tuning point")
    mos = run_devices(folder)
    stop = deck_stop(folder / DECK_FILE)

    points = {}
    for raw in raws:
        label = raw.stem.removeprefix("tran_")
        if not re.fullmatch(r"\w+", label):
            raise DataError(f"{raw}: the label {label!r} can't end a figure's name")
        points[label] = point_figures(raw, mos)
        # A transient that stops with 'timestep too small' still writes what it has, and ngspice exits 0
        if points[label]["length_s"] < stop * (1 - STOP_TOLERANCE):
            raise DataError(f"{raw}: the run ends at {points[label]['length_s'] * 1e9:.4g} ns, short of the deck's "
                            f"{stop * 1e9:.4g} ns, so the transient stopped early")
    return points


def measure(folder):
    """(figures, table lines) for a run folder of the tran bench."""
    points = run_points(folder)
    table = ["point   f_ghz  swing_v  settled  startup_ns  kick_mv  core_ma  stress_v  worst_device"]
    for label, point in points.items():
        table.append(f"{label:6s} {point['frequency_hz'] / 1e9:7.3f} {point['swing_v']:8.4f} "
                     f"{'yes' if point['settled'] else 'no':>8s} {point['startup_s'] * 1e9:11.3f} "
                     f"{point['kick_v'] * 1e3:8.4f} {point['core_a'] * 1e3:8.3f} {point['stress_v']:9.4f}  {point['stress_at']}")
    return summary(points), table


# POST SCRIPT

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m moorlc.measure [RUN_DIR]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no RUN_DIR given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures, table = measure(folder)
    except DataError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    if not all(map(math.isfinite, figures.values())):
        print("measure: a figure is not finite", file=sys.stderr)
        return 1

    # The table has no '=' in it, so signoff takes none of it for a figure.
    print("\n".join(table + [f"{name} = {value:.6g}" for name, value in figures.items()]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
