"""Small layouts for tests/hvi_space.py: hvi_space_cases.py CASE OUT.gds. Sizes in nm."""

import sys

import klayout.db as db

HVI = (75, 20)
DIFF = (65, 20)
TAP = (65, 44)

# a native's diffusion in its HVI, and shapes outside it
NATIVE = [(DIFF, (0, 0, 2000, 420)), (HVI, (-210, -210, 2210, 630))]
TAP_175 = (TAP, (-500, -675, 2500, -385))
TAP_180 = (TAP, (-500, -680, 2500, -390))
DIFF_200 = (DIFF, (-500, 830, 2500, 1130))

CASES = {
    "tap_175": NATIVE + [TAP_175],
    "tap_180": NATIVE + [TAP_180],
    "tap_175_diff_200": NATIVE + [TAP_175, DIFF_200],
    "diff_200_tap_175": NATIVE + [DIFF_200, TAP_175],
    "no_hvi": [NATIVE[0], TAP_180],
    "no_outside": NATIVE,
    "two_tops": NATIVE + [TAP_180],
    "empty_top": [],
}


def draw(case, path):
    if case not in CASES:
        raise SystemExit(f"hvi_space_cases: no case {case}")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case)
    for layer, corners in CASES[case]:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*corners))
    if case == "two_tops":
        layout.create_cell("other").shapes(layout.layer(*TAP)).insert(db.Box(0, 0, 300, 300))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: hvi_space_cases.py CASE OUT.gds")
    draw(sys.argv[1], sys.argv[2])
