import math
import os
import sys
from pathlib import Path

import numpy as np

MIRROR_COLUMNS = ("v-sweep", "i_out", "i_ref", "v_gate", "ratio", "v_point")
VARACTOR_COLUMNS = ("frequency", "vtune", "y_re", "y_im")

# file, figure prefix, and the way from the gate voltage towards the end of the output's range
MIRRORS = (("mirror_n.data", "n", -1), ("mirror_p.data", "p", +1))
VARACTOR_FILE = "varactor.data"

COMPLIANCE_PCT = 2.0
MID_TUNE = 0.6


class DataError(Exception):
    pass


# READING

def read_wrdata(path, columns):
    """{column: array} from a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: can't be read ({error.strerror or error})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise DataError(f"{path}: the file is empty")
    (_, header), *body = rows
    if tuple(header) != tuple(columns):
        raise DataError(f"{path}: the header is {' '.join(header)!r}, where {' '.join(columns)!r} was expected")
    if not body:
        raise DataError(f"{path}: the sweep is empty")

    values = []
    for number, words in body:
        if len(words) != len(columns):
            raise DataError(f"{path}:{number}: {len(words)} columns, where {len(columns)} were expected")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        if not all(map(math.isfinite, row)):
            raise DataError(f"{path}:{number}: a value that is not finite in {' '.join(words)!r}")
        values.append(row)
    table = np.array(values)
    return {name: table[:, index] for index, name in enumerate(columns)}


def _rising(x, what):
    if len(x) < 2 or not np.all(np.diff(x) > 0):
        raise DataError(f"{what} must rise strictly over at least two points")


def _constant(values, what):
    if not np.allclose(values, values[0], rtol=1e-9, atol=0):
        raise DataError(f"{what} changes within the sweep ({values.min():g} to {values.max():g})")
    return float(values[0])


def interpolate(x, y, at, what="the value"):
    """y at x = at, linearly between sweep points. x must rise; at must lie within the sweep."""
    if not x[0] <= at <= x[-1]:
        raise DataError(f"{what} is wanted at {at:g}, outside the sweep from {x[0]:g} to {x[-1]:g}")
    return float(np.interp(at, x, y))


# MIRROR

def ratio_error_pct(i_out, i_ref, ratio):
    """100 (I_out / (N I_ref) - 1)."""
    if i_ref <= 0 or ratio <= 0:
        raise DataError(f"the reference current ({i_ref:g} A) and the ratio ({ratio:g}) must be positive")
    return 100.0 * (i_out / (ratio * i_ref) - 1.0)


def compliance(v_out, i_out, v_gate, direction, pct=COMPLIANCE_PCT):
    """The output voltage, going from v_gate in direction (-1 down, +1 up), at which the current first
    leaves a band of pct percent around its value at v_gate. Linear between sweep points."""
    centre = interpolate(v_out, i_out, v_gate, "the output current")
    band = abs(centre) * pct / 100.0
    order = np.flatnonzero(v_out < v_gate)[::-1] if direction < 0 else np.flatnonzero(v_out > v_gate)
    previous = (v_gate, centre)
    for index in order:
        voltage, current = v_out[index], i_out[index]
        if abs(current - centre) > band:
            target = centre + math.copysign(band, current - centre)
            return float(previous[0] + (target - previous[1]) * (voltage - previous[0]) / (current - previous[1]))
        previous = (voltage, current)
    end = v_out[0] if direction < 0 else v_out[-1]
    raise DataError(f"the output current stays within {pct:g} % of {centre:g} A as far as {end:g} V, the end of the sweep")


def mirror_figures(data, prefix, direction):
    v_out, i_out, i_ref = data["v-sweep"], data["i_out"], data["i_ref"]
    _rising(v_out, "the output voltage")
    ratio = _constant(data["ratio"], "the ratio")
    point = _constant(data["v_point"], "v_point")
    v_gate = float(np.mean(data["v_gate"]))

    out_at_point = interpolate(v_out, i_out, point, "the output current")
    ref_at_point = interpolate(v_out, i_ref, point, "the reference current")
    out_at_gate = interpolate(v_out, i_out, v_gate, "the output current at the gate voltage")
    ref_at_gate = interpolate(v_out, i_ref, v_gate, "the reference current at the gate voltage")
    figures = {
        "ratio": ratio,
        "v_point": point,
        "i_out_ua": out_at_point * 1e6,
        "i_ref_ua": ref_at_point * 1e6,
        "error_pct": ratio_error_pct(out_at_point, ref_at_point, ratio),
        "v_gate": v_gate,
        "error_gate_pct": ratio_error_pct(out_at_gate, ref_at_gate, ratio),
        "compliance_v": compliance(v_out, i_out, v_gate, direction),
    }
    return {f"{prefix}_{name}": value for name, value in figures.items()}


# VARACTOR

def varactor_points(data):
    """(vtune, capacitance per side in fF, Q) from the differential admittance between VP and VN."""
    vtune, frequency, y_re, y_im = data["vtune"], data["frequency"], data["y_re"], data["y_im"]
    _rising(vtune, "VTUNE")
    frequency = _constant(frequency, "the frequency")
    if frequency <= 0:
        raise DataError(f"the frequency is {frequency:g} Hz")
    for tune, real, imaginary in zip(vtune, y_re, y_im):
        if real <= 0 or imaginary <= 0:
            raise DataError(f"at VTUNE {tune:g} V the admittance {real:g} + j{imaginary:g} S is not a lossy capacitance")

    # Each side sees half the differential voltage, so it holds twice the differential admittance.
    capacitance = 2.0 * y_im / (2.0 * math.pi * frequency) * 1e15
    return vtune, capacitance, y_im / y_re


def varactor_figures(data):
    vtune, capacitance, quality = varactor_points(data)
    least = int(np.argmin(quality))
    return {
        "c_max_ff": float(capacitance.max()),
        "c_min_ff": float(capacitance.min()),
        "c_ratio": float(capacitance.max() / capacitance.min()),
        "q_min": float(quality[least]),
        "q_min_vtune": float(vtune[least]),
        "q_mid": interpolate(vtune, quality, MID_TUNE, "Q"),
    }


# POST SCRIPT

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("mirror", "varactor") or len(argv) > 2:
        print("usage: python3 -m moorlc.characterise mirror|varactor [RUN_DIR]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("characterise: no RUN_DIR given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures, table = {}, []
        if argv[0] == "mirror":
            for name, prefix, direction in MIRRORS:
                figures |= mirror_figures(read_wrdata(Path(folder, name), MIRROR_COLUMNS), prefix, direction)
        else:
            data = read_wrdata(Path(folder, VARACTOR_FILE), VARACTOR_COLUMNS)
            figures = varactor_figures(data)
            table = ["vtune_v  c_side_ff  q", *(f"{tune:7.3f}  {capacitance:9.3f}  {quality:7.3f}"
                                                   for tune, capacitance, quality in zip(*varactor_points(data)))]
    except DataError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    # The table has no '=' in it, so signoff takes none of it for a figure.
    print("\n".join(table + [f"{name} = {value:.6g}" for name, value in figures.items()]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
