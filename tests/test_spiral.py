import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import labels, new_layout, placed_labels, region
from moorlc.cells import SIZES
from moorlc.primitives import spiral
from moorlc.tech import DBU, kit_root

ROOT = Path(__file__).resolve().parents[1]
TANK, TAIL = SIZES["spiral_tank"], SIZES["spiral_tail"]
SHAPES = [TANK, TAIL,
          dict(width=2.0, space=2.0, outer_diameter=60.0, turns=1),
          dict(width=5.0, space=3.0, outer_diameter=120.0, turns=2),
          dict(width=10.0, space=2.5, outer_diameter=150.0, turns=2),
          dict(width=8.0, space=2.0, outer_diameter=110.0, turns=2)]
RING = ["Activ", "pSD", "Metal1"]
MARKED = ["IND", ("PWell", "block"), ("TopMetal2", "nofill"), ("Activ", "nofill")]


def build(**sizes):
    layout = new_layout()
    return layout, spiral.generate(layout, "spiral", **sizes)


def name(sizes):
    return "w{width:g}_s{space:g}_d{outer_diameter:g}_n{turns}".format(**sizes)


def centre(tech, cell, sizes):
    """Centre of the octagon in nm: on the axis of the cell, half the outer diameter under the top of the turns."""
    box = cell.bbox()
    return (box.left + box.right) // 2, region(tech, cell, "TopMetal2").bbox().top - tech.nm(sizes["outer_diameter"]) // 2


def turns_only(tech, cell, sizes):
    """TopMetal2 and TopMetal1 of the turns, without the feeds below the octagon."""
    x, y = centre(tech, cell, sizes)
    half = tech.nm(sizes["outer_diameter"]) // 2
    octagon = db.Region(db.Box(x - half, y - half, x + half, y + half))
    return ((region(tech, cell, "TopMetal2") + region(tech, cell, "TopMetal1")) & octagon).merged()


def deck_measure(tech, cell):
    """w, s, d (nm) and nr_r of the one inductor in cell, measured as the kit's LVS deck does (calc_ind_params)."""
    metal2, metal1 = region(tech, cell, "TopMetal2"), region(tech, cell, "TopMetal1")
    marker, pins = region(tech, cell, "IND"), region(tech, cell, "IND", "pin")
    core = ((metal2 + metal1) & marker).merged()
    ports = (pins & core).interacting(marker.edges())
    longest = max(edge.length() for edge in marker.edges().each())
    measured = (metal2 & core).merged()
    widths = [pair.distance() for pair in measured.width_check(longest, metrics=db.Metrics.Projection, min_projection=10).each()]
    spaces = [pair.distance() for pair in measured.space_check(longest, metrics=db.Metrics.Projection).each()]
    width, space, turns = min(value for value in widths if value), min(spaces), measured.count()
    extent = core.extents().edges()
    across = extent.not_interacting(extent.interacting(ports)).length()
    return width, space, across - 2 * (turns - 1) * space - 2 * turns * width, turns


def intervals(found, horizontal):
    """Sorted (low, high) spans of the polygons of found along x (horizontal) or y."""
    spans = [(box.left, box.right) if horizontal else (box.bottom, box.top) for box in (polygon.bbox() for polygon in found.each())]
    return sorted(spans)


# GEOMETRY

@pytest.mark.parametrize("sizes", SHAPES, ids=name)
def test_deck_diameter_is_the_inner_width_across_flats(tech, sizes):
    layout, inductor = build(**sizes)
    width, space, diameter, turns = deck_measure(tech, inductor.cell)
    assert (width, space, turns) == (tech.nm(sizes["width"]), tech.nm(sizes["space"]), sizes["turns"])
    assert diameter == tech.nm(spiral.deck_diameter(**sizes))
    assert inductor.device["d"] == pytest.approx(diameter * DBU, abs=1e-6)
    # The innermost turn's inner flats, found on the line through the centre
    x, y = centre(tech, inductor.cell, sizes)
    line = turns_only(tech, inductor.cell, sizes) & db.Region(db.Box(x - 10**6, y - 5, x + 10**6, y + 5))
    spans = intervals(line, True)
    assert spans[len(spans) // 2][0] - spans[len(spans) // 2 - 1][1] == diameter


@pytest.mark.parametrize("sizes", SHAPES, ids=name)
def test_spiral_mirrors_onto_itself(tech, sizes):
    layout, inductor = build(**sizes)
    cell = inductor.cell
    box = cell.bbox()
    flip = db.Trans(db.Trans.M90, db.Vector(box.left + box.right, 0))
    metal = region(tech, cell, "TopMetal2") + region(tech, cell, "TopMetal1")
    assert (metal.transformed(flip) ^ metal).merged().is_empty()
    for layer in RING + MARKED + [("IND", "pin")]:
        drawn = region(tech, cell, *layer) if isinstance(layer, tuple) else region(tech, cell, layer)
        assert not drawn.is_empty() and (drawn.transformed(flip) ^ drawn).is_empty(), layer
    # Only the crossing swaps TopMetal2 and TopMetal1
    crossing = db.Region(turns_only(tech, cell, sizes).bbox()) & db.Region(region(tech, cell, "TopMetal1").bbox())
    outside = region(tech, cell, "TopMetal2") - db.Region(crossing.bbox())
    assert (outside.transformed(flip) ^ outside).is_empty()
    at = {text.string: text.position() for text in labels(tech, cell, "TopMetal2")}
    assert flip * at["LA"] == at["LB"]
    if sizes["turns"] == 2:
        assert flip * at["LC"] == at["LC"]


@pytest.mark.parametrize("sizes", SHAPES, ids=name)
def test_turns_sit_where_the_sizes_say(tech, sizes):
    layout, inductor = build(**sizes)
    cell = inductor.cell
    w, s, half = tech.nm(sizes["width"]), tech.nm(sizes["space"]), tech.nm(sizes["outer_diameter"]) // 2
    x, y = centre(tech, cell, sizes)
    turns = turns_only(tech, cell, sizes)
    assert turns.bbox() == db.Box(x - half, y - half, x + half, y + half)

    across = intervals(turns & db.Region(db.Box(x - 10**6, y - 5, x + 10**6, y + 5)), True)
    expected = []
    for turn in range(sizes["turns"]):
        edge = half - turn * (w + s)
        expected += [(x - edge, x - edge + w), (x + edge - w, x + edge)]
    assert across == sorted(expected)

    # Regular octagons: each vertical flat is the outer width across flats times tan(22.5 degrees)
    for turn in range(sizes["turns"]):
        edge = half - turn * (w + s)
        probe = db.Region(db.Box(x + edge - 5, y - 10**6, x + edge, y + 10**6))
        (low, high), = [(low, high) for low, high in intervals(turns & probe, False) if low < y < high]
        assert high - low == pytest.approx(2 * edge * math.tan(math.pi / 8), abs=30)

    # Every width and space holds along the diagonals too
    metal2 = region(tech, cell, "TopMetal2")
    assert metal2.width_check(w).is_empty() and metal2.space_check(s).is_empty()


@pytest.mark.parametrize("sizes", SHAPES, ids=name)
def test_crossing_sits_on_the_axis_between_the_top_tracks(tech, sizes):
    layout, inductor = build(**sizes)
    cell = inductor.cell
    w, s, half = tech.nm(sizes["width"]), tech.nm(sizes["space"]), tech.nm(sizes["outer_diameter"]) // 2
    x, y = centre(tech, cell, sizes)
    octagon = db.Region(db.Box(x - half, y - half, x + half, y + half))
    underpass = region(tech, cell, "TopMetal1") & octagon
    vias = region(tech, cell, "TopVia2") & octagon
    metal2 = region(tech, cell, "TopMetal2")
    if sizes["turns"] == 1:
        assert underpass.is_empty() and vias.is_empty() and region(tech, cell, "TopMetal1").is_empty()
        assert metal2.count() == 1
        return
    assert underpass.count() == 1
    box = underpass.bbox()
    assert box.left + box.right == 2 * x
    assert (box.bottom, box.top) == (y + half - 2 * w - s, y + half)
    # Vias land the underpass on the outer track right of the axis and on the inner track left of it
    right, left = vias & db.Region(db.Box(x, y, x + half, y + half)), vias & db.Region(db.Box(x - half, y, x, y + half))
    assert right.count() == left.count() > 0
    assert right.bbox().bottom > y + half - w and left.bbox().top < y + half - w - s
    assert (right - underpass).is_empty() and (left - underpass).is_empty() and (vias - metal2).is_empty()

    # Outer-left half, bridge and inner turn are one TopMetal2 piece with LA and LC; the outer-right half carries LB
    pieces = {}
    for text in labels(tech, cell, "TopMetal2"):
        pieces[text.string] = metal2.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1, 1)))
        assert pieces[text.string].count() == 1
    assert (pieces["LA"] ^ pieces["LC"]).is_empty() and not (pieces["LA"] ^ pieces["LB"]).is_empty()
    assert metal2.count() == 2
    for port in ("LA", "LB"):
        assert not (vias & underpass & pieces[port]).is_empty()


# PORTS AND RING

@pytest.mark.parametrize("sizes", [TANK, TAIL], ids=name)
def test_labels_sit_on_their_own_metal(tech, sizes):
    layout, inductor = build(**sizes)
    cell = inductor.cell
    found = placed_labels(tech, cell, ("Metal1", "TopMetal2"))
    assert sorted(text.string for text, _ in found) == sorted(spiral.PORTS[sizes["turns"]])
    assert {text.string: metal for text, metal in found}["VSS"] == "Metal1"
    # Ports at the cell edge, and IND pins on the marker edge, each named by an IND text
    bottom = cell.bbox().bottom
    for text, metal in found:
        if metal == "TopMetal2":
            assert text.position().y - bottom < tech.nm(sizes["width"])
    marker, pins = region(tech, cell, "IND"), region(tech, cell, "IND", "pin")
    assert pins.count() == sizes["turns"] + 1 and pins.interacting(marker.edges()).count() == pins.count()
    names = sorted(text.string for text in labels(tech, cell, "IND"))
    assert names == sorted(port for port in spiral.PORTS[sizes["turns"]] if port != "VSS")
    for text in labels(tech, cell, "IND"):
        assert pins.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))).count() == 1
    device, = db.Texts(cell.shapes(layout.find_layer(*tech.layer("TEXT")))).each()
    assert device.string == spiral.DEVICES[sizes["turns"]] and marker.bbox().contains(device.position())


@pytest.mark.parametrize("sizes", [TANK, TAIL, dict(TANK, keepout=20.0)], ids=lambda sizes: f"{name(sizes)}_k{sizes.get('keepout', 15)}")
def test_ring_is_closed_and_keeps_out(tech, sizes):
    layout, inductor = build(**sizes)
    cell = inductor.cell
    keepout = tech.nm(sizes.get("keepout", 15.0))
    turns = turns_only(tech, cell, sizes)
    marker = region(tech, cell, "IND")
    for layer in RING:
        ring = region(tech, cell, layer)
        polygons = list(ring.each())
        assert len(polygons) == 1 and polygons[0].holes() == 1, layer
        assert ring.interacting(db.Region(turns.bbox().enlarged(keepout - 1, keepout - 1))).is_empty(), layer
        assert (ring & marker).is_empty(), layer
    assert (db.Region(turns.bbox().enlarged(keepout, keepout)) ^ marker).is_empty()
    # Feeds cross over the ring to the cell edge
    feeds = region(tech, cell, "TopMetal2") - turns
    assert feeds.count() == sizes["turns"] + 1
    assert all(feed.bbox().bottom == cell.bbox().bottom for feed in feeds.each())


# SIZES

@pytest.mark.parametrize("sizes, message", [
    ({"width": 1.99}, "TM2.a"),
    ({"space": 1.9}, "TM2.b"),
    ({"width": 8.002}, "grid"),
    ({"width": 8.005}, "grid"),
    ({"space": 2.005}, "grid"),
    ({"outer_diameter": 111.005}, "grid"),
    ({"outer_diameter": "111"}, "number"),
    ({"turns": 3}, "inductor3"),
    ({"turns": 0}, "at least 1"),
    ({"turns": 2.0}, "whole number"),
    ({"outer_diameter": 70.0}, "at least 83.62"),
    ({"outer_diameter": 50.0, "turns": 1}, "at least 59.48"),
    ({"ring_width": 0.29}, "Cnt.c"),
    ({"keepout": 5.0}, "keepout"),
])
def test_bad_sizes_write_nothing(sizes, message):
    layout = new_layout()
    with pytest.raises(ValueError, match=message):
        spiral.generate(layout, "spiral", **{**TANK, **sizes})
    assert layout.cells() == 0


def test_least_diameter_is_exact(tech):
    for turns in (1, 2):
        least = spiral.least_diameter(tech, 8.0, 2.0, turns)
        build(width=8.0, space=2.0, outer_diameter=least, turns=turns)
        with pytest.raises(ValueError, match="too small"):
            build(width=8.0, space=2.0, outer_diameter=round(least - 0.01, 2), turns=turns)


# KIT LVS DECK

def deck_netlist(cell, folder):
    """The committed schematic netlisted in its symbols' lvs_format, the form that the kit's deck reads."""
    environment = os.environ | {"PDK": "ihp-sg13g2"}
    rcfile = kit_root() / "libs.tech/xschem/xschemrc"
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl",
                           "set top_is_subckt 1; set lvs_netlist 1; set undo_type memory", "-o", str(folder),
                           str(ROOT / "xschem" / f"{cell}.sch")], cwd=folder, env=environment, capture_output=True, text=True)
    netlist = folder / f"{cell}.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    return netlist


@pytest.mark.parametrize("cell, model, pins", [("spiral_tank", "inductor3", "LA LC LB VSS"), ("spiral_tail", "inductor", "LA LB VSS")])
def test_kit_deck_matches_the_schematic(tech, tmp_path, cell, model, pins):
    layout = new_layout()
    inductor = spiral.generate(layout, cell, **SIZES[cell])
    layout.write(str(tmp_path / f"{cell}.gds"))
    netlist = deck_netlist(cell, tmp_path)
    deck = kit_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    done = subprocess.run([sys.executable, str(deck), f"--layout={tmp_path / cell}.gds", f"--netlist={netlist}",
                           f"--topcell={cell}", f"--run_dir={tmp_path / 'lvs'}"], capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert "Netlists match" in log, log[-3000:]
    extracted = (tmp_path / "lvs" / f"{cell}_extracted.cir").read_text()
    line, = [line for line in extracted.splitlines() if f" {model} " in line]
    assert line.split(f" {model} ")[0].split()[1:] == pins.split()
    found = dict(re.findall(r"(\w+)=([\d.]+)", line))
    device = inductor.device
    assert [float(found[key]) for key in ("w", "s", "d")] == [device["w"], device["s"], device["d"]]
    assert int(found["nr_r"]) == device["nr_r"]
