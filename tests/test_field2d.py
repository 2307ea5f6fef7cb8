import math

import pytest
from scipy.special import ellipk

from moorlc import field2d
from moorlc.field2d import EPSILON0

# SG13G2 Process Specification, Section 2.16: Metal1 is 0.42 um thick and lies about 1.0 um over the
# substrate in the field (TILD0 0.64 um over the 0.4 um of STI), in oxide of er 4.1.
METAL1 = {"width": 0.16, "thickness": 0.42, "height": 1.0, "er": 4.1}


# AGAINST A HAND FIGURE

def test_tall_plates_against_hand():
    """Two plates 5 um tall and 0.2 um wide, 0.25 um apart, so the facing sides hold most of the charge.

    The plate term is er e0 t / s = 20 er e0. Each open end of the slot adds about what one side of a pair
    of thin coplanar strips of the same width and gap holds, er e0 K(k') / (2 K(k)) with k = s / (s + 2w)
    = 0.3846, or 0.733 er e0, so the two ends give 21.47 er e0 in all. The estimate leaves out the outer
    faces and the substrate under the lower end, so 5 % is allowed.
    """
    permittivity = 4.1 * EPSILON0
    solved = field2d.coupling(0.2, 5.0, 0.25, 1.0, er=4.1, step=0.05)
    plate = permittivity * 5.0 / 0.25
    k = 0.25 / (0.25 + 2 * 0.2)
    hand = plate + 2 * permittivity * ellipk(1 - k**2) / (2 * ellipk(k**2))
    assert hand / permittivity == pytest.approx(21.47, abs=0.01)
    assert solved > plate
    assert solved == pytest.approx(hand, rel=0.05)


# CONVERGENCE

def test_metal1_coupling_settles_with_the_grid():
    coarse = field2d.coupling(spacing=0.5, step=0.02, **METAL1)
    fine = field2d.coupling(spacing=0.5, step=0.01, **METAL1)
    assert abs(coarse / fine - 1) < 0.02, f"{coarse:.4e} F/m at 0.02 um against {fine:.4e} F/m at 0.01 um"


def test_metal1_coupling_settles_with_the_domain():
    near = field2d.coupling(spacing=0.5, step=0.02, **METAL1)
    far = field2d.coupling(spacing=0.5, step=0.02, reach=2 * field2d.REACH, **METAL1)
    assert abs(near / far - 1) < 0.01, f"{near:.4e} F/m against {far:.4e} F/m with the margin doubled"


# TRENDS

def test_coupling_falls_with_spacing():
    close = field2d.capacitances(spacing=0.5, step=0.02, **METAL1)
    apart = field2d.capacitances(spacing=1.0, step=0.02, **METAL1)
    assert close.coupling > apart.coupling > 0
    assert apart.ground > close.ground > 0


def test_length_scales_the_figure():
    per_metre = field2d.coupling(spacing=0.5, step=0.02, **METAL1)
    assert field2d.coupling_fF(spacing=0.5, length=20.0, step=0.02, **METAL1) == pytest.approx(per_metre * 20e-6 * 1e15, rel=1e-12)


# REFUSED INPUTS

GOOD = {"width": 0.16, "thickness": 0.42, "spacing": 0.5, "height": 1.0, "er": 4.1, "step": 0.02}


@pytest.mark.parametrize("change", [
    {"width": 0.0}, {"width": -0.16}, {"thickness": math.nan}, {"spacing": math.inf}, {"height": None},
    {"width": "0.16"}, {"spacing": True}, {"step": 0.0}, {"step": math.nan}, {"er": 0.5}, {"er": math.nan},
    {"width": 0.17, "step": 0.02},
    {"width": 0.15, "thickness": 0.4, "step": 0.05},
    {"spacing": 0.06},
])
def test_refused_inputs(change):
    with pytest.raises(ValueError):
        field2d.capacitances(**{**GOOD, **change})


@pytest.mark.parametrize("length", [0.0, -20.0, math.nan, None])
def test_refused_lengths(length):
    with pytest.raises(ValueError):
        field2d.coupling_fF(**GOOD, length=length)
