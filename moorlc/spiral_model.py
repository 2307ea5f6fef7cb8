"""Lumped model of our octagonal TopMetal2 spirals, in Python and as ngspice subcircuits."""

import argparse
import functools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy import optimize

from moorlc.tech import sg13g2

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
TAN8 = math.tan(math.pi / 8)  # side of a regular octagon over its width across flats

# PROCESS, SG13G2 Process Specification (targets)
SHEET_RESISTANCE = {"TopMetal2": 11e-3, "TopMetal1": 18e-3}  # ohm/sq, Section 2.13 RSTM2, RSTM1
TEMPERATURE_COEFFICIENT = {"TopMetal2": 3800e-6, "TopMetal1": 3700e-6}  # 1/K, Section 2.13 TC1RSTM2, TC1RSTM1
THICKNESS = {"TopMetal2": 3.0e-6, "TopMetal1": 2.0e-6}  # Section 2.16 TTM2, TTM1
TOPVIA2_RESISTANCE = 1.1  # ohm per via, Section 2.14 RTV2
ISOLATOR_TM2_TM1 = 2.8e-6  # Section 2.16 TILTM2
SUBSTRATE_RESISTIVITY = 0.50  # ohm m, Section 2.13 RSBLK (50 ohm cm)

# Section 2.16, from the silicon under the field oxide up to the bottom of TopMetal1. The spiral
# blocks Activ and all fill, so only oxide lies below it.
STACK_BELOW_TOPMETAL1 = {
    "TSTI": 0.40e-6, "TILD0": 0.64e-6, "TMET1": 0.42e-6,
    "TILD1": 0.54e-6, "TMET2": 0.49e-6, "TILD2": 0.54e-6, "TMET3": 0.49e-6,
    "TILD3": 0.54e-6, "TMET4": 0.49e-6, "TILD4": 0.54e-6, "TMET5": 0.49e-6,
    "TILDTM1": 0.85e-6,
}
HEIGHT = {"TopMetal1": sum(STACK_BELOW_TOPMETAL1.values())}
HEIGHT["TopMetal2"] = HEIGHT["TopMetal1"] + THICKNESS["TopMetal1"] + ISOLATOR_TM2_TM1

# Silicon dioxide. Section 2.17's TopMetal2 to TopMetal1 area capacitance (13 aF/um2) over TILTM2 gives 4.11.
OXIDE_PERMITTIVITY = 4.1
SILICON_PERMITTIVITY = 11.9

# Octagon coefficients of the current-sheet expression, Mohan, Hershenson, Boyd and Lee,
# Simple Accurate Expressions for Planar Spiral Inductances, IEEE JSSC 1999, Section III
SHEET_COEFFICIENTS = (1.07, 2.29, 0.0, 0.19)

NOMINAL_TEMPERATURE = 27.0  # the Process Specification targets are taken at this temperature, as ngspice's TNOM
FIT_FREQUENCIES = (20e9, 40e9)  # f0 of the tank and 2 f0 of the tail
FIT_TEMPERATURES = (-40.0, 27.0, 125.0)
FIT_LIMIT = 0.10
LARGEST = 1e-3  # m across, to catch sizes given in um

# Pin orders as the kit's KLayout deck writes the devices. The deck sorts the ports by position, and
# with the feeds along one edge the centre tap lies between the ends, as on the kit's xschem symbol.
INDUCTOR_PINS = ("LA", "LB", "SUB")
INDUCTOR3_PINS = ("LA", "LC", "LB", "SUB")


class ModelError(ValueError):
    """A spiral or a figure that the model can't handle."""


# GEOMETRY

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, not {value!r}")
    return float(value)


@functools.cache
def via_rules():
    """TopVia2 size, space and enclosure in metres, from the kit's DRC deck."""
    tech = sg13g2()
    enclosure = max(tech.rule("TV2.c"), tech.rule("TV2.d"))
    return tech.rule("TV2.a") * 1e-6, tech.rule("TV2.b") * 1e-6, enclosure * 1e-6


@dataclass(frozen=True)
class Spiral:
    """An octagonal spiral on TopMetal2. Sizes in metres; d is the inner width across flats, as the kit deck reports it."""

    w: float
    s: float
    d: float
    turns: int
    centre_tap: bool = False

    def __post_init__(self):
        for name in ("w", "s", "d"):
            object.__setattr__(self, name, _number(name, getattr(self, name)))
        if isinstance(self.turns, bool) or not isinstance(self.turns, int):
            raise ModelError(f"the number of turns must be a whole number, not {self.turns!r}")
        tech = sg13g2()
        narrowest, closest = tech.rule("TM2.a") * 1e-6, tech.rule("TM2.b") * 1e-6
        if self.w < narrowest * (1 - 1e-9):
            raise ModelError(f"w {self.w:g} m is under the TopMetal2 width rule TM2.a ({narrowest:g} m)")
        if self.s < closest * (1 - 1e-9):
            raise ModelError(f"s {self.s:g} m is under the TopMetal2 space rule TM2.b ({closest:g} m)")
        if self.d <= 0:
            raise ModelError(f"the inner diameter d must be positive, not {self.d:g} m")
        if self.d + 2 * self.turns * (self.w + self.s) > LARGEST:
            raise ModelError(f"a spiral of w {self.w:g}, s {self.s:g} and d {self.d:g} is over {LARGEST:g} m across; sizes are in metres")
        least = 2 if self.centre_tap else 1
        if self.turns < least:
            raise ModelError(f"a {'centre-tapped ' if self.centre_tap else ''}spiral needs at least {least} turns, not {self.turns}")

    @property
    def outer(self):
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * self.s

    @property
    def average(self):
        return (self.d + self.outer) / 2

    @property
    def fill(self):
        return (self.outer - self.d) / (self.outer + self.d)

    def centrelines(self):
        """Width across flats of each turn's centre line, innermost first."""
        return [self.d + self.w + 2 * turn * (self.w + self.s) for turn in range(self.turns)]

    @property
    def crossings(self):
        return self.turns - 1

    @property
    def underpass(self):
        """TopMetal1 length of one crossing between the centres of its via arrays, as moorlc.primitives.spiral draws it.

        The 45 degree part spans w + s each way, and each via landing of w starts w/sqrt(2) + s (sqrt(2) - 1/2)
        from the axis, so the length is 2 sqrt(2) w + (3 sqrt(2) - 2) s.
        """
        return 2 * math.sqrt(2) * self.w + (3 * math.sqrt(2) - 2) * self.s

    @property
    def opening(self):
        """Centre-line gap in the outer turn where the feeds leave: w + s, or twice that around a centre tap's feed."""
        return (2 if self.centre_tap else 1) * (self.w + self.s)

    @property
    def vias(self):
        """TopVia2 count of one square array on a w by w landing."""
        size, space, enclosure = via_rules()
        across = math.floor((self.w - 2 * enclosure + space) / (size + space) + 1e-6)
        return across * across

    @property
    def track(self):
        """Centre-line length from LA to LB."""
        return 8 * TAN8 * sum(self.centrelines()) - self.opening

    def lengths(self):
        underpasses = self.crossings * self.underpass
        return {"TopMetal2": self.track - underpasses, "TopMetal1": underpasses}


# INDUCTANCE

def sheet_inductance(turns, average, fill):
    """Current-sheet expression of an octagon (Mohan et al. 1999, Section III)."""
    c1, c2, c3, c4 = SHEET_COEFFICIENTS
    return MU0 * turns**2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill**2)


def inductance(spiral):
    return sheet_inductance(spiral.turns, spiral.average, spiral.fill)


def half_split(spiral):
    """(inductance of LA to LC, coupling k between the halves) of a centre-tapped spiral.

    Each half is taken as a current sheet of half the turns on the same average diameter, filled
    only by its own metal (fill n w / (2 d_avg)). k then follows from L = 2 L_half (1 + k).
    """
    fill = spiral.turns * spiral.w / (2 * spiral.average)
    half = sheet_inductance(spiral.turns / 2, spiral.average, fill)
    coupling = inductance(spiral) / (2 * half) - 1
    if not 0 < coupling < 1:
        raise ModelError(f"the halves of {spiral} come out with coupling {coupling:.3f}, outside 0 to 1")
    return half, coupling


def _greenhouse_self(length, width, thickness):
    """Self-inductance of a straight rectangular bar (Greenhouse, Design of Planar Rectangular Microelectronic
    Inductors, IEEE Trans. Parts, Hybrids, and Packaging 1974)."""
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / (width + thickness)) + 0.50049 + (width + thickness) / (3 * length))


def _grover_mutual(length, distance):
    """Mutual inductance of two equal, aligned, parallel filaments (Grover, Inductance Calculations)."""
    ratio = length / distance
    return MU0 / (2 * math.pi) * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)


def strip_gmd(pitch, width):
    """Geometric mean distance of two equal side-by-side strips at centre distance pitch (Greenhouse, as above)."""
    ratio = pitch / width
    terms = sum(1 / (denominator * ratio ** (2 * power)) for power, denominator in enumerate((12, 60, 168, 360, 660), 1))
    return pitch * math.exp(-terms)


def feed_inductance(length, width, spacing, thickness=THICKNESS["TopMetal2"]):
    """Loop inductance of two parallel feed lines carrying opposite currents, 2 (L_self - M)."""
    length, width = _number("length", length), _number("width", width)
    spacing, thickness = _number("spacing", spacing), _number("thickness", thickness)
    if min(length, width, spacing, thickness) <= 0:
        raise ModelError(f"feed lines need positive length, width, spacing and thickness, "
                         f"not {length:g}, {width:g}, {spacing:g} and {thickness:g} m")
    return 2 * (_greenhouse_self(length, width, thickness) - _grover_mutual(length, strip_gmd(width + spacing, width)))


# RESISTANCE

def resistivity(metal, temperature=NOMINAL_TEMPERATURE):
    scale = 1 + TEMPERATURE_COEFFICIENT[metal] * (temperature - NOMINAL_TEMPERATURE)
    return SHEET_RESISTANCE[metal] * THICKNESS[metal] * scale


def skin_ratio(metal, frequency, temperature=NOMINAL_TEMPERATURE):
    """R(f) over R_dc at the same temperature, t/delta / (1 - exp(-t/delta)).

    This is the strip resistance of Yue and Wong, Physical Modeling of Spiral Inductors on Silicon,
    IEEE Trans. Electron Devices 2000, which takes no current crowding between turns.
    """
    depth = math.sqrt(resistivity(metal, temperature) / (math.pi * frequency * MU0))
    ratio = THICKNESS[metal] / depth
    return ratio / -math.expm1(-ratio)


def dc_resistances(spiral, temperature=NOMINAL_TEMPERATURE):
    """{'TopMetal2': ohm, 'TopMetal1': ohm, 'TopVia2': ohm} from LA to LB. Section 2.14 gives vias no temperature coefficient."""
    parts = {}
    for metal, length in spiral.lengths().items():
        parts[metal] = resistivity(metal, temperature) / THICKNESS[metal] * length / spiral.w
    parts["TopVia2"] = 2 * spiral.crossings * TOPVIA2_RESISTANCE / spiral.vias
    return parts


def skin_resistance(spiral, frequency, temperature=NOMINAL_TEMPERATURE):
    parts = dc_resistances(spiral, temperature)
    return parts.pop("TopVia2") + sum(value * skin_ratio(metal, frequency, temperature) for metal, value in parts.items())


# LADDER

@dataclass(frozen=True)
class Ladder:
    """Series L, then R0 in series with (R1 || L1), at 27 C, with the temperature coefficients of R0, R1 and L1."""

    series: float
    r0: float
    r1: float
    l1: float
    tc_r0: float
    tc_r1: float
    tc_l1: float

    def impedance(self, frequency, temperature=NOMINAL_TEMPERATURE):
        rise = temperature - NOMINAL_TEMPERATURE
        omega = 2 * math.pi * frequency
        r1, l1 = self.r1 * (1 + self.tc_r1 * rise), self.l1 * (1 + self.tc_l1 * rise)
        return self.r0 * (1 + self.tc_r0 * rise) + 1j * omega * self.series + r1 * 1j * omega * l1 / (r1 + 1j * omega * l1)


def _skin_branch(spiral):
    """(R1, x squared) that put the ladder exactly on the skin-effect resistance at both fit frequencies at 27 C.

    With x = w1 L1 / R1 and m = f2 / f1 the branch adds R1 x^2 / (1 + x^2) at f1 and R1 m^2 x^2 / (1 + m^2 x^2)
    at f2, so x^2 = (m^2 a - b) / (m^2 (b - a)) for the excess resistances a and b.
    """
    low, high = FIT_FREQUENCIES
    dc = sum(dc_resistances(spiral).values())
    excess_low, excess_high = skin_resistance(spiral, low) - dc, skin_resistance(spiral, high) - dc
    step = (high / low) ** 2
    if not excess_low < excess_high < step * excess_low:
        raise ModelError(f"the skin-effect resistance of {spiral} can't be fitted by one R-L branch")
    squared = (step * excess_low - excess_high) / (step * (excess_high - excess_low))
    return excess_low * (1 + squared) / squared, squared


def _ladder(spiral, tc_r1, tc_l1):
    parts = dc_resistances(spiral)
    r0 = sum(parts.values())
    tc_r0 = sum(parts[metal] * TEMPERATURE_COEFFICIENT[metal] for metal in THICKNESS) / r0
    r1, squared = _skin_branch(spiral)
    l1 = r1 * math.sqrt(squared) / (2 * math.pi * FIT_FREQUENCIES[0])

    # The branch adds L1 / (1 + x^2) of inductance at f1 and L1 / (1 + 4 x^2) at f2; the mean of the two is taken
    # off the series inductor, so that L is right between the fit frequencies.
    step = (FIT_FREQUENCIES[1] / FIT_FREQUENCIES[0]) ** 2
    added = l1 * (1 / (1 + squared) + 1 / (1 + step * squared)) / 2
    return Ladder(inductance(spiral) - added, r0, r1, l1, tc_r0, tc_r1, tc_l1)


def _errors(spiral, tc_r1, tc_l1, temperatures=FIT_TEMPERATURES):
    ladder = _ladder(spiral, tc_r1, tc_l1)
    return {(temperature, frequency): ladder.impedance(frequency, temperature).real / skin_resistance(spiral, frequency, temperature) - 1
            for temperature in temperatures for frequency in FIT_FREQUENCIES}


def worst(errors):
    """(key, value) of the error of largest size, with its sign."""
    if not errors:
        raise ModelError("no errors to judge")
    return max(errors.items(), key=lambda item: abs(item[1]))


# Cells that the temperature terms are fitted on: the tank (inductor3) and the tail spiral (inductor)
TANK = Spiral(8e-6, 2e-6, 74e-6, 2, centre_tap=True)
TAIL = Spiral(8e-6, 2e-6, 154e-6, 1)


@functools.cache
def temperature_terms():
    """Temperature coefficients of R1 and L1 that keep the ladder closest to the skin-effect resistance at -40 and 125 C.

    R(f) of a thick strip grows more slowly than the resistivity, so R1 and L1 take smaller
    coefficients than the metal. They are fitted once on the tank and tail spirals.
    """
    extremes = [temperature for temperature in FIT_TEMPERATURES if temperature != NOMINAL_TEMPERATURE]

    def cost(terms):
        return max(abs(worst(_errors(cell, *terms, extremes))[1]) for cell in (TANK, TAIL))

    start = [TEMPERATURE_COEFFICIENT["TopMetal2"] / 2] * 2
    found = optimize.minimize(cost, start, method="Nelder-Mead", options={"xatol": 1e-7, "fatol": 1e-6})
    return tuple(float(value) for value in found.x)


def ladder(spiral):
    return _ladder(spiral, *temperature_terms())


def fit_errors(spiral):
    """{(temperature, frequency): ladder R / skin-effect R - 1} at the fit temperatures and frequencies."""
    return _errors(spiral, *temperature_terms())


def check_fit(spiral, limit=None):
    limit = FIT_LIMIT if limit is None else limit
    (temperature, frequency), error = worst(fit_errors(spiral))
    if abs(error) > limit:
        raise ModelError(f"the ladder of {spiral} is {100 * error:+.1f} % off the skin-effect resistance at "
                         f"{frequency / 1e9:g} GHz and {temperature:g} C, over the {100 * limit:g} % limit")
    return error


def half_ladder(spiral):
    """Ladder from LA to LC of a centre-tapped spiral with LB open."""
    whole = ladder(spiral)
    _, coupling = half_split(spiral)
    return Ladder(whole.series / (2 * (1 + coupling)), whole.r0 / 2, whole.r1 / 2, whole.l1 / 2,
                  whole.tc_r0, whole.tc_r1, whole.tc_l1)


def figures(spiral, frequency, temperature=NOMINAL_TEMPERATURE):
    """(L, R, Q) from LA to LB of the subcircuit body, without the oxide and substrate network."""
    impedance = ladder(spiral).impedance(frequency, temperature)
    return impedance.imag / (2 * math.pi * frequency), impedance.real, impedance.imag / impedance.real


# CAPACITANCE

def turn_capacitance(spiral):
    """Sidewall capacitance between neighbouring turns as the differential mode sees it from LA to LB.

    Each gap is a plate capacitor of the TopMetal2 thickness over s along the gap's centre line.
    Along the spiral the voltage falls linearly, so neighbouring turns differ by V / n, and the
    gap's energy puts C_gap / n^2 across the terminals.
    """
    gaps = [width + spiral.w + spiral.s for width in spiral.centrelines()[:-1]]
    facing = 8 * TAN8 * sum(gaps)
    return EPSILON0 * OXIDE_PERMITTIVITY * THICKNESS["TopMetal2"] * facing / spiral.s / spiral.turns**2


def underpass_capacitance(spiral):
    """Overlap of the TopMetal1 underpasses with the TopMetal2 turn that they cross, as seen from LA to LB.

    Two strips of width w crossing at 45 degrees overlap on sqrt(2) w^2. At crossing j (1 to n-1)
    from a terminal the two paths sit at mirror points of the spiral and differ by (1 - j/n) V.
    """
    plate = EPSILON0 * OXIDE_PERMITTIVITY * math.sqrt(2) * spiral.w**2 / ISOLATOR_TM2_TM1
    return plate * sum((1 - crossing / spiral.turns) ** 2 for crossing in range(1, spiral.turns))


def fringe_factor(spiral):
    """Capacitance of the spiral's track over its plate value.

    The turns are taken as one strip of width n w + (n-1) s at the TopMetal2 height, with the
    line-over-plane expression of Sakurai and Tamaru, Simple Formulas for Two- and Three-Dimensional
    Capacitances, IEEE Trans. Electron Devices 1983: C / e = 1.15 W/H + 2.80 (T/H)^0.222.
    """
    height = HEIGHT["TopMetal2"]
    strip = spiral.turns * spiral.w + (spiral.turns - 1) * spiral.s
    line = 1.15 * strip / height + 2.80 * (THICKNESS["TopMetal2"] / height) ** 0.222
    return line / (spiral.turns * spiral.w / height)


def oxide_capacitance(spiral):
    """Oxide capacitance of half the spiral's metal, the share of each of LA and LB."""
    plate = sum(length * spiral.w / HEIGHT[metal] for metal, length in spiral.lengths().items())
    return EPSILON0 * OXIDE_PERMITTIVITY * plate * fringe_factor(spiral) / 2


def substrate(spiral):
    """(R, C) of the substrate under each terminal's half.

    The half is taken as a disc of the fringe-widened metal area on a half-space of the Section 2.13
    resistivity: R = rho / (4 a), and C = 4 e_si a, which gives the same R C as the silicon itself.
    """
    area = sum(length * spiral.w for length in spiral.lengths().values()) * fringe_factor(spiral) / 2
    radius = math.sqrt(area / math.pi)
    return SUBSTRATE_RESISTIVITY / (4 * radius), 4 * EPSILON0 * SILICON_PERMITTIVITY * radius


def terminal_elements(spiral, la, lb, sub, prefix):
    """[(kind, node, node, value)] of a spiral's oxide and substrate network and its LA to LB capacitance.

    Internal nodes are named PREFIX_sub_a and PREFIX_sub_b. A centre tap gets nothing, since it is
    the differential mode's ground and the two halves already hold all of the metal.
    """
    oxide = oxide_capacitance(spiral)
    resistance, capacitance = substrate(spiral)
    elements = []
    for terminal, node in ((la, f"{prefix}_sub_a"), (lb, f"{prefix}_sub_b")):
        elements += [("C", terminal, node, oxide), ("R", node, sub, resistance), ("C", node, sub, capacitance)]
    between = turn_capacitance(spiral) + underpass_capacitance(spiral)
    if between > 0:
        elements.append(("C", la, lb, between))
    return elements


# SPICE

def _network():
    """.param lines and elements of the oxide and substrate network, the expressions of the capacitance section.

    The network is on LA and LB with pre_layout=1 (the kit's default, as its MOS models have it), so that a
    schematic counts the spiral's capacitance. Our extraction writes pre_layout=0 and the same network beside
    the instance (terminal_elements), so nothing is counted twice.
    """
    oxide = EPSILON0 * OXIDE_PERMITTIVITY
    high, low = HEIGHT["TopMetal2"], HEIGHT["TopMetal1"]
    edge = 2.80 * (THICKNESS["TopMetal2"] / high) ** 0.222
    lines = [
        f".param fringe={{({1.15 / high!r}*(nr_r*w+(nr_r-1)*s)+{edge!r})/(nr_r*w/{high!r})}}",
        f".param coxide={{{oxide!r}*w*((track-under)/{high!r}+under/{low!r})*fringe/2}}",
        f".param radius={{sqrt(track*w*fringe/{2 * math.pi!r})}}",
        f".param rsub={{{SUBSTRATE_RESISTIVITY / 4!r}/radius}}",
        f".param csub={{{4 * EPSILON0 * SILICON_PERMITTIVITY!r}*radius}}",
        f".param cturns={{{oxide * THICKNESS['TopMetal2'] * 8 * TAN8!r}"
        f"*((nr_r-1)*(d+2*w+s)+(w+s)*(nr_r-1)*(nr_r-2))/s/nr_r**2}}",
        f".param cunder={{{oxide * math.sqrt(2) / ISOLATOR_TM2_TM1!r}*w**2*(nr_r-1)*(2*nr_r-1)/(6*nr_r)}}",
    ]
    return lines + [
        ".if (pre_layout == 1)",
        "Cox_a LA sub_a {coxide}",
        "Rsub_a sub_a SUB {rsub}",
        "Csub_a sub_a SUB {csub}",
        "Cox_b LB sub_b {coxide}",
        "Rsub_b sub_b SUB {rsub}",
        "Csub_b sub_b SUB {csub}",
        ".if (nr_r > 1)",
        "Cturns LA LB {cturns+cunder}",
        ".endif",
        ".endif",
    ]


def _body(centre_tap):
    """.param lines and elements of one subcircuit, the same expressions as the Python above."""
    size, space, enclosure = via_rules()
    c1, c2, c3, c4 = SHEET_COEFFICIENTS
    tc_r1, tc_l1 = temperature_terms()
    low, high = FIT_FREQUENCIES
    step = (high / low) ** 2
    ratio = {(metal, frequency): skin_ratio(metal, frequency) for metal in THICKNESS for frequency in FIT_FREQUENCIES}

    def sheet(turns, fill):
        return f"{MU0!r}*({turns})**2*davg*{c1 / 2!r}*(ln({c2!r}/({fill}))+{c3!r}*({fill})+{c4!r}*({fill})**2)"

    lines = [
        ".param dout={d+2*nr_r*w+2*(nr_r-1)*s}",
        ".param davg={(d+dout)/2}",
        ".param fill={(dout-d)/(dout+d)}",
        f".param lsheet={{{sheet('nr_r', 'fill')}}}",
        f".param track={{{8 * TAN8!r}*(nr_r*(d+w)+nr_r*(nr_r-1)*(w+s))-{2 if centre_tap else 1}*(w+s)}}",
        f".param under={{(nr_r-1)*({2 * math.sqrt(2)!r}*w+{3 * math.sqrt(2) - 2!r}*s)}}",
        f".param across={{floor((w-{2 * enclosure!r}+{space!r})/({size + space!r})+1e-6)}}",
        f".param rtm2={{{SHEET_RESISTANCE['TopMetal2']!r}*(track-under)/w}}",
        f".param rtm1={{{SHEET_RESISTANCE['TopMetal1']!r}*under/w}}",
        f".param rdc={{rtm2+rtm1+2*(nr_r-1)*{TOPVIA2_RESISTANCE!r}/(across*across)}}",
        f".param tcdc={{(rtm2*{TEMPERATURE_COEFFICIENT['TopMetal2']!r}+rtm1*{TEMPERATURE_COEFFICIENT['TopMetal1']!r})/rdc}}",
        f".param exlow={{rtm2*{ratio['TopMetal2', low] - 1!r}+rtm1*{ratio['TopMetal1', low] - 1!r}}}",
        f".param exhigh={{rtm2*{ratio['TopMetal2', high] - 1!r}+rtm1*{ratio['TopMetal1', high] - 1!r}}}",
        f".param xsq={{({step!r}*exlow-exhigh)/({step!r}*(exhigh-exlow))}}",
        ".param rskin={exlow*(1+xsq)/xsq}",
        f".param lskin={{rskin*sqrt(xsq)/{2 * math.pi * low!r}}}",
        f".param lser={{lsheet-lskin*(1/(1+xsq)+1/(1+{step!r}*xsq))/2}}",
    ]
    # The drawn feeds between each port and the circuit, lfa on LA and lfb on LB, which the extraction sets
    feeds = ["Lfeed_a LA fa {lfa}", "Lfeed_b fb LB {lfb}"]
    lines += _network()
    if not centre_tap:
        return lines + feeds + [
            "Lmain fa n1 {lser}",
            "R0 n1 n2 {rdc} tc1={tcdc}",
            f"R1 n2 fb {{rskin}} tc1={tc_r1!r}",
            f"L1 n2 fb {{lskin}} tc1={tc_l1!r}",
        ]
    return lines + [
        ".param fillh={nr_r*w/(2*davg)}",
        f".param lhsheet={{{sheet('nr_r/2', 'fillh')}}}",
        ".param kh={lsheet/(2*lhsheet)-1}",
        ".param lhalf={lser/(2*(1+kh))}",
        *feeds,
        "Lmain_a fa a1 {lhalf}",
        "R0_a a1 a2 {rdc/2} tc1={tcdc}",
        f"R1_a a2 LC {{rskin/2}} tc1={tc_r1!r}",
        f"L1_a a2 LC {{lskin/2}} tc1={tc_l1!r}",
        "Lmain_b LC b1 {lhalf}",
        "R0_b b1 b2 {rdc/2} tc1={tcdc}",
        f"R1_b b2 fb {{rskin/2}} tc1={tc_r1!r}",
        f"L1_b b2 fb {{lskin/2}} tc1={tc_l1!r}",
        "Khalves Lmain_a Lmain_b {kh}",
    ]


def _defaults(spiral):
    return f"w={spiral.w:.6g} s={spiral.s:.6g} d={spiral.d:.6g} nr_r={spiral.turns} lfa=0 lfb=0 pre_layout=1"


def model_text():
    for cell in (TANK, TAIL):
        check_fit(cell)
    return "\n".join([
        "* Spiral inductor models, written by python3 -m moorlc.spiral_model",
        "* The kit's deck names every spiral inductor or inductor3 whatever its size, so the bodies",
        "* compute L and R from w, s, d and nr_r in .param lines, which ngspice evaluates per instance.",
        "* With pre_layout=1, the default, each body holds the oxide and substrate network from LA and LB to SUB.",
        "* Our extraction writes pre_layout=0 on every spiral and that network beside it.",
        "",
        f".subckt inductor {' '.join(INDUCTOR_PINS)} {_defaults(TAIL)}",
        *_body(centre_tap=False),
        ".ends inductor",
        "",
        f".subckt inductor3 {' '.join(INDUCTOR3_PINS)} {_defaults(TANK)}",
        *_body(centre_tap=True),
        ".ends inductor3",
        "",
    ])


def write_model(path):
    text = model_text()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# COMMAND LINE

def show(spiral):
    model = ladder(spiral)
    rows = [
        f"spiral w={spiral.w:g} s={spiral.s:g} d={spiral.d:g} nr_r={spiral.turns}, outer {spiral.outer * 1e6:.2f} um",
        f"L_sheet {inductance(spiral) * 1e12:.1f} pH, R_dc {model.r0:.4f} ohm at 27 C",
        f"C between LA and LB {1e15 * (turn_capacitance(spiral) + underpass_capacitance(spiral)):.3f} fF, "
        f"oxide {1e15 * oxide_capacitance(spiral):.2f} fF a terminal",
        "f_ghz  temp_c     L_ph    R_ohm       Q  fit_pct",
    ]
    errors = fit_errors(spiral)
    for frequency in FIT_FREQUENCIES:
        for temperature in FIT_TEMPERATURES:
            value, resistance, quality = figures(spiral, frequency, temperature)
            rows.append(f"{frequency / 1e9:5g}  {temperature:6g}  {value * 1e12:7.1f}  {resistance:7.4f}  {quality:6.2f}"
                        f"  {100 * errors[temperature, frequency]:+7.2f}")
    return "\n".join(rows)


def _turns(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of turns") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moorlc.spiral_model", description="Lumped model of our spiral inductors.")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--to", type=Path, metavar="FILE", help="write the ngspice model file")
    action.add_argument("--show", nargs=4, metavar=("W", "S", "D", "NR_R"),
                        help="print L, R and Q of one spiral, sizes in metres as the kit deck writes them; "
                             "more than one turn is taken as inductor3")
    args = parser.parse_args(argv)

    try:
        if args.to:
            write_model(args.to)
            return 0
        try:
            width, space, diameter = (float(value) for value in args.show[:3])
            turns = _turns(args.show[3])
        except (ValueError, argparse.ArgumentTypeError) as error:
            parser.error(f"--show takes numbers W S D and a whole NR_R: {error}")
        spiral = Spiral(width, space, diameter, turns, centre_tap=turns > 1)
        print(show(spiral))
    except ModelError as error:
        print(f"spiral_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
