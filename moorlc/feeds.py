"""Inductance of the drawn feeds between a spiral's ports and the circuit, from the layout."""

import dataclasses
import math

import klayout.db as db

from moorlc.checks.rf_layout import Flat, LayoutCheckError, band, pin_spans
from moorlc.spiral_model import MU0, THICKNESS, _greenhouse_self, strip_gmd

DEVICES = {"inductor2": "inductor", "inductor3": "inductor3"}  # layout device text: extracted class
ENDS = ("LA", "LB")  # the centre tap LC sits on the supply, where its feed carries no differential current
OPPOSITE = {"bottom": "top", "top": "bottom", "left": "right", "right": "left"}


class FeedError(RuntimeError):
    """The feeds of a layout can't be measured."""


@dataclasses.dataclass
class Run:
    """A feed's straight run on one metal: across span, from the marker edge to the first branch."""

    pin: str
    metal: str
    side: str
    start: int  # nm, along the run's axis
    end: int
    low: int  # nm, across it
    high: int

    @property
    def length(self):
        return abs(self.end - self.start) * 1e-9

    @property
    def width(self):
        return (self.high - self.low) * 1e-9

    @property
    def centre(self):
        return (self.low + self.high) / 2 * 1e-9


def _run(metal, region, side, span, edge, extent, pin):
    """The run of region on this metal across span: its end is the middle of the first branch that leaves
    the column, or the column's far end where nothing branches."""
    column = band(side, span, edge, getattr(extent, side))
    inside = (region & db.Region(column)).merged()
    start = getattr(edge, side)
    touching = inside.interacting(db.Region(band(side, span, edge, getattr(edge, OPPOSITE[side]))).sized(1))
    if touching.is_empty():
        return None
    joined = touching  # merged, so the one piece that reaches the pin
    branches = (region - db.Region(column)).interacting(joined)
    outward = 1 if side in ("top", "right") else -1
    if branches.is_empty():
        box = joined.bbox()
        end = getattr(box, side)
    else:
        centres = [branch.bbox().center() for branch in branches.each()]
        along = [point.y if side in ("bottom", "top") else point.x for point in centres]
        end = min(along, key=lambda value: outward * (value - start))
    low, high = (span.left, span.right) if side in ("bottom", "top") else (span.bottom, span.top)
    return Run(pin, metal, side, start, end, low, high)


def drawn_feeds(source, tech=None):
    """{extracted class: {LA: Run, LB: Run}} of every spiral, the longer run of TopMetal1 and TopMetal2 for each end."""
    try:
        flat = Flat(source, tech)
    except LayoutCheckError as error:
        raise FeedError(str(error)) from None
    extent = flat.cell.bbox()
    pins = flat.region("IND", "pin")
    texts = db.Texts(flat.cell.begin_shapes_rec(flat.index("IND", "text"))) if flat.index("IND", "text") is not None else db.Texts()
    names = db.Texts(flat.cell.begin_shapes_rec(flat.index("TEXT"))) if flat.index("TEXT") is not None else db.Texts()
    found = {}
    for marker in flat.region("IND").each():
        area = db.Region(marker)
        devices = [text.string for text in names.each() if area.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1))).count()]
        classes = {DEVICES[name] for name in devices if name in DEVICES}
        if len(classes) != 1:
            raise FeedError(f"the inductor marker at {marker.bbox()} names {len(classes)} spiral devices")
        model = classes.pop()
        if model in found:
            raise FeedError(f"two spirals of class {model}, whose feeds can't be told apart")
        runs = {}
        for pin in pins.interacting(area).each():
            labels = [text.string for text in texts.each() if db.Region(pin).interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1))).count()]
            if len(labels) != 1:
                raise FeedError(f"the IND pin at {pin.bbox()} carries {len(labels)} texts")
            if labels[0] not in ENDS:
                continue
            side, span = next(iter(pin_spans(marker, db.Region(pin)).items()))
            candidates = [_run(metal, flat.region(metal) - area, side, span, marker.bbox(), extent, labels[0])
                          for metal in ("TopMetal1", "TopMetal2")]
            candidates = [run for run in candidates if run is not None]
            if not candidates:
                raise FeedError(f"no feed leaves the {model}'s pin {labels[0]}")
            runs[labels[0]] = max(candidates, key=lambda run: run.length)
        if set(runs) != set(ENDS):
            raise FeedError(f"the {model} has feeds on {', '.join(sorted(runs)) or 'no pin'}, where both ends need one")
        found[model] = runs
    if not found:
        raise FeedError("the layout has no spiral")
    return found


# INDUCTANCE

def _g(along, distance):
    return along * math.asinh(along / distance) - math.hypot(along, distance)


def filament_mutual(first, second, distance):
    """Mutual inductance of two parallel filaments, each (start, end) along one axis, distance apart."""
    (a0, a1), (b0, b1) = sorted(first), sorted(second)
    return MU0 / (4 * math.pi) * (_g(a1 - b0, distance) - _g(a1 - b1, distance) - _g(a0 - b0, distance) + _g(a0 - b1, distance))


def _span(run):
    return (run.start * 1e-9, run.end * 1e-9)


def feed_inductance(run, other):
    """Series inductance of run, its own less its mutual to the other end's feed, whose current flows back."""
    own = _greenhouse_self(run.length, run.width, THICKNESS[run.metal])
    pitch = abs(run.centre - other.centre)
    mutual = filament_mutual(_span(run), _span(other), strip_gmd(pitch, (run.width + other.width) / 2))
    return own - mutual


def segment_sum(run, other, across=16, deep=6):
    """The same figure by summation over a grid of filaments, across each feed's width and through its thickness."""
    def grid(feed):
        width, thickness = feed.width / across, THICKNESS[feed.metal] / deep
        points = [(feed.low * 1e-9 + (column + 0.5) * width, (row + 0.5) * thickness)
                  for column in range(across) for row in range(deep)]
        return points, width, thickness

    own, width, thickness = grid(run)
    back, _, _ = grid(other)
    total = 0.0
    for first in own:
        for second in own:
            if first == second:
                total += _greenhouse_self(run.length, width, thickness)
            else:
                total += filament_mutual(_span(run), _span(run), math.dist(first, second))
        for second in back:
            total -= filament_mutual(_span(run), _span(other), math.dist(first, second))
    return total / len(own) ** 2


def spiral_feeds(source, tech=None):
    """{extracted class: (lfa, lfb)} in H."""
    return {model: (feed_inductance(runs["LA"], runs["LB"]), feed_inductance(runs["LB"], runs["LA"]))
            for model, runs in drawn_feeds(source, tech).items()}
