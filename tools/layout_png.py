"""Writes a small picture of each drawn cell to doc/layout/CELL.png."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
WIDTH = 800


def picture(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0:
        raise ValueError("%s holds no shapes" % gds)

    # Height follows the cell's shape, with room for the margin that zoom_fit leaves.
    height = int(WIDTH * box.height() / box.width() * 1.1) + 40
    height = max(120, min(height, 800))

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    arguments = parser.parse_args()

    folder = ROOT / "doc" / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    for gds in arguments.gds:
        if not gds.is_file():
            sys.exit("no such GDS: %s" % gds)
        png = folder / (gds.stem + ".png")
        picture(gds, png)
        print("%s: %d bytes" % (png.relative_to(ROOT), png.stat().st_size))


if __name__ == "__main__":
    main()
