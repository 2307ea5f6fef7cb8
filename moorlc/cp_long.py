import math
import sys
from pathlib import Path

from moorlc.cp_match import DataError, read_table

COLUMNS = ("v-sweep", "i_ua", "vds_sink", "vds_sink_diode", "vds_feed", "vsd_source", "vsd_source_diode")
CENTRE = 0.6  # V at OUT, where the mismatch row holds it
TOLERANCE = 0.05  # of the current at CENTRE
ENDS = (0.2, 0.6, 1.0)
STEP_SLACK = 1e-6  # V, for finding a swept point by its value


def read_sweep(path):
    """{column: list of values} from one of the sweep deck's files, in ascending OUT."""
    rows = read_table(path, COLUMNS)
    if len(rows) < 2:
        raise DataError(f"{path}: {len(rows)} rows, where a sweep needs at least 2")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}

    out = columns["v-sweep"]
    if any(later <= earlier for earlier, later in zip(out, out[1:])):
        raise DataError(f"{path}: OUT does not rise from row to row")
    return columns


def index_at(out, volts):
    for index, value in enumerate(out):
        if abs(value - volts) < STEP_SLACK:
            return index
    raise DataError(f"the sweep has no point at {volts:g} V")


def compliance(out, current, centre=CENTRE, tolerance=TOLERANCE):
    """(low, high): the widest run of swept points around centre whose current is within tolerance of its
    value at centre. Each end is a swept point that passes, so the true edge lies less than one step beyond."""
    middle = index_at(out, centre)
    reference = current[middle]
    if reference <= 0:
        raise DataError(f"the current at {centre:g} V is {reference:g} uA, where it must be positive")

    def holds(index):
        return abs(current[index] / reference - 1) <= tolerance

    low = middle
    while low > 0 and holds(low - 1):
        low -= 1
    high = middle
    while high < len(out) - 1 and holds(high + 1):
        high += 1
    return out[low], out[high]


def mismatch_pct(source, sink):
    if source + sink <= 0:
        raise DataError(f"currents of {source:g} and {sink:g} uA give no mismatch")
    return 200 * abs(source - sink) / (source + sink)


def summarize(up, down):
    """Figures of one corner from the UP-alone and DN-alone sweeps."""
    if up["v-sweep"] != down["v-sweep"]:
        raise DataError("the UP and DN sweeps do not share their OUT points")
    out = up["v-sweep"]
    figures = {
        "up_range": compliance(out, up["i_ua"]),
        "dn_range": compliance(out, down["i_ua"]),
        "mismatch": {},
        "currents": {},
    }
    for volts in ENDS:
        index = index_at(out, volts)
        source, sink = up["i_ua"][index], down["i_ua"][index]
        figures["currents"][volts] = (source, sink)
        figures["mismatch"][volts] = mismatch_pct(source, sink)
    return figures


def worst_mismatch(results):
    """(label, OUT, mismatch) of the largest mismatch over every corner and end."""
    return max(
        ((label, volts, value) for label, figures in results.items() for volts, value in figures["mismatch"].items()),
        key=lambda item: item[2],
    )


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m moorlc.cp_long STUDY_DIR", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    labels = sorted(path.name[len("cp_sweep_up_"):-len(".data")] for path in folder.glob("cp_sweep_up_*.data"))
    if not labels:
        print(f"cp_long: no cp_sweep_up_*.data in {folder}", file=sys.stderr)
        return 1

    results = {}
    try:
        for label in labels:
            up = read_sweep(folder / f"cp_sweep_up_{label}.data")
            down = read_sweep(folder / f"cp_sweep_dn_{label}.data")
            results[label] = summarize(up, down)
    except DataError as error:
        print(f"cp_long: {label}: {error}", file=sys.stderr)
        return 1

    print("corner I_up I_dn at 0.6 V (uA) | UP within 5 % (V) | DN within 5 % (V) | mismatch at 0.2 0.6 1.0 V (%)")
    for label, figures in results.items():
        source, sink = figures["currents"][CENTRE]
        mismatch = " ".join(f"{figures['mismatch'][volts]:.2f}" for volts in ENDS)
        print(
            f"{label} {source:.2f} {sink:.2f} | {figures['up_range'][0]:.2f} to {figures['up_range'][1]:.2f}"
            f" | {figures['dn_range'][0]:.2f} to {figures['dn_range'][1]:.2f} | {mismatch}"
        )
    label, volts, value = worst_mismatch(results)
    print(f"worst mismatch {value:.2f} % at {label}, OUT {volts:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
