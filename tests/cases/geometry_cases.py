"""Small wired layouts for the geometric checker's tests: geometry_cases.py CASE OUT.gds"""

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "hvi": (75, 20), "lvid": (81, 60), "pnpid": (82, 44), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20),
}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met3": (70, 5)}

# unit of W 1000 by L 500 nm with 500 nm of source and drain, on a 2000 nm pitch
WIDTH = 1000
LENGTH = 500
SD = 500
PITCH = 2000

# met1 buses below and above the row, by net; the B buses reach into the ring
BELOW = {"DC": -900, "S": -1300, "DA": -1700, "DB": -2100, "B": -2500}
ABOVE = {"GC": 1100, "GA": 1500, "GB": 1900, "B": 2300}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, name, x, y):
        index = self.layout.layer(*TEXTS[layer])
        self.cell.shapes(index).insert(db.Text(name, db.Trans(x, y)))

    def stub(self, x, y, bus):
        """li from a contact at (x, y) to a met1 bus at height bus, joined there by an mcon."""
        self.box("li", x - 85, min(y, bus) - 85, x + 85, max(y, bus) + 85)
        self.square("mcon", x, bus, 85)

    def nfet(self, x, y, nets, native=False, wired=True):
        """An nfet whose gate centre is at (x, y). nets maps S, G and D to a bus net, or with a
        leading = to a name that a label on the terminal's own li gives it."""
        left = x - LENGTH // 2 - SD
        right = x + LENGTH // 2 + SD
        self.box("diff", left, y - WIDTH // 2, right, y + WIDTH // 2)
        self.box("nsdm", left - 125, y - WIDTH // 2 - 125, right + 125, y + WIDTH // 2 + 125)
        self.box("poly", x - LENGTH // 2, y - WIDTH // 2 - 150, x + LENGTH // 2, y + WIDTH // 2 + 600)
        if native:
            self.box("hvi", left - 300, y - WIDTH // 2 - 300, right + 300, y + WIDTH // 2 + 900)
            self.box("lvid", left - 100, y - WIDTH // 2 - 100, right + 100, y + WIDTH // 2 + 700)
        if not wired:
            return
        contacts = {"S": (x - SD, y), "D": (x + SD, y), "G": (x, y + WIDTH // 2 + 375)}
        for pin, (cx, cy) in contacts.items():
            self.square("licon", cx, cy, 85)
            buses = ABOVE if pin == "G" else BELOW
            if nets[pin].startswith("="):
                self.square("li", cx, cy, 150)
                self.text("li", nets[pin][1:], cx, cy)
            else:
                self.stub(cx, cy, buses[nets[pin]])

    def ring(self, kind, left, bottom, right, top, net=None, band=300, gap=None):
        """A tap ring whose inner edge is the box, with li and met1 over each band and a contact
        in each band's middle. gap cuts a slot of that width in the left band's tap."""
        implant = "psdm" if kind == "ptap" else "nsdm"
        sides = [(left - band, bottom - band, left, top + band),
                 (right, bottom - band, right + band, top + band),
                 (left - band, bottom - band, right + band, bottom),
                 (left - band, top, right + band, top + band)]
        for number, (x1, y1, x2, y2) in enumerate(sides):
            if number == 0 and gap is not None:
                middle = (y1 + y2) // 2
                self.box("tap", x1, y1, x2, middle)
                self.box("tap", x1, middle + gap, x2, y2)
            else:
                self.box("tap", x1, y1, x2, y2)
            self.box(implant, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
            self.box("li", x1, y1, x2, y2)
            self.box("met1", x1, y1, x2, y2)
            # contacts a quarter of the way along, clear of a slot in the middle
            cx = x1 + (x2 - x1) // 4 if number > 1 else (x1 + x2) // 2
            cy = y1 + (y2 - y1) // 4 if number < 2 else (y1 + y2) // 2
            self.square("licon", cx, cy, 85)
            self.square("mcon", cx, cy, 85)
        if net:
            self.text("met1", net, (left + right) // 2, top + band // 2)

    def write(self, path):
        self.layout.write(path)


def row(pattern, name, shifts=None, native=False, gate_only_ends=False, loose_dummies=False,
        gap=None):
    """One row in a p-tap ring on B. Units left to right: D a dummy on B, A on GA and DA,
    B on GB and DB, C on GC and DC; every source is on S."""
    drawing = Drawing(name)
    shifts = shifts or {}
    used = set()
    for index, unit in enumerate(pattern):
        dx, dy = shifts.get(index, (0, 0))
        end = index in (0, len(pattern) - 1)
        if unit == "D" and gate_only_ends and end:
            nets = {"S": f"=X{index}", "G": "B", "D": f"=Y{index}"}
        elif unit == "D" and loose_dummies:
            nets = {"S": "=B", "G": "=B", "D": "=B"}
        elif unit == "D":
            nets = {"S": "B", "G": "B", "D": "B"}
        else:
            nets = {"S": "S", "G": "G" + unit, "D": "D" + unit}
        used.update(nets.values())
        drawing.nfet((index + 1) * PITCH + dx, dy, nets, native)

    left = PITCH // 2 - SD
    right = (len(pattern) + 1) * PITCH - PITCH // 2 + SD
    drawing.ring("ptap", left, -2800, right, 2600, "B", gap=gap)
    for buses in (BELOW, ABOVE):
        for net, y in buses.items():
            if net not in used:
                continue
            start = left - 300 if net == "B" else left + 200
            drawing.box("met1", start, y - 100, right - 200, y + 100)
            if net != "B":
                drawing.text("met1", net, right - 300, y)
    return drawing


def pnp_array(name, grid):
    """A 5 x 5 PNP array from a grid of 1 (E1), 2 (E2) and 0 (dummy), inside a collector ring
    on C. The bases join in a met1 mesh on B, and each emitter net runs on met2 lines per row
    to a met3 spine."""
    drawing = Drawing(name)
    pitch = 6000
    spine = {"E1": 4 * pitch + 4500, "E2": -4500}
    for row_index, line in enumerate(grid):
        y = -row_index * pitch
        ends = {}
        for column, unit in enumerate(line):
            x = column * pitch
            drawing.square("nwell", x, y, 2500)
            drawing.square("pnpid", x, y, 2600)
            drawing.square("diff", x, y, 340)
            drawing.square("psdm", x, y, 465)
            drawing.ring("ntap", x - 1000, y - 1000, x + 1000, y + 1000)
            drawing.square("licon", x, y, 85)
            drawing.square("li", x, y, 200)
            drawing.square("mcon", x, y, 85)
            if column < len(line) - 1:
                drawing.box("met1", x + 1300, y - 100, x + pitch - 1300, y + 100)
            if row_index < len(grid) - 1:
                drawing.box("met1", x - 100, y - pitch + 1300, x + 100, y - 1300)
            if unit == 0:
                drawing.square("met1", x, y, 1300)
                continue
            net = f"E{unit}"
            offset = 150 if unit == 1 else -150
            drawing.square("met1", x, y, 300)
            drawing.square("via", x, y + offset, 75)
            ends.setdefault(net, []).append(x)
        for net, xs in ends.items():
            offset = 150 if net == "E1" else -150
            low = min(xs + [spine[net]])
            high = max(xs + [spine[net]])
            drawing.box("met2", low - 100, y + offset - 100, high + 100, y + offset + 100)
            drawing.square("via2", spine[net], y + offset, 75)
    size = pitch * (len(grid) - 1)
    for net, x in spine.items():
        drawing.box("met3", x - 150, -size - 500, x + 150, 500)
        drawing.text("met3", net, x, 0)
    drawing.text("met1", "B", 1500, 0)
    drawing.ring("ptap", -3500, -size - 3500, size + 3500, 3500, "C")
    return drawing


def pnp_grid(moved=False):
    grid = [[0] * 5 for _ in range(5)]
    for row_index in (1, 2, 3):
        for column in (1, 2, 3):
            grid[row_index][column] = 2
    grid[2][2] = 1
    if moved:
        grid[2][3] = 0
        grid[2][4] = 2
    return grid


def unlabelled():
    drawing = Drawing("unlabelled")
    drawing.nfet(2000, 0, {}, wired=False)
    drawing.nfet(4000, 0, {}, wired=False)
    return drawing


CASES = {
    "pair_centred": lambda: row("DABBAD", "pair_centred"),
    "pair_offset_4nm": lambda: row("DABBAD", "pair_offset_4nm", {4: (8, 0)}),
    "pair_offset_6nm": lambda: row("DABBAD", "pair_offset_6nm", {4: (12, 0)}),
    "pair_offset_4nm_swapped": lambda: row("DABBAD", "pair_offset_4nm_swapped", {3: (8, 0)}),
    "pair_offset_6nm_swapped": lambda: row("DABBAD", "pair_offset_6nm_swapped", {3: (12, 0)}),
    "pair_offset_6nm_y": lambda: row("DABBAD", "pair_offset_6nm_y", {4: (0, 12)}),
    "pair_offset_4nm_x_6nm_y": lambda: row("DABBAD", "pair_offset_4nm_x_6nm_y", {4: (8, 12)}),
    "pair_offset_6nm_x_4nm_y": lambda: row("DABBAD", "pair_offset_6nm_x_4nm_y", {4: (12, 8)}),
    "three_sides_4nm": lambda: row("DABCCBAD", "three_sides_4nm", {4: (8, 0)}),
    "three_sides_first_worst": lambda: row("DABCCBAD", "three_sides_first_worst", {1: (12, 0)}),
    "three_sides_last_worst": lambda: row("DABCCBAD", "three_sides_last_worst", {4: (12, 0)}),
    "ring_gap_5nm": lambda: row("DABBAD", "ring_gap_5nm", gap=5),
    "no_right_dummy": lambda: row("DABBA", "no_right_dummy"),
    "no_left_dummy": lambda: row("ABBAD", "no_left_dummy"),
    "native_gate_only_dummies": lambda: row("DABBAD", "native_gate_only_dummies", native=True,
                                            gate_only_ends=True),
    "native_full_dummies": lambda: row("DABBAD", "native_full_dummies", native=True),
    "dummy_terminals_apart": lambda: row("DABBAD", "dummy_terminals_apart", loose_dummies=True),
    "one_side_empty": lambda: row("DBBBBD", "one_side_empty"),
    "single_unit": lambda: row("DAD", "single_unit"),
    "pnp_ring_complete": lambda: pnp_array("pnp_ring_complete", pnp_grid()),
    "pnp_unit_moved": lambda: pnp_array("pnp_unit_moved", pnp_grid(moved=True)),
    "unlabelled": unlabelled,
}


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        print(f"usage: geometry_cases.py CASE OUT.gds (cases: {' '.join(sorted(CASES))})", file=sys.stderr)
        sys.exit(2)
    CASES[sys.argv[1]]().write(sys.argv[2])
