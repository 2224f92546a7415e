"""Least space in nm from HVI to diffusion or tap outside it in a GDS: hvi_space.py FILE.gds"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "checks"))

from layers import DRAWN  # noqa: E402


def least_space(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    def region(name):
        index = layout.find_layer(*DRAWN[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    hvi = region("hvi")
    if hvi.is_empty():
        raise ValueError(f"{path} has no HVI")

    # Diffusion that crosses HVI's edge is cut there, and the cut piece is not measured
    outside = (region("diff") + region("tap")).merged() - hvi
    if outside.is_empty():
        raise ValueError(f"{path} has no diffusion or tap outside HVI")
    # pairs up to the cell's diagonal, so none is left out
    box = top.bbox()
    reach = int(((box.width() ** 2 + box.height() ** 2) ** 0.5)) + 1
    pairs = hvi.separation_check(outside, reach, False, db.Metrics.Euclidian)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        raise ValueError(f"{path}: no diffusion or tap outside HVI was measured against it")
    return min(distances) * layout.dbu * 1000


def main(argv):
    if len(argv) != 2:
        print("usage: hvi_space.py FILE.gds", file=sys.stderr)
        return 1
    try:
        least = least_space(argv[1])
    except Exception as error:
        print(f"hvi_space: {error}", file=sys.stderr)
        return 1
    print(f"least {least:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
