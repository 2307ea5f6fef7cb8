# moorlc

moorlc is a set of Python layout generators for RF blocks on IHP SG13G2, proved on a 20 GHz LC VCO for PLL front ends. Every layout is drawn by our own klayout.db code from the kit's devices, every schematic is drawn in xschem with the kit's symbols, and every cell is signed off on its extracted netlist.

## Getting started

```
make        # every layout (build/gds) and netlist (build/netlist) from source
make test   # the tests
```

`make` first installs the Python packages of `requirements.txt` with `python3 -m pip` and KLayout-PEX in a virtual environment of its own, each once. `signoff run signoff/vco.toml` then judges what was built. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of items that are not met yet. `.ci/run` does all of this from a clean clone and prints that list.

## Cells

| Cell | Generator | Contents |
|---|---|---|
| `xcp_pair` | `moorlc/primitives/xcp_pair.py` | Two cross-coupled sg13_lv_nmos devices in the kit's RF form (4 fingers of 3.5 um, l 0.13 um each) in two common-centroid rows, one dummy at each row end, substrate guard ring |
| `mirror_n` | `moorlc/primitives/current_mirror.py` | VCO tail, sg13_lv_nmos 1:11 (32 um to 352 um, l 1 um), common-centroid, end dummies, substrate guard ring |
| `mirror_p` | `moorlc/primitives/current_mirror.py` | PMOS current source, sg13_lv_pmos 1:2 (16 um to 32 um, l 1 um), signed off as a cell of its own (the charge pump draws its own mirrors), common-centroid, end dummies, n-well tap ring |
| `cmim_array` | `moorlc/primitives/cmim_array.py` | Tail shunt, 2 x 2 cap_cmim units of 18.2 x 18.2 um, 2.0 pF |
| `varactor_array` | `moorlc/primitives/varactor_array.py` | Inversion-mode sg13_lv_nmos varactors in the RF form, 80 um a side (l 0.13 um) in two mirrored halves, gates tied to the tank ports, substrate guard ring |
| `varactor_coupled` | `moorlc/primitives/varactor_array.py` | The same array at 76 um a side (38 fingers of 2 um, l 0.13 um), with each half's gates coupled to its tank port through a 1.18 pF cap_cmim (28 x 28 um) and biased from VB through a 20 kOhm rppd |
| `spiral_tank` | `moorlc/primitives/spiral.py` | Tank spiral, kit device inductor3: two octagonal turns on TopMetal2, w 8 um, s 2 um, 106 um across, centre tap, substrate ring 15 um out |
| `spiral_tail` | `moorlc/primitives/spiral.py` | Source spiral, kit device inductor2: one turn, w 8 um, 170 um across, substrate ring 15 um out |
| `vco` | `moorlc/blocks/vco.py` | The VCO laid out whole from the cells above, with the buffers, their coupling capacitors and the bias dividers drawn from kit devices (see VCO below) |

Sizes live in one table, `SIZES` in `moorlc/cells.py`. The schematics of the pair, the mirrors, the varactor arrays and the spirals are written from it by `python -m moorlc.schematic`, and a test fails when a committed schematic differs from what it writes. Rows of gate fingers are drawn by `moorlc/primitives/fingers.py` for the pair, the mirrors and the varactors alike.

The guard ring (`moorlc/primitives/guard_ring.py`) is drawn inside every cell and has no cell of its own. Layer numbers come from the kit's KLayout layer properties and rule values from the kit's DRC deck, both read at run time by `moorlc/tech.py`.

### xcp_pair

| Port | Net |
|---|---|
| DA | drain of device A, gate of device B (Metal3) |
| DB | drain of device B, gate of device A (Metal3) |
| CS | common source (Metal3) |
| VSS | guard ring, dummies and substrate (Metal1) |

Each row reads ABBA repeated, so the two fingers that share a drain belong to one device, and the lower row is the upper one with A and B exchanged. The pair is common-centroid, and the whole cell turns onto itself by 180 degrees with DA and DB exchanged, so the two drains see the same parasitics. That order needs a multiple of 4 fingers per device, so each device is 4 fingers of 3.5 um. In the RF form of the model, wide fingers give more transconductance at 20 GHz than many narrow ones (VCO sizing note).

### mirror_n and mirror_p

| Port | mirror_n | mirror_p |
|---|---|---|
| IN | reference drain and every gate, 200 uA flowing in (Metal3) | reference drain and every gate, 50 uA flowing out (Metal3) |
| OUT | output drain, 2.2 mA (Metal3) | output drain, 100 uA (Metal3) |
| VSS, VDD | VSS: sources, dummies, substrate ring (Metal1) | VDD: sources, dummies, n-well ring (Metal1) |

### cmim_array

| Port | Net |
|---|---|
| TOP | top plates (TopMetal1) |
| BOTTOM | bottom plates (Metal5) |

### varactor_array

| Port | Net |
|---|---|
| VP, VN | gates of each half, to the tank sides (Metal3) |
| VTUNE | sources and drains of both halves, and the dummies (Metal3) |
| VSS | substrate ring (Metal1) |

`varactor_coupled` has the ports VP, VN (bottom plates of the coupling capacitors, Metal5), VTUNE (Metal3), VB (bias of both gate nodes through the resistors, Metal1) and VSS (Metal1), in that order.

The tank's current reaches every varactor finger through the gate bars and the VTUNE tracks, so each of these Metal2 runs carries Metal3 over it, tied by a Via2 on every finger and joined to its Metal3 spine. In the VCO this holds the gate path to 1.16 ohm a side, where one Via2 a bar gave 5.5 ohm (VCO sizing note, Resize for margin).

### spiral_tank and spiral_tail

| Port | Net |
|---|---|
| LA, LB | ends of the spiral (TopMetal2 feeds) |
| LC | centre tap, `spiral_tank` only (TopMetal2) |
| VSS | substrate ring (Metal1) |

Magic cannot extract an inductor, so sign-off simulates these two cells on our own extraction, `build/pex/CELL.spice`, written by `moorlc/extract.py` through KLayout-PEX, with the lumped model `build/models/spiral.lib` from `moorlc/spiral_model.py`. The model's subcircuits hold each terminal's oxide and substrate network with `pre_layout=1`, the default, so a schematic counts the spiral's capacitance. Our extraction writes `pre_layout=0` on each spiral and the same network beside it.

## VCO

`xschem/vco.sch` places the cells above with the buffers and their bias, and is written by `python -m moorlc.schematic` from the same size table. `moorlc/blocks/vco.py` lays the VCO out whole from the cells' generators (`build/gds/vco.gds`), with the tank spiral on top and the varactors, the pair and the source spiral down its axis. The sizing, the layout, the figures at the five corners and the studies behind them are in `doc/vco.md`.

Sign-off simulates the VCO on our own extraction, `build/pex/vco.spice` (`moorlc/extract.py`, with `pre_layout=0`, the RF form, the kit's cap_cmim, the kit's sidewall coefficient and the drawn feed inductance of `moorlc/feeds.py`; fingers in parallel are written as one device with their count in `m`, each finger a device of its own, ng=1). In the VCO it writes each tank-side path's series resistance, which `python3 -m moorlc.wiring` counts from the drawn shapes and the kit's sheet and via resistances (`--study CORNER` runs the loop-gain and tran benches with and without it). `python3 -m moorlc.finger_study` gives C and Q at 20 GHz of the pair, a buffer and a varactor side in each finger description of the kit's model. `python3 -m moorlc.node_capacitance CELL` compares its port nodes with Magic's, and `moorlc/field2d.py` is the field solution that its sidewall coupling is tested against.

`python3 -m moorlc.checks.rf_layout build/gds/vco.gds` is the own layout check of the `layout` bench. It prints `unguarded_mos`, the MOS gates that the innermost closed tap ring around them does not guard, and `keepout_um`, the least distance from an inductor's turns to any shape that is neither the inductor's nor its feeds'. It fails on a layout without an inductor marker. With `--gates-only` it prints `unguarded_mos` alone, for a block without an inductor such as the charge pump, and then fails on a layout that has one.

The pair, the varactor fingers and the buffers are placed with the kit's RF symbol (`sg13_lv_rf_nmos`), so every netlist that sign-off simulates gives them `rfmode=1`, the model's non-quasi-static form with its gate and bulk networks. The quasi-static form has no channel loss at 20 GHz.

| Port | Function |
|---|---|
| VDD | 1.2 V supply, tank centre tap, bias dividers |
| VSS | ground and substrate |
| VTUNE | varactor sources and drains, 0 to 1.2 V |
| IBIAS | 200 uA into the tail mirror |
| OUTP, OUTN | open drains of the buffers, for 50 ohm through bias tees off chip |

## Benches

| Bench | Deck | Figures |
|---|---|---|
| `tran` | `benches/vco_tran.sp` | the specification's tran rows, by `moorlc/measure.py`, at VTUNE 0, 0.25 and 1.2 V; the six-point long form is `benches/vco_tran_long.sp` |
| `loopgain` | `benches/vco_loopgain.sp`, with the vco inlined by `benches/inline_vco.py` | gm, common-source voltage, core current and loop gain |
| `mirror`, `varactor`, `varactor_tran`, `spiral_ac` | `benches/` | the primitives' figures, by `moorlc/characterise.py` where they are computed |
| `layout` | command `python3 -m moorlc.checks.rf_layout build/gds/vco.gds` | unguarded_mos and keepout_um, from the drawn layout alone |
| `noise` | `benches/vco_noise.sp`, post script `python3 -m moorlc.noise` | G, Q, F, swing, L(1 MHz) and FOM (Leeson, tank and pair noise only) at VTUNE 0, 0.25 and 1.2 V |
| `cp` | `benches/cp_match.sp`, post script `python3 -m moorlc.cp_match` | the charge pump's UP and DN currents and mismatch_pct at OUT 0.6 V, in its four input states |
| `cp_layout` | command `python3 -m moorlc.checks.rf_layout --gates-only build/gds/cp.gds` | the charge pump's unguarded_mos |

`python3 -m moorlc.varactor` prints C and Q of one varactor finger at 20 GHz against VTUNE in both forms of the model, with the hand bounds. `make primitive-benches`, `make mirror-study` and `python3 benches/vco_study.py allowance|width|extracted|extracted_bare|startup|whole|describe|loopgain|growth` run the studies outside CI; `startup` sweeps the pair's width on our extraction of the whole VCO, `whole` runs the six tuning points on it at the five corners, `describe` runs it with the fingers written in the kit's other descriptions at the band's binding corners, and `loopgain` runs the loop-gain bench on it (`build/benches/vco_loopgain_extracted.sp`). `python3 benches/vco_isf.py CORNER` measures the impulse sensitivity function of the extracted VCO at VTUNE 0.25 V and prints L(1 MHz) from it beside the noise bench's figure; it needs the noise bench's folder of that corner from `signoff run`, and takes about 12 minutes of CPU a corner.

Outside CI, `make cp-study` prints the charge pump's operating points at OUT 0.6 V and `make cp-long` sweeps OUT from 0.2 to 1.0 V and integrates the charge of a 100 ps overlap of UP and DN. `signoff sim signoff/crossings.toml tran cp --corner ff_hot_low,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs --samples 0` runs both blocks at the crossings of transistors and passives, and `signoff sim signoff/vco_mismatch.toml tran --corner ss_cold,ss_hot --samples 10` runs the VCO's tran rows over mismatch samples. `make schematic-band` runs the tran bench on the VCO's schematic at the five corners, and `make datasheets` writes `doc/datasheet_vco.md` and `doc/datasheet_cp.md` with their plots from those runs and sign-off's `spec/values.csv`.

Sign-off plants three faults, each a patch under `tests/faults/` applied to a copy: `guard_ring_deleted` (caught by spec:guard_ring), `varactor_cut` (spec:tuning_range) and `xcp_half_width`, whose command `python3 benches/vco_study.py check ss_hot` fails when the run misses any tran row of the specification at ss_hot.

## Use as a library

The generators can be called from Python at sizes of one's own. The example below draws an NMOS mirror of 1:3, with a reference of four fingers of 2 um at l 0.5 um, and writes its layout to `build/gds/mirror_n3.gds` and its schematic to `xschem/mirror_n3.sch`. The schematic goes into `xschem/` because the Makefile's netlist rule reads it from there. Run it from the repository's root, for example as `PYTHONPATH=. python3 example.py`. A generator raises `ValueError` on sizes it cannot draw, such as a reference that is not a multiple of 4 fingers.

```python
from pathlib import Path

import klayout.db as db

from moorlc import schematic
from moorlc.primitives import current_mirror
from moorlc.tech import DBU

name = "mirror_n3"
sizes = dict(kind="n", finger_width=2.0, fingers=4, ratio=3, length=0.5, dummies=1)

# Layout
layout = db.Layout()
layout.dbu = DBU
current_mirror.generate(layout, name, **sizes)
Path("build/gds").mkdir(parents=True, exist_ok=True)
layout.write(f"build/gds/{name}.gds")

# Schematic
Path("xschem").mkdir(exist_ok=True)
devices = schematic.mirror(**sizes)
Path(f"xschem/{name}.sch").write_text(schematic.text("NMOS mirror, 1:3", devices, ["IN", "OUT", "VSS"]))
```

The cell has the ports of `mirror_n` (IN and OUT on Metal3, VSS on the ring). xschem netlists the schematic with the kit's `xschemrc`, by the Makefile rule of the sign-off cells:

```
make build/netlist/mirror_n3.spice
```

Sign-off reads a configuration that lists the cell in `[library] cells` and gives its ports in a `[[cell]]`, for example `signoff/mirror_n3.toml`:

```toml
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["mirror_n3"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "mirror_n3"
ports = "IN OUT VSS"
```

DRC and LVS of the cell are then run by

```
signoff run signoff/mirror_n3.toml --only drc,lvs
```

Each check prints PASS or FAIL on a line of its own. Because `--only` leaves the other checks out, the last line is `SIGNOFF PARTIAL`, which is no sign-off. We ran these steps on the example with the configuration kept outside the repository. DRC found no violation, and LVS matched 6 devices and the 3 ports in the configuration's order. `tests/test_readme_example.py` runs the example's code block in an empty folder.

## Tools

| Tool | Use |
|---|---|
| Python 3.11 with klayout.db, numpy, scipy and pytest (`requirements.txt`) | generators, the layout check and tests |
| KLayout 0.30 | the kit's DRC deck; `make layout-picture` writes `doc/vco_layout.png` with the klayout module |
| xschem, with the kit's `xschemrc` and `sg13g2_pr` symbols | schematics and their netlists |
| ngspice 45, with the kit's `.spiceinit` and corner libraries | benches |
| Magic | extraction inside sign-off |
| KLayout-PEX 0.6.12 (`requirements-kpex.txt`), in a Python 3.12 virtual environment under `${XDG_CACHE_HOME:-$HOME/.cache}/moorlc/kpex` that `make` creates | our own extraction of the spiral cells |
| `signoff` | sign-off; the project needs it and does not provide it |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`. Every package in `requirements.txt` is served by PyPI, so none stands in for another.
