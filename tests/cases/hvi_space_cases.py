"""Small layouts for tests/hvi_space.py: hvi_space_cases.py CASE OUT.gds. Sizes in nm."""

import sys

import klayout.db as db

HVI = (75, 20)
DIFF = (65, 20)
TAP = (65, 44)


def draw(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    if case == "empty_top":
        pass
    elif case != "no_hvi":
        # a native's diffusion in its HVI
        box(DIFF, 0, 0, 2000, 420)
        box(HVI, -210, -210, 2210, 630)
    if case == "tap_175":
        box(TAP, -500, -675, 2500, -385)
    elif case == "tap_180":
        box(TAP, -500, -680, 2500, -390)
    elif case in ("tap_175_diff_200", "diff_200_tap_175"):
        # the nearer shape is drawn first in one case and last in the other
        shapes = [(TAP, (-500, -675, 2500, -385)), (DIFF, (-500, 830, 2500, 1130))]
        if case == "diff_200_tap_175":
            shapes.reverse()
        for layer, corners in shapes:
            box(layer, *corners)
    elif case == "no_hvi":
        box(DIFF, 0, 0, 2000, 420)
        box(TAP, -500, -680, 2500, -390)
    elif case == "two_tops":
        box(TAP, -500, -680, 2500, -390)
        other = layout.create_cell("other")
        other.shapes(layout.layer(*TAP)).insert(db.Box(0, 0, 300, 300))
    elif case not in ("no_outside", "empty_top"):
        raise SystemExit(f"hvi_space_cases: no case {case}")
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: hvi_space_cases.py CASE OUT.gds")
    draw(sys.argv[1], sys.argv[2])
