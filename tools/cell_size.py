#!/usr/bin/env python3
"""Width, height and area of each GDS top cell's bounding box, in um, as a table row a cell.

The bounding box takes in every layer of the GDS, implants that Magic grows on writing included, so its area is the
figure that signoff prints as CELL.area_um2.
"""

import sys
from pathlib import Path

import klayout.db as db


def size(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"cell_size: {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"cell_size: {path} is not a readable GDS: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"cell_size: {path} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty():
        raise SystemExit(f"cell_size: {path} is empty")
    return tops[0].name, box.width(), box.height()


def main(paths):
    if not paths:
        raise SystemExit("usage: cell_size.py GDS...")
    print("| cell | width (um) | height (um) | area (um2) |")
    print("|---|---|---|---|")
    for path in paths:
        name, width, height = size(path)
        print(f"| {name} | {width:.3f} | {height:.3f} | {width * height:.3f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
