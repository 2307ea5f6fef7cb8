import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import spsolve

EPSILON0 = 8.8541878128e-12  # F/m
MINIMUM_CELLS = 4  # across the width, thickness, spacing and height

# The box's sides are grounded and its top is a Neumann (zero normal field) wall. The two kinds of
# wall mirror the far field with opposite signs, so their errors partly cancel. With the margin at
# three times the larger of h + t and 2w + s, doubling it moved the Metal1 coupling by under 1 %.
REACH = 3.0  # margin in multiples of the larger of h + t and 2w + s

FREE, DRIVEN, QUIET, GROUND = range(4)


@dataclass(frozen=True)
class Capacitance:
    coupling: float  # F/m, line A to line B
    ground: float  # F/m, line A to the substrate plane and the box


def capacitances(width, thickness, spacing, height, er=4.1, step=0.01, reach=REACH):
    """Capacitances per unit length of line A, held at 1 V, with line B and the substrate at 0 V.

    Lengths are in um. Both lines are width wide and thickness thick, spacing apart edge to edge,
    with their bottoms height over the substrate plane, in a dielectric of relative permittivity er.
    """
    step = _positive("step", step)
    reach = _positive("reach", reach)
    if _positive("er", er) < 1:
        raise ValueError(f"er must be at least 1, not {er}")
    nw, nt, ns, nh = (_cells(name, _positive(name, value), step) for name, value in
                      (("width", width), ("thickness", thickness), ("spacing", spacing), ("height", height)))

    # GRID
    margin = math.ceil(reach * max(height + thickness, 2 * width + spacing) / step - 1e-9)
    rows, columns = nh + nt + margin + 1, 2 * margin + 2 * nw + ns + 1
    kind = np.full((rows, columns), FREE, dtype=np.int8)
    kind[0, :] = GROUND
    kind[:, 0] = GROUND
    kind[:, -1] = GROUND
    body = slice(nh, nh + nt + 1)
    kind[body, margin:margin + nw + 1] = DRIVEN
    kind[body, margin + nw + ns:margin + 2 * nw + ns + 1] = QUIET

    # LAPLACE SYSTEM
    laplacian = (sparse.kron(sparse.identity(rows), _second_difference(columns, False))
                 + sparse.kron(_second_difference(rows, True), sparse.identity(columns))).tocsr()
    flat = kind.ravel()
    free = flat == FREE
    potential = (flat == DRIVEN).astype(float)
    unknown = laplacian[free]
    # The minimum-degree ordering on A + A^T suits this nearly symmetric matrix and solves in about
    # two thirds of the time of the default ordering.
    potential[free] = spsolve(unknown[:, free].tocsc(), -(unknown[:, ~free] @ potential[~free]), permc_spec="MMD_AT_PLUS_A")
    potential = potential.reshape(rows, columns)
    if not np.all(np.isfinite(potential)):
        raise ArithmeticError("the field solve gave a potential that is not finite")

    # GAUSS'S LAW
    permittivity = er * EPSILON0
    driven = permittivity * _outflow(potential, kind == DRIVEN)
    quiet = permittivity * _outflow(potential, kind == QUIET)
    return Capacitance(coupling=-quiet, ground=driven + quiet)


def coupling(width, thickness, spacing, height, er=4.1, step=0.01, reach=REACH):
    """Coupling capacitance between the two lines in F/m."""
    return capacitances(width, thickness, spacing, height, er, step, reach).coupling


def coupling_fF(width, thickness, spacing, height, length, er=4.1, step=0.01, reach=REACH):
    """Coupling capacitance between the two lines over length um, in fF."""
    length = _positive("length", length)
    return coupling(width, thickness, spacing, height, er, step, reach) * length * 1e-6 * 1e15


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


def _cells(name, value, step):
    count = value / step
    if abs(count - round(count)) > 1e-6 * max(1.0, count):
        raise ValueError(f"{name} of {value} um is not a whole number of {step} um grid steps")
    if round(count) < MINIMUM_CELLS:
        raise ValueError(f"{name} of {value} um spans {round(count)} grid steps, and at least {MINIMUM_CELLS} are needed")
    return round(count)


def _second_difference(count, mirrored_end):
    """Negative second difference along one axis. A mirrored last node has a zero-gradient boundary."""
    lower = np.full(count - 1, -1.0)
    if mirrored_end:
        lower[-1] = -2.0
    return sparse.diags([lower, np.full(count, 2.0), np.full(count - 1, -1.0)], [-1, 0, 1])


def _outflow(potential, inside):
    """Sum of the potential drops across every grid edge that leaves a conductor."""
    total = 0.0
    for axis in (0, 1):
        # Along an edge leaving the conductor the crossing is -1 and the drop is phi(k) - phi(k + 1)
        crossing = np.diff(inside.astype(np.int8), axis=axis)
        total += float(np.sum(np.diff(potential, axis=axis) * crossing))
    return total
