"""Series resistance of the VCO's tank-side wiring, counted from the drawn shapes and the kit's sheet and via resistances."""

import argparse
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import numpy
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from moorlc.tech import DBU, KitError, Tech, kit_root

ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
FREQUENCY = 20e9
BEND_SQUARES = 0.56  # a square corner of a wire of one width, in squares, against 1 along its centreline
SEARCH = 200.0  # um, how far a width is looked for across a run

# Cut layers of the ITF's via names where they differ (the GDS draws both contacts on Cont)
CUT_LAYERS = {"ContIntActiv": "Cont", "Cont": "Cont"}


class WiringError(RuntimeError):
    """A path that can't be measured: a missing layout, layer or resistance, or shapes that don't connect."""


# KIT

@dataclasses.dataclass
class Resistances:
    sheets: dict  # layer: ohm/sq
    vias: dict  # via: (ohm a cut, lower layer, upper layer)
    source: str

    def sheet(self, layer):
        if layer not in self.sheets:
            raise WiringError(f"{self.source} gives {layer} no sheet resistance")
        return self.sheets[layer]

    def via(self, name):
        if name not in self.vias:
            raise WiringError(f"{self.source} gives no via {name}")
        return self.vias[name]


def read_itf(path):
    """Sheet resistances (RPSQ) of the conductors and resistances a cut (RPV) of the vias in an ITF file."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"the kit's interconnect file {path} is missing")
    sheets, vias = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        found = re.match(r"\s*(CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}", line)
        if not found:
            continue
        kind, name, body = found.groups()
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", body))
        if kind == "CONDUCTOR" and "RPSQ" not in fields:
            continue  # a conductor that the file gives no resistance fails only where a path uses it
        try:
            if kind == "CONDUCTOR":
                sheets[name] = float(fields["RPSQ"])
            else:
                vias[name] = (float(fields["RPV"]), fields["FROM"], fields["TO"])
        except (KeyError, ValueError):
            raise WiringError(f"{path}:{number}: can't read the resistance of {name}") from None
    if not sheets or not vias:
        raise WiringError(f"{path} gives no conductor or no via resistance")
    return Resistances(sheets, vias, path.name)


# First-order temperature coefficients of the metals' sheet resistance, 1/K about 27 C (SG13G2 open source Process
# Specification, Section 2.13: TC1RSMET1 to TC1RSMET5, TC1RSTM1, TC1RSTM2). Section 2.14 gives the contacts and
# vias none, so their resistance is held at its typical value at every temperature.
TEMPERATURE_COEFFICIENTS = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6, "Metal5": 3500e-6,
                            "TopMetal1": 3700e-6, "TopMetal2": 3800e-6}
NOMINAL_C = 27.0
HOT_C = 125.0  # the hottest corner, where a path's coefficient is taken


def heated(kit, temperature):
    """The kit's resistances at a temperature: each metal's sheet scaled by its coefficient, the vias as they are.
    A conductor without a coefficient is left out, so that a path through it fails."""
    sheets = {layer: ohm * (1 + TEMPERATURE_COEFFICIENTS[layer] * (temperature - NOMINAL_C))
              for layer, ohm in kit.sheets.items() if layer in TEMPERATURE_COEFFICIENTS}
    return Resistances(sheets, kit.vias, f"{kit.source} at {temperature:g} C")


def path_coefficient(cold_ohm, hot_ohm, temperature=HOT_C):
    """The first-order coefficient, 1/K about 27 C, of a path whose resistance is cold_ohm at 27 C and hot_ohm at
    temperature. It is exact for metals and vias in series, as the vias add no slope, and first-order for branches
    in parallel."""
    if cold_ohm <= 0 or hot_ohm <= 0 or temperature == NOMINAL_C:
        raise WiringError(f"no coefficient from {cold_ohm:g} ohm at {NOMINAL_C:g} C and {hot_ohm:g} ohm at {temperature:g} C")
    return (hot_ohm / cold_ohm - 1) / (temperature - NOMINAL_C)


# LAYOUT

class Layout:
    """The flattened, merged shapes of one cell of a GDS, by layer name."""

    def __init__(self, gds, cell=None, tech=None):
        gds = Path(gds)
        if not gds.is_file():
            raise WiringError(f"no layout {gds}")
        self.tech = tech or Tech()
        self.layout = db.Layout()
        self.layout.read(str(gds))
        if cell is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise WiringError(f"{gds} has {len(tops)} top cells, so the cell must be named")
            self.cell = tops[0]
        else:
            self.cell = self.layout.cell(cell)
            if self.cell is None:
                raise WiringError(f"{gds} has no cell {cell}")
        self.name = f"{gds.name}:{self.cell.name}"
        self.cache = {}

    def region(self, layer):
        if layer not in self.cache:
            try:
                index = self.layout.find_layer(*self.tech.layer(layer))
            except KitError as error:
                raise WiringError(str(error)) from None
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.cache[layer] = region.merged()
        return self.cache[layer]

    def cuts(self, layer):
        """Every cut of a via layer as a box, unmerged."""
        key = ("cuts", layer)
        if key not in self.cache:
            index = self.layout.find_layer(*self.tech.layer(layer))
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.cache[key] = [polygon.bbox() for polygon in region.merged().each()]
        return self.cache[key]


def nm(value):
    return round(value / DBU)


def box_um(left, bottom, right, top):
    return db.Box(nm(min(left, right)), nm(min(bottom, top)), nm(max(left, right)), nm(max(bottom, top)))


# LEGS

@dataclasses.dataclass
class Result:
    label: str
    layer: str
    squares: float  # drawn squares, 0 for cuts
    cuts: int
    ohm: float
    parts: list = dataclasses.field(default_factory=list)


def _mirror(point, flip):
    return (-point[0], point[1]) if flip else point


def _polygon(layout, layer, point):
    """The merged shape of layer under point (nm), or None."""
    probe = db.Region(db.Box(point[0] - 1, point[1] - 1, point[0] + 1, point[1] + 1))
    found = layout.region(layer).interacting(probe)
    return None if found.is_empty() else found


def _width(layout, layer, start, end):
    """Width of the drawn shape across a straight run at its middle, in nm."""
    middle = ((start[0] + end[0]) // 2, (start[1] + end[1]) // 2)
    shape = _polygon(layout, layer, middle)
    if shape is None:
        raise WiringError(f"no {layer} at {middle[0] * DBU:g}, {middle[1] * DBU:g} um")
    reach = nm(SEARCH)
    if start[1] == end[1]:
        line = db.Box(middle[0] - 1, middle[1] - reach, middle[0] + 1, middle[1] + reach)
    else:
        line = db.Box(middle[0] - reach, middle[1] - 1, middle[0] + reach, middle[1] + 1)
    pieces = (shape & db.Region(line)).merged()
    probe = db.Region(db.Box(middle[0] - 1, middle[1] - 1, middle[0] + 1, middle[1] + 1))
    piece = pieces.interacting(probe).bbox()
    return piece.height() if start[1] == end[1] else piece.width()


@dataclasses.dataclass
class Wire:
    """A run along a polyline on one metal. load 'end' carries the whole current to the last point, 'spread'
    gives it off evenly along the run (a third of the squares count)."""

    layer: str
    points: tuple  # ((x, y), ...) in um
    label: str = ""
    load: str = "end"

    def measure(self, layout, kit, flip=False):
        if self.load not in ("end", "spread"):
            raise WiringError(f"{self.label or self.layer}: load {self.load!r}, where 'end' or 'spread' was expected")
        if len(self.points) < 2:
            raise WiringError(f"{self.label or self.layer}: a run needs two points")
        sheet = kit.sheet(self.layer)
        points = [tuple(nm(value) for value in _mirror(point, flip)) for point in self.points]
        shapes = set()
        squares, widths, directions = 0.0, [], []
        for start, end in zip(points, points[1:]):
            if start[0] != end[0] and start[1] != end[1]:
                raise WiringError(f"{self.label}: the run from {start} to {end} nm is not along x or y")
            if start == end:
                raise WiringError(f"{self.label}: a run of no length at {start} nm")
            path = db.Region(db.Path([db.Point(*start), db.Point(*end)], 2))
            if not (path - layout.region(self.layer)).is_empty():
                raise WiringError(f"{self.label}: {self.layer} does not cover the run from "
                                  f"{start[0] * DBU:g}, {start[1] * DBU:g} to {end[0] * DBU:g}, {end[1] * DBU:g} um")
            shapes.add(str(layout.region(self.layer).interacting(path)))
            width = _width(layout, self.layer, start, end)
            widths.append(width)
            directions.append((start[0] == end[0]))
            squares += math.dist(start, end) / width
        if len(shapes) != 1:
            raise WiringError(f"{self.label}: the run crosses {len(shapes)} separate {self.layer} shapes")
        for index in range(1, len(widths)):
            if directions[index] != directions[index - 1] and widths[index] == widths[index - 1]:
                squares -= 1 - BEND_SQUARES
        factor = 1 / 3 if self.load == "spread" else 1.0
        return Result(self.label or self.layer, self.layer, squares, 0, squares * sheet * factor)


@dataclasses.dataclass
class Cuts:
    """The cuts of a via inside a box (um), each covered by the layers that the via joins, in parallel."""

    via: str
    box: tuple  # (left, bottom, right, top) in um
    label: str = ""

    def count(self, layout, kit, flip=False):
        _, lower, upper = kit.via(self.via)
        left, bottom, right, top = self.box
        if flip:
            left, right = -right, -left
        window = box_um(left, bottom, right, top)
        below, above = layout.region(lower), layout.region(upper)
        found = []
        for cut in layout.cuts(CUT_LAYERS.get(self.via, self.via)):
            if not window.contains(cut.center()):
                continue
            piece = db.Region(cut)
            if (piece - below).is_empty() and (piece - above).is_empty():
                found.append(cut)
        return found

    def measure(self, layout, kit, flip=False):
        found = self.count(layout, kit, flip)
        if not found:
            raise WiringError(f"{self.label or self.via}: no {self.via} cut between {kit.via(self.via)[1]} and "
                              f"{kit.via(self.via)[2]} inside {self.box} um")
        return Result(self.label or self.via, self.via, 0.0, len(found), kit.via(self.via)[0] / len(found))


@dataclasses.dataclass
class Comb:
    """A straight metal run fed at start that gives current to taps (the cuts of a via under it) up to end.

    Each tap draws an equal share, or the shares that weights returns for the taps' positions along the run. Each
    stretch between taps counts with the square of the share that still flows in it.
    """

    layer: str
    start: tuple
    end: tuple
    taps: str
    label: str = ""
    weights: object = None  # callable(layout, kit, flip, positions in nm) -> shares

    def positions(self, layout, kit, flip=False):
        start, end = (tuple(nm(value) for value in _mirror(point, flip)) for point in (self.start, self.end))
        along = 0 if start[1] == end[1] else 1
        if start[1 - along] != end[1 - along]:
            raise WiringError(f"{self.label}: a comb runs along x or y")
        width = _width(layout, self.layer, start, end)
        low, high = sorted((start[along], end[along]))
        found = set()
        for cut in layout.cuts(CUT_LAYERS.get(self.taps, self.taps)):
            centre = (cut.center().x, cut.center().y)
            if low <= centre[along] <= high and abs(centre[1 - along] - start[1 - along]) <= width / 2:
                found.add(centre[along])
        found = sorted(found, key=lambda value: abs(value - start[along]))
        return start, end, along, width, found

    def measure(self, layout, kit, flip=False):
        start, end, along, width, found = self.positions(layout, kit, flip)
        if not found:
            raise WiringError(f"{self.label}: no {self.taps} under the {self.layer} run")
        path = db.Region(db.Path([db.Point(*start), db.Point(*end)], 2))
        if not (path - layout.region(self.layer)).is_empty():
            raise WiringError(f"{self.label}: {self.layer} does not cover the run")
        shares = [1 / len(found)] * len(found) if self.weights is None else self.weights(layout, kit, flip, found)
        if len(shares) != len(found) or abs(sum(shares) - 1) > 1e-9:
            raise WiringError(f"{self.label}: shares {shares} for {len(found)} taps")
        sheet = kit.sheet(self.layer)
        ohm, flowing, last = 0.0, 1.0, start[along]
        for position, share in zip(found, shares):
            ohm += sheet * abs(position - last) / width * flowing ** 2
            flowing -= share
            last = position
        squares = abs(found[-1] - start[along]) / width
        return Result(self.label or self.layer, self.layer, squares, 0, ohm)


@dataclasses.dataclass
class Strapped:
    """A comb doubled by a second metal over it, the two tied by a via on every tap. A tie elsewhere, such as one at
    the feed, is left out, on the safe side.

    The two runs share the current in the ratio of their conductances. The upper run's share crosses the ties to
    reach each tap, so the ties add that share squared times one cut, weighted by each tap's share squared.
    """

    lower: Comb
    upper: Comb
    ties: str
    label: str = ""

    def measure(self, layout, kit, flip=False):
        low, high = self.lower.measure(layout, kit, flip), self.upper.measure(layout, kit, flip)
        taps = self.lower.positions(layout, kit, flip)[4]
        tied = Comb(self.upper.layer, self.upper.start, self.upper.end, self.ties).positions(layout, kit, flip)[4]
        missing = set(taps) - set(tied)
        if missing:
            raise WiringError(f"{self.label}: {len(missing)} of its {len(taps)} taps have no {self.ties} tie")
        shares = [1 / len(taps)] * len(taps) if self.lower.weights is None else self.lower.weights(layout, kit, flip, taps)
        upper_share = low.ohm / (low.ohm + high.ohm)
        ties = Result(f"{self.ties} ties", self.ties, 0.0, len(taps),
                      kit.via(self.ties)[0] * upper_share ** 2 * sum(share ** 2 for share in shares))
        return _total(self.label, [low, high, ties], low.ohm * high.ohm / (low.ohm + high.ohm) + ties.ohm)


@dataclasses.dataclass
class Series:
    parts: list
    label: str = ""

    def measure(self, layout, kit, flip=False):
        found = [part.measure(layout, kit, flip) for part in self.parts]
        return _total(self.label, found, sum(result.ohm for result in found))


@dataclasses.dataclass
class Parallel:
    """Conductors that join at both ends."""

    parts: list
    label: str = ""

    def measure(self, layout, kit, flip=False):
        found = [part.measure(layout, kit, flip) for part in self.parts]
        return _total(self.label, found, 1 / sum(1 / result.ohm for result in found))


@dataclasses.dataclass
class Split:
    """Branches that each feed their own load, with the share of the current that each load takes (equal unless
    given). The loss is that of each branch at its share."""

    parts: list
    label: str = ""
    shares: tuple = None

    def measure(self, layout, kit, flip=False):
        shares = self.shares or [1 / len(self.parts)] * len(self.parts)
        if len(shares) != len(self.parts) or abs(sum(shares) - 1) > 1e-9:
            raise WiringError(f"{self.label}: shares {shares} for {len(self.parts)} branches")
        found = [part.measure(layout, kit, flip) for part in self.parts]
        return _total(self.label, found, sum(result.ohm * share ** 2 for result, share in zip(found, shares)))


@dataclasses.dataclass
class Fingers:
    """A finger's own wiring, repeated on each of the straps or contacts that a row's fingers share, with each strap's
    share from the fingers beside it: weights(layout, kit, flip) gives the shares, one a strap."""

    part: object
    weights: object
    label: str = ""

    def measure(self, layout, kit, flip=False):
        one = self.part.measure(layout, kit, flip)
        shares = self.weights(layout, kit, flip)
        if not shares or abs(sum(shares) - 1) > 1e-9:
            raise WiringError(f"{self.label}: strap shares {shares}")
        return _total(self.label, [one], one.ohm * sum(share ** 2 for share in shares))


def _total(label, parts, ohm):
    layers = "/".join(dict.fromkeys(part.layer for part in parts))
    return Result(label, layers, sum(part.squares for part in parts), sum(part.cuts for part in parts), ohm, parts)


def strap_shares(gate_taps, strap_taps):
    """Shares of a row's current in its shared straps: every active finger sends half to the strap on either side.

    gate_taps is a Comb whose taps are the active fingers' gate contacts, strap_taps one whose taps are the straps.
    """
    def weights(layout, kit, flip, straps=None):
        gates = gate_taps.positions(layout, kit, flip)[4]
        straps = straps if straps is not None else strap_taps.positions(layout, kit, flip)[4]
        ordered = sorted(straps)
        shares = dict.fromkeys(ordered, 0.0)
        for gate in gates:
            left = [strap for strap in ordered if strap < gate]
            right = [strap for strap in ordered if strap > gate]
            if not left or not right:
                raise WiringError(f"a gate at {gate * DBU:g} um has no strap on one side")
            shares[left[-1]] += 0.5 / len(gates)
            shares[right[0]] += 0.5 / len(gates)
        return [shares[strap] for strap in straps]
    return weights


# LOSS

def added_fraction(ohm, kind, value, rp_ohm, frequency=FREQUENCY):
    """Conductance that a series R on each side adds to a differential tank, over the tank's own (1 / Rp).

    kind 'C': the branch's capacitance on one side, G = R (w C)^2 a side. kind 'L': the branch's differential
    inductance, G = 2 R / (w L)^2 across the tank. rp_ohm is the tank's differential parallel resistance.
    """
    if ohm < 0 or value <= 0 or rp_ohm <= 0 or frequency <= 0 or not all(map(math.isfinite, (ohm, value, rp_ohm, frequency))):
        raise WiringError(f"can't compare {ohm!r} ohm in series with {value!r} against an Rp of {rp_ohm!r} ohm")
    omega = 2 * math.pi * frequency
    if kind == "C":
        return ohm * (omega * value) ** 2 * rp_ohm / 2
    if kind == "L":
        return 2 * ohm * rp_ohm / (omega * value) ** 2
    raise WiringError(f"a branch is 'C' or 'L', not {kind!r}")


def worse(first, second):
    """The greater of the two sides' resistances, which sets the path's loss."""
    return max(first, second)


def within(fractions, limit=0.02):
    """Whether the added conductances together stay under the limit."""
    return sum(fractions) < limit


# THE VCO

# Points in um of the TP side of build/gds/vco.gds; the pair's come from pair_geometry below. The TN side is its
# mirror about x = 0, and each leg is checked against the drawn shapes on both sides.
FEED_X = -10.0
MARKER_Y = 0.77  # lower edge of the tank spiral's IND marker, where its own model ends
TAP_Y = -19.5  # middle of the tap strip, where the feed meets the varactor and buffer plates
FEED_OVERLAP_Y = -12.0  # TopMetal2 joins the feed below the VDD crossing
GATE_LANDING = (-15.84, -39.71, -13.78, -34.29)  # the coupling capacitor's top plate down to Metal3
GATE_RUN_Y = -37.0
GATE_SPINE_X = -12.27
GATE_SPINE = (-39.41, -34.59)  # the run's edges along the spine
GATE_BARS = (-39.835, -37.255, -36.745, -34.165)  # the Metal2 gate bars of the two rows, the outer ones first
BAR_FIRST_X = -10.725  # the bar's first finger
BAR_END_X = -1.4
VTUNE_TRACKS = (-38.545, -35.455)  # Metal2 VTUNE tracks of the two rows
TRACK_END_X = -11.635
ROW_BARS = {-38.545: (-39.835, -37.255), -35.455: (-36.745, -34.165)}
STRAP_X = (-10.615, -10.325)  # one Metal1 strap between two active fingers
ROW_STRAPS = {-38.545: (-39.525, -37.565), -35.455: (-36.435, -34.475)}  # its extent in each row
VARACTOR_PLATE = (-45.21, -16.01)  # the coupling capacitor's Metal5 plate, left and right
TAP_STRIP = (-21.0, -18.0)
PLATE_TOP_Y = -22.4
TOP_PLATE_X = (-30.61, -16.61)  # middle of the top plate to its edge at the landing


def _gate_bar(y):
    # The bar's Metal3 is the spine's own polygon, so the current reaches the first finger on Metal3 alone; the
    # spine's Via2 onto the Metal2 bar is left out, on the safe side.
    lead = Wire("Metal3", ((GATE_SPINE_X, y), (BAR_FIRST_X, y)), f"Metal3 to the first finger of the bar at {y:g}")
    taps = Strapped(Comb("Metal2", (BAR_FIRST_X, y), (BAR_END_X, y), "Via1", f"Metal2 gate bar at {y:g}"),
                    Comb("Metal3", (BAR_FIRST_X, y), (BAR_END_X, y), "Via1", f"Metal3 over the gate bar at {y:g}"),
                    "Via2", f"gate bar at {y:g}, both metals")
    cuts = Cuts("Via1", (GATE_SPINE_X - 0.2, y - 0.13, BAR_END_X, y + 0.13), f"Via1 on the gate bar at {y:g}")
    parts = [lead, taps, cuts]
    edge = GATE_SPINE[0] if y < GATE_SPINE[0] else GATE_SPINE[1] if y > GATE_SPINE[1] else None
    if edge is not None:
        parts.insert(0, Wire("Metal3", ((GATE_SPINE_X, edge), (GATE_SPINE_X, y)), f"Metal3 spine to the bar at {y:g}"))
    return Series(parts, f"gate bar at {y:g}")


def _vtune_row(y):
    gates = Comb("Metal2", (GATE_SPINE_X, ROW_BARS[y][0]), (BAR_END_X, ROW_BARS[y][0]), "Via1")
    metal2 = Comb("Metal2", (0.0, y), (TRACK_END_X, y), "Via1", f"Metal2 VTUNE track at {y:g}")
    metal2.weights = strap_shares(gates, metal2)
    metal3 = Comb("Metal3", (0.0, y), (TRACK_END_X, y), "Via1", f"Metal3 over the VTUNE track at {y:g}")
    metal3.weights = metal2.weights
    track = Strapped(metal2, metal3, "Via2", f"VTUNE track at {y:g}, both metals")
    strap_x = sum(STRAP_X) / 2
    lower, upper = ROW_STRAPS[y]
    strap = Series([
        Cuts("ContIntActiv", (STRAP_X[0], lower, STRAP_X[1], upper), "contacts of one strap"),
        Split([Wire("Metal1", ((strap_x, y), (strap_x, lower)), "Metal1 strap, lower half", "spread"),
               Wire("Metal1", ((strap_x, y), (strap_x, upper)), "Metal1 strap, upper half", "spread")],
              "Metal1 strap"),
        Cuts("Via1", (STRAP_X[0], y - 0.15, STRAP_X[1], y + 0.15), "Via1 of one strap"),
    ], "one strap")
    return Series([Fingers(strap, lambda layout, kit, flip: metal2.weights(layout, kit, flip, metal2.positions(layout, kit, flip)[4]),
                           f"straps of the row at {y:g}"), track], f"VTUNE row at {y:g}")


@dataclasses.dataclass
class TankPath:
    name: str
    tree: object
    branch: tuple  # ('C', F a side) or ('L', H differential), or None for a common-mode path
    note: str


VARACTOR_SIDE_F = 122.9e-15  # one varactor side in the RF form as single fingers (design review P2)
MIM_F = 28 * 28 * 1.5e-15 + 4 * 28 * 40e-18  # the 28 um cap_cmim, cap_carea and CJSW of the kit's cmim_core
COUPLED_F = 1 / (1 / VARACTOR_SIDE_F + 1 / MIM_F)
TANK_L = 580e-12 + 12.9e-12  # differential, spiral and feeds (sizing note, Loop gain)
PAIR_SIDE_F = 27.3e-15  # a drain node of xcp_pair with the gates on it (sizing note, node capacitance)
TANK_RP = 691.0  # differential, ss_hot at VTUNE 0.25 V (sizing note, Loop gain)


def _um(box):
    return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def pair_geometry():
    """Points in um of the pair's wiring on the TP side, as moorlc/blocks/vco.py draws it from the size table: the
    landing from TopMetal2 down to Metal4, the strap onto the drain spine, the common source's strap, the left
    source spine's Via3 and the Metal2 source tracks that the spine crosses. The pair's paths follow them, so that
    a pair drawn at another size is measured where it lies; every leg is still checked against the GDS."""
    from moorlc.blocks import vco
    from moorlc.cells import SIZES, VCO_SIZES

    try:
        top, parts = vco.draw(SIZES, VCO_SIZES)
        landing, strap = parts["wiring: TP landing"], parts["wiring: TP strap"]
        cs_strap, spine = parts["wiring: CS strap"], parts["wiring: CS via"]
    except (KeyError, ValueError) as error:
        raise WiringError(f"the VCO's generator gives no pair wiring: {error}") from None
    tracks = sorted({shape.region.bbox().center().y * DBU for shape in top.shapes
                     if shape.layer == ("Metal2", "drawing") and shape.net == "CS"
                     and shape.region.bbox().left <= spine.center().x <= shape.region.bbox().right})
    if len(tracks) != 2:
        raise WiringError(f"the pair's left source spine crosses {len(tracks)} Metal2 source tracks, where two rows were expected")
    return {"landing": _um(landing), "strap_y": strap.center().y * DBU, "pair_spine_x": strap.center().x * DBU,
            "cs_strap_y": cs_strap.center().y * DBU, "cs_via3": _um(spine), "cs_spine_x": spine.center().x * DBU,
            "cs_tracks": tuple(tracks)}


def vco_paths(points=None):
    """The tank-side paths of the TP side; points gives the pair's (pair_geometry() by default)."""
    points = points or pair_geometry()
    landing, strap_y, pair_spine_x = points["landing"], points["strap_y"], points["pair_spine_x"]
    cs_strap_y, cs_via3, cs_spine_x, cs_tracks = points["cs_strap_y"], points["cs_via3"], points["cs_spine_x"], points["cs_tracks"]
    feed = Series([
        Wire("TopMetal1", ((FEED_X, MARKER_Y), (FEED_X, FEED_OVERLAP_Y)), "TopMetal1 feed below the spiral"),
        Parallel([Wire("TopMetal1", ((FEED_X, FEED_OVERLAP_Y), (FEED_X, TAP_Y)), "TopMetal1 feed to the tap"),
                  Wire("TopMetal2", ((FEED_X, FEED_OVERLAP_Y), (FEED_X, TAP_Y)), "TopMetal2 feed to the tap")],
                 "feed to the tap, both top metals"),
    ], "feed")
    middle = (VARACTOR_PLATE[0] + VARACTOR_PLATE[1]) / 2
    plate = Series([
        Parallel([Wire("TopMetal1", ((FEED_X, TAP_Y), (VARACTOR_PLATE[1], TAP_Y)), "TopMetal1 tap strip to the plate"),
                  Wire("TopMetal2", ((FEED_X, TAP_Y), (VARACTOR_PLATE[1], TAP_Y)), "TopMetal2 tap strip to the plate")],
                 "tap strip to the plate"),
        Parallel([Wire("TopMetal1", ((VARACTOR_PLATE[1], TAP_Y), (VARACTOR_PLATE[0], TAP_Y)), "TopMetal1 tap strip over the plate", "spread"),
                  Wire("TopMetal2", ((VARACTOR_PLATE[1], TAP_Y), (VARACTOR_PLATE[0], TAP_Y)), "TopMetal2 tap strip over the plate", "spread")],
                 "tap strip over the plate"),
        Cuts("TopVia1", (VARACTOR_PLATE[0], TAP_STRIP[0], VARACTOR_PLATE[1], TAP_STRIP[1]), "TopVia1 from the tap strip"),
        Wire("Metal5", ((middle, TAP_Y), (middle, PLATE_TOP_Y)), "Metal5 strip into the plate"),
    ], "tap to the coupling capacitor")
    gate = Series([
        Wire("TopMetal1", ((TOP_PLATE_X[0], GATE_RUN_Y), (TOP_PLATE_X[1], GATE_RUN_Y)), "TopMetal1 top plate to its edge", "spread"),
        Wire("TopMetal1", ((TOP_PLATE_X[1], GATE_RUN_Y), ((GATE_LANDING[0] + GATE_LANDING[2]) / 2, GATE_RUN_Y)), "TopMetal1 stub"),
        Cuts("TopVia1", GATE_LANDING, "TopVia1 of the landing"),
        Cuts("Via4", GATE_LANDING, "Via4 of the landing"),
        Cuts("Via3", GATE_LANDING, "Via3 of the landing"),
        Wire("Metal3", (((GATE_LANDING[0] + GATE_LANDING[2]) / 2, GATE_RUN_Y), (GATE_SPINE_X, GATE_RUN_Y)), "Metal3 to the gate spine"),
        Split([_gate_bar(y) for y in GATE_BARS], "four gate bars"),
    ], "varactor gates")
    vtune = Split([_vtune_row(y) for y in VTUNE_TRACKS], "VTUNE, two rows")
    landing_x = (landing[0] + landing[2]) / 2
    pair = Series([
        Wire("TopMetal2", ((FEED_X, TAP_Y), (FEED_X, strap_y)), "TopMetal2 down to the pair"),
        Cuts("TopVia2", landing, "TopVia2 of the landing"),
        Cuts("TopVia1", landing, "TopVia1 of the landing"),
        Cuts("Via4", landing, "Via4 of the landing"),
        Wire("Metal4", ((landing_x, strap_y), (landing[2], strap_y), (pair_spine_x, strap_y)), "Metal4 landing and strap"),
        Cuts("Via3", (pair_spine_x - 0.2, strap_y - 0.5, pair_spine_x + 0.2, strap_y + 0.5), "Via3 onto the drain spine"),
    ], "pair's drains and gates, shared part")
    cs = Series([
        Wire("Metal4", ((0.0, cs_strap_y), (cs_spine_x, cs_strap_y)), "Metal4 strap from the axis"),
        Cuts("Via3", cs_via3, "Via3 onto the source spine"),
        Split([Series([Wire("Metal3", ((cs_spine_x, cs_strap_y), (cs_spine_x, y)), f"Metal3 spine to the track at {y:g}"),
                       Cuts("Via2", (cs_spine_x - 0.1, y - 0.1, cs_spine_x + 0.1, y + 0.1), f"Via2 to the track at {y:g}")],
                      f"source track at {y:g}") for y in cs_tracks], "two source tracks"),
    ], "pair's sources, one of two spines")
    return [
        TankPath("feed", feed, ("L", TANK_L), "spiral pin to the tap, in series with the tank inductance"),
        TankPath("plate", plate, ("C", COUPLED_F), "tap to the varactors' coupling capacitor"),
        TankPath("gate", gate, ("C", COUPLED_F), "coupling capacitor's top plate to the varactor gate contacts"),
        TankPath("vtune", vtune, ("C", COUPLED_F), "varactor sources and drains to the middle of the VTUNE tracks"),
        TankPath("pair", pair, ("C", PAIR_SIDE_F), "tap to the pair's drain spine, shared by drains and gates"),
        TankPath("cs", cs, None, "common source to one source spine and its two tracks, the other spine in parallel"),
    ]


def sides(path, layout, kit):
    """(TP Result, TN Result) of one path."""
    return path.tree.measure(layout, kit), path.tree.measure(layout, kit, flip=True)


def measure(gds, cell=None, kit=None, paths=None):
    """[(TankPath, TP Result, TN Result)] of each path."""
    layout = Layout(gds, cell)
    kit = kit or read_itf(kit_root() / ITF)
    return [(path, *sides(path, layout, kit)) for path in paths or vco_paths()]


def _legs(result, depth=0):
    lines = []
    for part in result.parts:
        detail = f"{part.squares:7.2f} sq" if part.squares and not part.parts else f"{part.cuts:4d} cuts" if part.cuts and not part.parts else ""
        lines.append(f"    {'  ' * depth}{part.label:<44} {part.layer:<22} {detail:>10} {part.ohm:8.4f} ohm")
        lines += _legs(part, depth + 1)
    return lines


def table(found, rp_ohm=TANK_RP, frequency=FREQUENCY, detail=False):
    lines = [f"{'path':<7} {'layers':<60} {'squares':>8} {'vias':>5} {'R TP':>8} {'R TN':>8} {'in series with':>16} {'added G':>8}"]
    total = 0.0
    for path, tp, tn in found:
        layers = "/".join(dict.fromkeys(_flat_layers(tp).split("/")))
        if path.branch is None:
            series, added = "common mode", "0"
        else:
            kind, value = path.branch
            fraction = added_fraction(worse(tp.ohm, tn.ohm), kind, value, rp_ohm, frequency)
            total += fraction
            series = f"{value * 1e15:.1f} fF a side" if kind == "C" else f"{value * 1e12:.0f} pH diff."
            added = f"{100 * fraction:.2f}%"
        lines.append(f"{path.name:<7} {layers:<60} {_squares(tp):8.1f} {_cuts(tp):5d} {tp.ohm:8.3f} {tn.ohm:8.3f} {series:>16} {added:>8}")
        if detail:
            lines += _legs(tp)
    lines.append(f"total added conductance {100 * total:.2f} % of 1 / Rp ({rp_ohm:g} ohm differential) at {frequency / 1e9:g} GHz")
    return "\n".join(lines)


def _leaves(result):
    return [result] if not result.parts else [leaf for part in result.parts for leaf in _leaves(part)]


def _flat_layers(result):
    return "/".join(leaf.layer for leaf in _leaves(result))


def _squares(result):
    return sum(leaf.squares for leaf in _leaves(result))


def _cuts(result):
    return sum(leaf.cuts for leaf in _leaves(result))


# SECOND LOOK, KLAYOUT-PEX'S RESISTANCE NETWORK

KPEX_CELL = "varactor_coupled"  # KLayout-PEX 0.6.12 refuses RC mode on the vco, whose IND pin layer (27/2) it can't model
POLY_CONTACT = 15.0  # ohm, the contact from GatPoly to Metal1 in KLayout-PEX's network (Section 2.14, RCM1NPLY)


def read_network(text, source="network"):
    """([(node, node, ohm)], [(name, nets, model)]) of a KLayout-PEX netlist, continuation lines joined."""
    resistors, devices = [], []
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "Rr":
            try:
                value = float(words[3])
            except (IndexError, ValueError):
                raise WiringError(f"{source}: can't read the resistor {line.strip()!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise WiringError(f"{source}: the resistor {words[0]} is {value!r} ohm")
            resistors.append((words[1], words[2], value))
        elif words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], plain[:-1], plain[-1]))
    if not resistors:
        raise WiringError(f"{source} holds no resistor")
    return resistors, devices


def loss_resistance(resistors, inject):
    """P / I^2 of the network with the currents inject ({node: A}, summing to 0) and I the sum of those going in.

    Only the part of the network that holds the first node is solved, and every other node of inject must lie in it.
    """
    if not inject or abs(sum(inject.values())) > 1e-9 * sum(abs(value) for value in inject.values()):
        raise WiringError("the currents into the network must sum to 0")
    nodes = {node: index for index, node in enumerate(dict.fromkeys(node for first, second, _ in resistors for node in (first, second)))}
    missing = [node for node in inject if node not in nodes]
    if missing:
        raise WiringError(f"no resistor reaches {', '.join(missing[:3])}")
    rows = [nodes[first] for first, _, _ in resistors]
    columns = [nodes[second] for _, second, _ in resistors]
    conductances = [1 / ohm for _, _, ohm in resistors]
    size = len(nodes)
    links = coo_matrix((conductances, (rows, columns)), shape=(size, size))
    _, labels = connected_components(links, directed=False)
    part = labels[nodes[next(iter(inject))]]
    apart = [node for node in inject if labels[nodes[node]] != part]
    if apart:
        raise WiringError(f"{', '.join(apart[:3])} is not connected to {next(iter(inject))}")
    inside = numpy.flatnonzero(labels == part)
    local = {int(node): index for index, node in enumerate(inside)}
    entries = {}
    for (first, second), conductance in zip(zip(rows, columns), conductances):
        if first in local:
            a, b = local[first], local[second]
            for key, value in (((a, a), conductance), ((b, b), conductance), ((a, b), -conductance), ((b, a), -conductance)):
                entries[key] = entries.get(key, 0.0) + value
    keys = list(entries)
    system = coo_matrix(([entries[key] for key in keys], ([key[0] for key in keys], [key[1] for key in keys])),
                        shape=(len(inside), len(inside))).tocsc()
    currents = numpy.zeros(len(inside))
    for node, amps in inject.items():
        currents[local[nodes[node]]] += amps
    kept = numpy.arange(1, len(inside))
    voltages = numpy.zeros(len(inside))
    voltages[kept] = spsolve(system[kept][:, kept], currents[kept])
    total = sum(amps for amps in inject.values() if amps > 0)
    return float(voltages @ currents) / total ** 2


def gate_check(resistors, devices, gate_net):
    """Resistance of one side's gate wiring in KLayout-PEX's network: current in evenly over the side's MIM nodes and
    out evenly at the Metal1 end of every gate contact of its varactor fingers (the poly and contact are the model's)."""
    gates = {nets[1] for _, nets, model in devices if model == "sg13_lv_nmos" and nets[1].split(".")[0] == gate_net}
    pads = {second if first in gates else first for first, second, _ in resistors if (first in gates) != (second in gates)}
    contacts = sorted({second if first in pads else first for first, second, ohm in resistors
                       if abs(ohm - POLY_CONTACT) < 1e-9 and (first in pads) != (second in pads)})
    plates = sorted({node for first, second, _ in resistors for node in (first, second)
                     if node.split(".")[0] == gate_net and node.endswith(".MIM")})
    if not gates or not contacts or not plates:
        raise WiringError(f"the network of {gate_net} has {len(gates)} gates, {len(contacts)} gate contacts and {len(plates)} MIM nodes")
    inject = {node: 1 / len(plates) for node in plates}
    for node in contacts:
        inject[node] = inject.get(node, 0.0) - 1 / len(contacts)
    return loss_resistance(resistors, inject), len(gates), len(contacts)


def vtune_check(resistors, devices, gate_nets):
    """Resistance of one side's VTUNE wiring in KLayout-PEX's network: each finger of the first gate net sends half its
    current into its source and half into its drain, and the fingers of the second take it back."""
    counts = [sum(1 for _, nets, model in devices if model == "sg13_lv_nmos" and nets[1].split(".")[0] == net) for net in gate_nets]
    if 0 in counts:
        raise WiringError(f"no varactor finger on {gate_nets[counts.index(0)]}")
    inject = {}
    for _, nets, model in devices:
        net = nets[1].split(".")[0]
        if model != "sg13_lv_nmos" or net not in gate_nets:
            continue
        sign, count = (1, counts[0]) if net == gate_nets[0] else (-1, counts[1])
        for terminal in (nets[0], nets[2]):
            inject[terminal] = inject.get(terminal, 0.0) + sign * 0.5 / count
    return loss_resistance(resistors, inject) / 2, counts


def kpex_rc(build=Path("build"), cell=KPEX_CELL):
    """Path of KLayout-PEX's RC netlist of cell, run in build/pex/wiring_rc with our extraction's technology edits."""
    from moorlc import extract

    python = extract.check_venv(extract.kpex_venv())
    gds, schematic = build / "gds" / f"{cell}.gds", build / "netlist" / f"{cell}.spice"
    for path in (gds, schematic):
        if not path.is_file():
            raise WiringError(f"{path} is missing: run make first")
    folder = (build / "pex" / "wiring_rc").resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    edits = {"sidewall_factor": extract.SIDEWALL_FACTOR, "dropped": extract.DROPPED}
    command = [str(python), "-c", extract.LAUNCHER, json.dumps(extract.device_mappings()), json.dumps(edits), str(folder / "tech.json"),
               "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "RC", "--cache-lvs", "false",
               "--gds", str(gds.resolve()), "--schematic", str(schematic.resolve()), "--cell", cell, "--out-dir", str(folder)]
    with (folder / "kpex.txt").open("w") as log:
        done = subprocess.run(command, cwd=folder, env=os.environ | {"PDK": "ihp-sg13g2"}, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=subprocess.STDOUT, timeout=extract.TIMEOUT)
    netlist = folder / f"{gds.stem}__{cell}" / f"{cell}_k25d_pex_netlist.spice"
    if done.returncode or not netlist.is_file():
        raise WiringError(f"KLayout-PEX in RC mode failed on {cell}, see {folder / 'kpex.txt'}")
    return netlist


def second_look(netlist):
    """Lines of the gate and VTUNE resistances that KLayout-PEX's network gives, for the two varactor sides."""
    resistors, devices = read_network(Path(netlist).read_text(), str(netlist))
    nets = sorted({nets[1].split(".")[0] for _, nets, model in devices if model == "sg13_lv_nmos"} - {"VTUNE"})
    if len(nets) != 2:
        raise WiringError(f"{netlist}: varactor gate nets {nets}, where two were expected")
    lines = []
    for net in nets:
        ohm, gates, contacts = gate_check(resistors, devices, net)
        lines.append(f"KLayout-PEX RC, gate wiring of {net}: {ohm:.4f} ohm ({gates} fingers, {contacts} gate contacts)")
    ohm, counts = vtune_check(resistors, devices, nets)
    lines.append(f"KLayout-PEX RC, VTUNE wiring a side: {ohm:.4f} ohm ({counts[0]} and {counts[1]} fingers)")
    return lines


# STUDY NETLIST

ROOT = Path(__file__).resolve().parent.parent
PAIR_NETS = {"tp", "tn", "cs"}
SIDES = {"tp": "P", "tn": "N", "xvar_gp": "P", "xvar_gn": "N"}
EXPECTED = {"feed": 1, "plate": 2, "gate": 2, "vtune": 2, "pair": 8, "cs": 8}  # instance lines each edit changes


def _renamed(net, suffix):
    return f"{net}_{suffix}"


# The device-side nets that insert_wiring makes, each with the tank node on whose tap side it lies
WIRED_NETS = {**{_renamed(net, suffix): net for net, suffix in (("tp", "feed"), ("tn", "feed"), ("tp", "plate"), ("tn", "plate"),
                                                                  ("xvar_gp", "gate"), ("xvar_gn", "gate"),
                                                                  ("tp", "pair"), ("tn", "pair"), ("cs", "pair"))},
              "vtune_p": "vtune", "vtune_n": "vtune"}


def node(net):
    """The tank node of a net in lower case: a wired device-side net gives the node it is wired to, any other net itself."""
    return WIRED_NETS.get(net.lower(), net.lower())


def strip_wiring(text):
    """The netlist text with the wiring of insert_wiring taken out: its R elements dropped and every wired net on an
    instance line written as its node again."""
    lines = [line for line in text.splitlines() if not line.split()[:1] or not line.split()[0].lower().startswith("rwire_")]
    if len(lines) == len(text.splitlines()):
        raise WiringError("the netlist holds no wiring to take out")
    stripped = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            # Each wired net is its node's name with a suffix, so the node keeps the case that the net was written in
            line = " ".join(word[:len(node(word))] if "=" not in word and word.lower() in WIRED_NETS else word for word in words)
        stripped.append(line)
    left = sorted({word for line in stripped for word in line.split() if word.lower() in WIRED_NETS})
    if left:
        raise WiringError(f"wired nets {', '.join(left)} are left outside the instance lines")
    return "\n".join(stripped) + "\n"


def _edit(text, ohms):
    """(lines, {path: instance lines changed}, {resistor: (net, net, path)}) of the edit of every path in ohms."""
    unknown = set(ohms) - set(EXPECTED)
    if unknown:
        raise WiringError(f"no edit for {', '.join(sorted(unknown))}")
    lines = text.splitlines()
    changed = dict.fromkeys(ohms, 0)
    added = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words if "=" not in word]
        model, nets = plain[-1].lower(), plain[1:-1]
        low = [net.lower() for net in nets]
        new = list(nets)
        if model == "inductor3" and "feed" in ohms and low[0] == "tp" and low[2] == "tn":
            for position in (0, 2):
                new[position] = _renamed(nets[position], "feed")
                added[f"Rwire_feed_{SIDES[low[position]]}"] = (new[position], nets[position], "feed")
            changed["feed"] += 1
        elif model == "cap_cmim" and "plate" in ohms and (low == ["xvar_gp", "tp"] or low == ["xvar_gn", "tn"]):
            new[1] = _renamed(nets[1], "plate")
            added[f"Rwire_plate_{SIDES[low[1]]}"] = (nets[1], new[1], "plate")
            changed["plate"] += 1
        elif model == "sg13_lv_nmos" and low[1] in ("xvar_gp", "xvar_gn"):
            side = SIDES[low[1]]
            if "gate" in ohms:
                new[1] = _renamed(nets[1], "gate")
                added[f"Rwire_gate_{side}"] = (nets[1], new[1], "gate")
                changed["gate"] += 1
            if "vtune" in ohms:
                if low[0] != "vtune" or low[2] != "vtune":
                    raise WiringError(f"{words[0]}: a varactor with its source and drain on {nets[0]} and {nets[2]}")
                new[0] = new[2] = f"{nets[0]}_{side}"
                added[f"Rwire_vtune_{side}"] = (new[0], nets[0], "vtune")
                changed["vtune"] += 1
        elif model == "sg13_lv_nmos" and set(low[:3]) <= PAIR_NETS and len(set(low[:3])) == 3 and {"pair", "cs"} & set(ohms):
            for position in range(3):
                if low[position] in ("tp", "tn") and "pair" in ohms:
                    new[position] = _renamed(nets[position], "pair")
                    added[f"Rwire_pair_{SIDES[low[position]]}"] = (nets[position], new[position], "pair")
                elif low[position] == "cs" and "cs" in ohms:
                    new[position] = _renamed(nets[position], "pair")
                    added["Rwire_cs"] = (new[position], nets[position], "cs")
            for name in {"pair", "cs"} & set(ohms):
                changed[name] += 1
        else:
            continue
        lines[index] = " ".join([words[0], *new, plain[-1], *[word for word in words if "=" in word]])
    return lines, changed, added


def wired_counts(text):
    """{path: instance lines that its edit would change} in a netlist not yet wired."""
    return _edit(text, dict.fromkeys(EXPECTED, 1.0))[1]


def insert_wiring(text, ohms, anchor, coefficients=None):
    """The netlist text with the wiring of each path in ohms ({path: ohm a side}) as plain R elements, written
    before the line that starts with anchor (.ends in a subcircuit, .control in an inlined bench). With
    coefficients ({path: 1/K}), each R carries its path's tc1 about ngspice's nominal 27 C.

    Nets keep their names on the tap side, where the tank's wiring capacitance stays. cs is taken as the resistance
    of one source spine, and the two spines are in parallel.
    """
    coefficients = coefficients or {}
    if set(coefficients) - set(ohms):
        raise WiringError(f"a coefficient without a resistance for {', '.join(sorted(set(coefficients) - set(ohms)))}")
    lines, changed, added = _edit(text, ohms)
    wrong = {name: count for name, count in changed.items() if count != EXPECTED[name]}
    if wrong:
        raise WiringError("the edit changed " + ", ".join(f"{count} instances for {name}, where {EXPECTED[name]} were expected"
                                                          for name, count in wrong.items()))
    anchors = [index for index, line in enumerate(lines) if line.lower().startswith(anchor)]
    if len(anchors) != 1:
        raise WiringError(f"{len(anchors)} lines start with {anchor}, where one was expected")
    resistors = []
    for name, (first, second, path) in sorted(added.items()):
        value = ohms[path] / 2 if path == "cs" else ohms[path]
        resistors.append(f"{name} {first} {second} {value:.6g}" + (f" tc1={coefficients[path]:.4g}" if path in coefficients else ""))
    return "\n".join(lines[:anchors[0]] + resistors + lines[anchors[0]:]) + "\n"


def values(gds, cell=None):
    """({path: ohm at 27 C}, {path: coefficient in 1/K}, {path: why it can't be measured}) of each tank-side path,
    the greater of its two sides."""
    kit = read_itf(kit_root() / ITF)
    hot = heated(kit, HOT_C)
    layout = Layout(gds, cell)
    ohms, coefficients, absent = {}, {}, {}
    for path in vco_paths():
        try:
            cold, warm = (worse(*(result.ohm for result in sides(path, layout, resistances))) for resistances in (kit, hot))
        except WiringError as error:
            absent[path.name] = str(error)
            continue
        ohms[path.name], coefficients[path.name] = cold, path_coefficient(cold, warm)
    return ohms, coefficients, absent


def wire(text, gds, cell):
    """(text, left out) of our extraction's netlist with each tank-side path's resistance at 27 C and its coefficient
    written in. A path whose devices the netlist does not hold is left out, and named, since its resistance would
    end on no device; a path whose devices it holds but whose shapes can't be measured fails."""
    ohms, coefficients, absent = values(gds, cell)
    counts = wired_counts(text)
    held = {name: counts[name] for name in absent if counts[name]}
    if held:
        raise WiringError("; ".join(f"the {name} path can't be measured ({absent[name]}), but the netlist holds "
                                    f"{held[name]} of its devices" for name in held))
    kept = [name for name in ohms if counts[name]]
    wired = insert_wiring(text, {name: ohms[name] for name in kept}, ".ends", {name: coefficients[name] for name in kept})
    return wired, sorted(set(EXPECTED) - set(kept))


def loopgain(name, corner, ohms=None, coefficients=None):
    """{figure: value} of the loop-gain bench on our extraction of the VCO with its own wiring taken out and the
    wiring in ohms inserted (none without ohms)."""
    sys.path.insert(0, str(ROOT))
    from benches import inline_vco, vco_study

    folder = ROOT / "build/study/vco" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    inlined, netlist = folder / "inlined.sp", folder / "vco.spice"
    text = strip_wiring(Path(vco_study.EXTRACTED_VCO).read_text())
    netlist.write_text(insert_wiring(text, ohms, ".ends", coefficients) if ohms else text)
    inline_vco.main(ROOT / "benches/vco_loopgain.sp", netlist, inlined)
    bench = inlined.read_text()
    output = vco_study.ngspice(folder, "\n".join([f"* wiring study {name}", *vco_study.header(corner),
                                                   f".include {ROOT}/build/models/spiral.lib", *bench.splitlines()[1:]]))
    return vco_study.loopgain_figures(output, vco_study.bench_tunes(bench), folder)


def tran(name, corner, ohms=None, coefficients=None, tune=0.25):
    """The tran bench's figures on our extraction with its own wiring taken out and the wiring in ohms inserted
    (none without ohms), at one tuning point."""
    sys.path.insert(0, str(ROOT))
    from benches import vco_study

    edit = (lambda text: insert_wiring(strip_wiring(text), ohms, ".ends", coefficients)) if ohms else strip_wiring
    return vco_study.tran(name, corner, whole=True, tunes=(tune,), edit=edit)[0]


def study(gds, corner="ss_hot", workers=2, scale=1.0, tune=0.25):
    """Loop gain and the tran bench's figures with and without the measured wiring (its resistances times scale),
    and the loop gain with each path alone."""
    ohms, coefficients, absent = values(gds)
    if absent:
        raise WiringError("; ".join(f"the {name} path can't be measured ({why})" for name, why in absent.items()))
    ohms = {name: value * scale for name, value in ohms.items()}
    tag = f"{corner}" + (f"_x{scale:g}" if scale != 1 else "")
    jobs = [("loopgain", "none", lambda: loopgain(f"wiring_loopgain_{tag}_none", corner)),
            ("loopgain", "all", lambda: loopgain(f"wiring_loopgain_{tag}_all", corner, ohms, coefficients))]
    jobs += [("loopgain", name, lambda name=name: loopgain(f"wiring_loopgain_{tag}_{name}", corner, {name: ohms[name]},
                                                          {name: coefficients[name]}))
             for name in ohms]
    jobs += [("tran", "none", lambda: tran(f"wiring_tran_{tag}_none", corner, tune=tune)),
             ("tran", "all", lambda: tran(f"wiring_tran_{tag}_all", corner, ohms, coefficients, tune))]
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: (job[0], job[1], job[2]()), jobs))
    print("wiring a side at 27 C: " + ", ".join(f"{name} {value:.4g} ohm (tc1 {coefficients[name] * 1e6:.0f} ppm/K)"
                                                 for name, value in ohms.items()))
    for kind, name, figures in results:
        print(f"{kind} {corner} {name}: " + ", ".join(f"{key} {value:.5g}" for key, value in figures.items()
                                                       if kind == "loopgain" or key in ("swing_vpk", "f_min_ghz", "startup_ns", "core_ma", "stress_v")))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moorlc.wiring", description="Series resistance of the VCO's tank-side wiring.")
    parser.add_argument("--gds", type=Path, default=Path("build/gds/vco.gds"))
    parser.add_argument("--rp", type=float, default=TANK_RP, help="the tank's differential Rp in ohm")
    parser.add_argument("--detail", action="store_true", help="list every leg of each path")
    parser.add_argument("--study", metavar="CORNER", help="also run the loop-gain and tran benches with and without the wiring")
    parser.add_argument("--scale", type=float, default=1.0, help="the study's resistances times this, for the kit's spread")
    parser.add_argument("--tune", type=float, default=0.25, help="the study's tran point, V on VTUNE")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--kpex", action="store_true", help=f"also run KLayout-PEX in RC mode on {KPEX_CELL} as a second look")
    args = parser.parse_args(argv)
    try:
        print(table(measure(args.gds), args.rp, detail=args.detail))
        if args.kpex:
            print("\n".join(second_look(kpex_rc(args.gds.parent.parent))))
        if args.study:
            study(args.gds, args.study, args.workers, args.scale, args.tune)
    except (WiringError, KitError) as error:
        print(f"moorlc.wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
