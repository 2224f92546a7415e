# Geometric checker

Extraction and LVS say nothing about where a unit sits, so a matched group can pass both with
its centroid off, a row without its end dummy or a guard ring left open. The geometric checker in
`checks/` proves those three things from the GDS that Magic writes for each cell. It is KLayout
Python, run with `$PYTHON_EXE`:

    make check-geometry

The target writes `build/gds/CELL.gds` for every cell in the `[library]` table of
`signoff/renkit.toml` (building the layout first where a generator changed) and runs
`checks/geometry.py` on all of them. CI runs it as part of `make`, and the two planted layout
faults of `signoff/renkit.toml` run it on a patched copy of the project.

## How groups are found

The checker never reads a list from the generator. It traces nets through the drawn layers
(diffusion, tap, poly, li, met1 to met5, the MIM plate, n-well and deep n-well) and names them
from the cell's labels. Transistors are extracted per flavour from the gate markers (lvtn, hvtp,
hvi and the native's LVID), and each PNP unit is a p+ emitter in an n-well under the PNP marker.

| what | rule |
|---|---|
| dummy | a transistor with all four terminals on one net, or a PNP whose emitter is on its base |
| candidate units | the other devices, sorted by flavour, W and L |
| pair | units of one size joined through their sources and drains, with two or more gate nets; the sides are the gate nets |
| mirror | units with one gate net and a source net that is a port, shared by all; the sides are the other terminal's nets (IN and OUT) |
| PNP group | units on one base; the sides are the emitter nets |
| not a group | a single device, or a string whose shared node is no port (the triode stack's native string) |

A candidate whose units all share gate, source and drain is reported as a group with one side
empty. A label that names several pieces that are not connected is an error of its own, and the
pieces count as different nets, so a dummy whose terminals only carry the rail's name is no
dummy.

## What is proved

For every group:

- **Centroid.** The centroid of each side is the area-weighted mean of its units' gate (or
  emitter) centroids, each taken from the shape's edges, so a gate that is not a rectangle counts
  right too. The sides must agree within 5 nm in x and in y. With three or more sides the
  worst pair is reported.
- **Dummies.** Every row that holds a unit of the group (units of the group's size whose gate
  boxes overlap in y) must end at both sides in a dummy whose terminals are on a port. Anywhere
  in the cell, a transistor with only its gate on its body fails, which is the native dummy of
  design review fault 8.
- **Guard ring.** Every unit and every device in the group's rows must lie in a hole of a tap
  polygon on its own body net: an n-tap on the n-well for pfets, a p-tap for nfets and for the
  PNP's collector. Where a device sees no closed ring, the checker reports where the space around
  it leaks out of the ring's bounding box.
- **PNP array.** Every PNP unit also lies in its own closed base ring, and the dummies fill the
  whole ring of grid places around the active core (16 around the 3 x 3 core of a 1:8 array).

Cells that hold no matched group by design are named in the Makefile's `NO_GROUP` (the triode
stacks, the MIM caps and the three ring cells). For them the checker proves the rings of every
device and the half-tied rule, and it fails if it finds a group after all. Every other cell must
hold a group. A missing or unreadable GDS, a cell with no labels, a cell with no group and a
group with one side empty all fail.

## Output

One line per cell and group with every figure, then one `FAIL` line per fault, then the cell's
verdict. The last line counts the cells. The exit status is 0 when every cell passes, 1 when a
proof fails and 2 when an input cannot be read.

    rk_pnp_1x8 E1/E2: pnp_05v5_W3p40L3p40 3.400/3.400 um, E1 1, E2 8; centroid E2 - E1 dx 0.0 nm dy 0.0 nm; ring closed (p-tap on C); base rings closed; 16 dummies around a 3 x 3 core: pass

Every primitive cell passed with offsets of 0.0 nm in x and y, rings closed on their body nets and
dummies at every row end (`make check-geometry` on the commit that added the checker).

## What it found

The first run failed two cells. In rk_pair_n8 the three rows sat at y = 1.330, 4.445 and
7.270 um, so the pitch was 3.115 um below the middle row and 2.825 um above it, because the router
sized each channel to its own row's tracks. With GA's unit in the middle row and GB's eight units
spread 3, 2 and 3 over the rows, the B centroid is (3 x 1.330 + 2 x 4.445 + 3 x 7.270) / 8 =
4.336 um by hand, 108.75 nm below GA, and the checker printed dy -108.8 nm. rk_mirror_k4_short
was off by 105 nm in the same way. The router now moves each row and its tracks up to the widest
row pitch, which makes every pitch equal. rk_pair_n8 grew from 149.0 to 153.4 um2 and
rk_mirror_k4_short from 57.4 to 59.9 um2, and the other cells are unchanged.

## Planted faults

| fault | patch | what the checker says |
|---|---|---|
| pnp_off_centroid | the D2 unit right of D1 moves one pitch out onto the dummy ring | `off centroid: E2 - E1 dx 805.0 nm` (one pitch of 6.44 um over eight units), and the dummy ring broken |
| ring_segment_removed | every tap band loses its left side | `ring open: gap on the left side` for every cell with a ring |

The PNP patch moves the unit in the plan, so the schematic still equals the layout's devices.
`signoff run signoff/renkit.toml --only lvs` on a patched copy passed all 30 items, so only the
checker sees this fault. The ring patch also fails LVS there, because the body label of a ring
sits on its left side.

## Limits

- Rows run along x. A generator that stacks fingers in columns would need the row rule turned.
- A device counts as ringed when its gate centre lies in a hole of the tap ring. A device that
  straddles the ring itself would pass.
- The deep n-well ring is checked only as the p-well's own p-tap ring. That the n-well ring cuts
  the p-well off from the substrate shows only in the p-well's net (PW rather than the
  substrate's).
- Sides are split by net alone. A group whose sides differ in W or L is two groups of one side
  each.

## Tests

`tests/t_geometry.tcl` runs the checker on small wired layouts that
`tests/cases/geometry_cases.py` writes: centroid offsets of 4 and 6 nm in x, in y and with the
sides swapped; a ring with a 5 nm slot; a row without its left or its right dummy; native dummies
with only their gates on B and with all terminals on B; dummies whose terminals carry B but are
not connected; a PNP array whole and with one unit moved; a one-sided group, a cell with no
group, a group under `--no-group`; and a missing, a garbled and an unlabelled GDS. One case
compares the printed offset with the hand value from the drawn gate centres (x = 4000 and
10008 nm for GA, 6000 and 8000 nm for GB, so -4 nm). Two more compare the shape centroid with
hand values for an L (385.714, 185.714 nm) and for a square with a hole (524.725 nm).
