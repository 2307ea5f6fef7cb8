import math
import os
import sys
from pathlib import Path

COLUMNS = ("state", "up", "dn", "i_out")
DATA_FILE = "cp_match.data"

# Each switch alone must carry at least half the nominal 100 uA the right way. With both on, the net current is
# the difference of the two, which is 5 uA at the mismatch row's 5 %, so twice that still passes every sample
# that the row passes and refuses a switch stuck off. With neither, 1 uA is 1 % of the output current.
MIN_ON_UA = 50.0
MAX_BOTH_UA = 10.0
MAX_NEITHER_UA = 1.0

STATES = {(0, 0): "neither", (1, 0): "up", (0, 1): "dn", (1, 1): "both"}


class DataError(Exception):
    pass


def read_table(path, columns):
    """Rows of floats from a file of whitespace columns under the header columns, every value finite."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: can't be read ({error.strerror or error})") from None
    if not lines:
        raise DataError(f"{path}: the file is empty")
    header, *body = lines
    if tuple(header) != tuple(columns):
        raise DataError(f"{path}: the header is {' '.join(header)!r}, where {' '.join(columns)!r} was expected")

    rows = []
    for words in body:
        if len(words) != len(columns):
            raise DataError(f"{path}: a row of {len(words)} columns, where {len(columns)} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}: a value that is not finite in {' '.join(words)!r}")
        rows.append(values)
    return rows


def read_states(path):
    """{state: current out of OUT in uA} from the deck's four rows."""
    currents = {}
    for _, up, dn, current in read_table(path, COLUMNS):
        state = STATES.get((up, dn))
        if state is None:
            raise DataError(f"{path}: up {up:g} and dn {dn:g} are not an input state")
        if state in currents:
            raise DataError(f"{path}: the state {state} comes twice")
        currents[state] = current * 1e6
    missing = [state for state in STATES.values() if state not in currents]
    if missing:
        raise DataError(f"{path}: no row for {', '.join(missing)}")
    return currents

def judge(currents):
    """The figures of the four states, or DataError naming the first state that went wrong."""
    source, sink = currents["up"], -currents["dn"]
    if source < MIN_ON_UA:
        raise DataError(f"UP alone drives {currents['up']:g} uA out of OUT, where it must source at least {MIN_ON_UA:g} uA")
    if sink < MIN_ON_UA:
        raise DataError(f"DN alone drives {currents['dn']:g} uA out of OUT, where it must sink at least {MIN_ON_UA:g} uA")
    if abs(currents["both"]) >= MAX_BOTH_UA:
        raise DataError(f"UP and DN together leave {currents['both']:g} uA at OUT, over the {MAX_BOTH_UA:g} uA bound")
    if abs(currents["neither"]) >= MAX_NEITHER_UA:
        raise DataError(f"with neither input the leakage at OUT is {currents['neither']:g} uA, over the {MAX_NEITHER_UA:g} uA bound")
    return {"net_both_ua": currents["both"], "leak_ua": currents["neither"]}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m moorlc.cp_match [RUN_DIR]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cp_match: no RUN_DIR given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        currents = read_states(Path(folder, DATA_FILE))
        figures = judge(currents)
    except DataError as error:
        print(f"cp_match: {error}", file=sys.stderr)
        return 1

    # The table has no '=' in it, so signoff takes none of it for a figure.
    table = ["state    i_out_ua", *(f"{state:<8} {currents[state]:10.4f}" for state in STATES.values())]
    print("\n".join(table + [f"{name} = {value:.6g}" for name, value in figures.items()]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
