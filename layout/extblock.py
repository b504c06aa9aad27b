"""Adds EXTBlock (111/0) over every rppd of a GDS written by Magic, which leaves it out."""

import sys

import klayout.db as db

POLY = (5, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    for cell in resistors:
        body = cell.bbox_per_layer(poly)
        if body.empty():
            raise SystemExit(f"{path}: {cell.name} has no poly")
        cell.shapes(extblock).insert(body.enlarged(margin, margin))
    layout.write(path)
    return len(resistors)


if __name__ == "__main__":
    for path in sys.argv[1:]:
        add_extblock(path)
