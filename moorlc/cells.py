"""The sign-off cells and the sizes they are drawn with."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from moorlc.blocks import cp, vco
from moorlc.primitives import cmim_array, current_mirror, spiral, varactor_array, xcp_pair
from moorlc.tech import DBU, KitError

# Sizes in um of each sign-off cell; the schematics are written from the same table
SIZES = {
    "xcp_pair": dict(finger_width=3.5, fingers=4, length=0.13, dummies=1),
    "mirror_n": dict(kind="n", finger_width=8.0, fingers=4, ratio=11, length=1.0, dummies=1),
    "mirror_p": dict(kind="p", finger_width=4.0, fingers=4, ratio=2, length=1.0, dummies=1),
    "cmim_array": dict(width=18.2, length=18.2, rows=2, columns=2, dummies=0),
    "varactor_array": dict(finger_width=2.0, fingers=20, rows=2, length=0.13, dummies=1),
    "varactor_coupled": dict(finger_width=2.0, fingers=19, rows=2, length=0.13, dummies=1,
                             coupling=dict(capacitor_width=28.0, capacitor_length=28.0, resistor_width=0.5, resistor_length=40.0)),
    "spiral_tank": dict(width=8.0, space=2.0, outer_diameter=106.0, turns=2),
    "spiral_tail": dict(width=8.0, space=2.0, outer_diameter=170.0, turns=1),
}
# Kit devices that the VCO places beside the cells: buffers (um) and the buffer gates' bias divider (rppd, um)
VCO_SIZES = {
    "buffer": dict(finger_width=1.5, fingers=4, length=0.13, capacitor=8.0),
    "bias": dict(width=0.5, length=40.0, upper=30.0, lower=20.0),
    "varactor_bias": dict(width=0.5, upper=25.0, lower=50.0),
}
# The charge pump (um): two NMOS mirrors share IREF, each diode taking half of it, one sinking at OUT and one
# feeding the PMOS mirror, whose output sources at OUT; switches and UP's inverter of our own devices.
# l 3 and 4 um and the narrow NMOS fingers raise each diode's Vds towards its output's (design review, R18)
CP_SIZES = {
    "sink": dict(kind="n", finger_width=2.0, fingers=4, ratio=4, length=3.0, dummies=1),
    "feed": dict(kind="n", finger_width=2.0, fingers=4, ratio=4, length=3.0, dummies=1),
    "source": dict(kind="p", finger_width=9.0, fingers=12, ratio=1, length=4.0, dummies=1),
    "switch_n": dict(finger_width=5.0, fingers=4, length=0.13),
    "switch_p": dict(finger_width=10.0, fingers=4, length=0.13),
    "inverter_n": dict(finger_width=1.0, fingers=1, length=0.13),
    "inverter_p": dict(finger_width=2.0, fingers=1, length=0.13),
}
GENERATORS = {
    "xcp_pair": xcp_pair.generate,
    "mirror_n": current_mirror.generate,
    "mirror_p": current_mirror.generate,
    "cmim_array": cmim_array.generate,
    "varactor_array": varactor_array.generate,
    "varactor_coupled": varactor_array.generate,
    "spiral_tank": spiral.generate,
    "spiral_tail": spiral.generate,
}
CELLS = {name: (lambda layout, name=name: GENERATORS[name](layout, name, **SIZES[name])) for name in GENERATORS}
CELLS["vco"] = lambda layout: vco.generate(layout, "vco", SIZES, VCO_SIZES)
CELLS["cp"] = lambda layout: cp.generate(layout, "cp", CP_SIZES)


def build(name, path):
    layout = db.Layout()
    layout.dbu = DBU
    CELLS[name](layout)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m moorlc.cells", description="Write sign-off cells as GDS.")
    parser.add_argument("cells", nargs="*", help=f"cells to write (default: all of {', '.join(CELLS)})")
    parser.add_argument("--to", type=Path, default=Path("build/gds"), help="folder for CELL.gds")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"no cell {', '.join(unknown)}")
    try:
        for name in args.cells or CELLS:
            build(name, args.to / f"{name}.gds")
    except (KitError, ValueError) as error:
        print(f"moorlc.cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
