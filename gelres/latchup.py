"""Latch-up spacing of the drawn cells: every part of N+ active in the substrate lies
within 20 um of a substrate tie.

Usage: python3 -m gelres.latchup GDS [GDS ...]. Exit 1 if any part lies further, and
2 if a file can't be read.
"""

import os
import sys

import klayout.db as kdb

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
REACH_UM = 20.0

# sizing mode close to a circle, so a tie reaches as far along a diagonal as along an axis
ROUND = 5


class LayoutError(Exception):
    pass


def read_top(path):
    if not os.path.exists(path):
        raise LayoutError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells")
    return layout, tops[0]


def far_parts(path, reach_um=REACH_UM):
    """Boxes (um) of the N+ active outside NWell that lie beyond reach of every tie."""
    layout, top = read_top(path)

    def region(layer):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    active, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    if active.is_empty():
        raise LayoutError(f"{path}: no active area")
    ties = (active & psd) - nwell
    n_active = (active - psd) - nwell
    reach = round(reach_um / layout.dbu)
    far = n_active - ties.sized(reach, reach, ROUND)
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in far.each()]
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def main(paths):
    if not paths:
        print("usage: python3 -m gelres.latchup GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            parts = far_parts(path)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        name = os.path.basename(path)
        for x1, y1, x2, y2 in parts:
            print(f"{name}: N+ active over {REACH_UM:g} um from a tie at "
                  f"({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
            status = 1
        if not parts:
            print(f"{name}: every N+ active part within {REACH_UM:g} um of a tie")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
