# moorlc

moorlc is a set of Python layout generators for RF blocks on IHP SG13G2, proved on a 20 GHz LC VCO for PLL front ends. Every layout is drawn by our own klayout.db code from the kit's devices, every schematic is drawn in xschem with the kit's symbols, and every cell is signed off on its extracted netlist.

## Getting started

```
make        # every layout (build/gds) and netlist (build/netlist) from source
make test   # the tests
```

`signoff run signoff/vco.toml` then judges what was built. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of items that are not met yet. `.ci/run` does all of this from a clean clone and prints that list.

## Cells

| Cell | Generator | Contents |
|---|---|---|
| `xcp_pair` | `moorlc/primitives/xcp_pair.py` | Two cross-coupled sg13_lv_nmos devices (8 fingers of 1.5 um, l 0.13 um each) in two common-centroid rows, one dummy at each row end, substrate guard ring |

The guard ring (`moorlc/primitives/guard_ring.py`) is drawn inside every cell and has no cell of its own. Layer numbers come from the kit's KLayout layer properties and rule values from the kit's DRC deck, both read at run time by `moorlc/tech.py`.

### xcp_pair

| Port | Net |
|---|---|
| DA | drain of device A, gate of device B (Metal3) |
| DB | drain of device B, gate of device A (Metal3) |
| CS | common source (Metal3) |
| VSS | guard ring, dummies and substrate (Metal1) |

Each row reads ABBA repeated, so the two fingers that share a drain belong to one device, and the lower row is the upper one with A and B exchanged. The pair is common-centroid, and the whole cell turns onto itself by 180 degrees with DA and DB exchanged, so the two drains see the same parasitics. That order needs a multiple of 4 fingers per device, so the first cut's 12 um is drawn as 8 fingers of 1.5 um rather than 6 of 2 um. The shorter fingers also bring the gate resistance of each device down to about 0.56 of what 6 fingers of 2 um would give.

## Tools

| Tool | Use |
|---|---|
| Python 3.11 with klayout.db, numpy, scipy and pytest (`requirements.txt`) | generators and tests |
| KLayout 0.30 | the kit's DRC deck |
| xschem, with the kit's `xschemrc` and `sg13g2_pr` symbols | schematics and their netlists |
| ngspice 45, with the kit's `.spiceinit` and corner libraries | benches |
| Magic | extraction inside sign-off |
| `signoff` | sign-off; the project needs it and does not provide it |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`. Every package in `requirements.txt` is served by PyPI, so none stands in for another.
