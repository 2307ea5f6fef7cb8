"""The sign-off cells and the sizes they are drawn with."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from moorlc.primitives import xcp_pair
from moorlc.tech import DBU, KitError

CELLS = {
    "xcp_pair": lambda layout: xcp_pair.generate(layout, "xcp_pair", finger_width=1.5, fingers=8, length=0.13, dummies=1),
}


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
