"""Write a PNG of a built GDS with the kit's layer colours: python3 doc/layout_picture.py GDS PNG [WIDTH]."""

import sys
from pathlib import Path

import klayout.lay as lay

from moorlc.tech import LAYER_PROPERTIES, kit_root


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python3 doc/layout_picture.py GDS PNG [WIDTH]", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    width = int(argv[2]) if len(argv) == 3 else 900
    if not source.is_file():
        print(f"layout_picture: no file {source}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(kit_root() / LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height = round(width * bbox.height() / bbox.width())
    view.save_image(str(target), width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
