# Matched-device generators

Every matched group in Renkit is built the same way. A generator turns its arguments into a plan
(the units, their nets and their places in a grid), and the plan is drawn in Magic and written
as an xschem schematic. The pair and the mirror are the first two generators, and the PNP array,
triode stack, MIM cap and rings will follow the same pattern.

## The unit finger

A unit is one transistor on its own diffusion island, with the gate vertical and its contact above
the diffusion. The source contact column is on the left and the drain column on the right, so
current flows the same way in every unit of a cell. Both sides of a pair use one unit W and L,
which keeps them in one model bin. Geometry comes from the rules named in `renkit/renkit.tcl`.

| quantity | value | from |
|---|---|---|
| gate edge to diffusion edge | 0.265 um | licon.11 + licon.1 + licon.5a |
| unit pitch in x | L + 0.80 um | two extensions and difftap.3 |
| gate contact above diffusion | 0.235 um | licon.9 + psdm.5a, which is wider than licon.14 |
| met2 track pitch | 0.42 um | via2 with its met2 enclosure, then m2.2 |
| met3 trunk pitch | 0.63 um | via2 cut with m3.4 on both sides, then m3.2 |

## Common centroid

The planner (`renkit::plan_grid`) gives each group point-symmetric pairs of slots, innermost
first, picking for each pair the group that touches itself least. A group with an odd count
takes the centre. When two groups are odd, as in K = 9/5, one takes a zero-sum triple of slots
around the centre and the other its mirror image, and the centre becomes a dummy. Every group's
centroid therefore lands exactly on the array centre in both axes. A group of four or more units
is spread over at least two rows. Every row ends in a dummy on each side, and any empty slot is a
dummy too. Here is the 1:40 pair (side A is one string of five units, side B eight units), top row
first:

    .  B  A  B  B
    A  B  A  B  A
    B  B  A  B  .

## Routing

Source and drain columns are met1 over the contact rows. Where L is at least 0.56 um the gate
strap also runs down over the channel, so every net of a row lands on met2 tracks that run over
the row itself. Nets whose spans do not overlap share a track, and tracks beyond those that fit
over the row go in a channel below it. Each port, and each net that spans rows, gets a met3
trunk over the middle of the array, where the port label sits. The dummy rail's tracks run to the
left side of the tap ring. With L under 0.56 um the gates use tracks in a channel above their
row instead.

The tap ring is closed on all four sides and is the body port B: an n-tap ring in the n-well for
pfets, and a p-tap ring in the substrate for nfets. Every dummy has its drain, gate and source on
B, and its body is B too. The schematic shows every dummy, so LVS proves that connection.

## Cells and areas

The cells are listed in `renkit/cells.tcl`. Areas are those of the last `signoff run
signoff/renkit.toml` in `.ci/run` (figure `CELL.area_um2`).

| cell | device | units | area (um2) |
|---|---|---|---|
| rk_pair_n40 | pfet_01v8_lvt 2/2 | A 1x5 in series, B 8x1 | 227.4 |
| rk_pair_n8 | pfet_01v8_lvt 2/2 | A 1, B 8 | 149.0 |
| rk_pair_n8_narrow | pfet_01v8_lvt 0.42/0.35 | A 1, B 8 | 72.0 |
| rk_mirror_k9_5 | nfet_01v8_lvt 2/1 | 9 out, 5 in | 128.7 |
| rk_mirror_k2 | pfet_01v8 2/1 | 2 out, 1 in | 39.4 |
| rk_mirror_k4_short | nfet_01v8 0.42/0.15 | 4 out, 1 in | 57.4 |

The narrow pair and the short mirror are there to take the generator through its least W and its
gate-above-row routing in DRC and LVS. They have no bench.

## Benches and hand values

The pair bench holds both drains at VDD/2, sinks 5 nA from each side and compares the gate offset
with n VT ln N. n comes from one pfet_01v8_lvt unit in the same deck, from the slope of VSG
against ln I at the geometric mean of the two sides' unit currents. By hand at tt, 27 °C, with
VT = 25.87 mV and n = 1.847 from that run, n VT ln 40 is 176.2 mV against 182.5 mV simulated, a
ratio of 1.036. For N = 8, 1.735 x 25.87 mV x ln 8 is 93.3 mV against 93.6 mV. The string of five
needs about 6 mV more VSG than a single unit at five times the current, which is most of the 1:40
pair's 3.6 %. The mirror bench forces a current into IN and holds OUT at V(IN). By hand its output
is 9/5 x 200 nA = 360 nA (K = 9/5) and 2 x 20 nA = 40 nA (K = 2), and both came out so at every
corner. A swapped side would give 111 nA and 10 nA. The pfet_01v8 mirror runs at 20 nA, because
at ss, -40 °C its diode input needs 1.0 V of VSG. The table per corner is in
`doc/primitive_benches.md`.

## Corner crossings

Outside CI the four benches ran at every process corner crossed with -40 and 125 °C and 1.1 and
1.3 V (`signoff sim signoff/renkit.toml pair_n40 pair_n8 mirror_k9_5 mirror_k2 --corner
tt,ss_cold,ff_hot,sf,fs --at temp=-40,125 --at vdd=1.1,1.3`, on the extracted layouts). All 80
runs met their rows. The 1:40 pair's ratio ranged from 1.017 to 1.035 and the 1:8 pair's from
0.997 to 1.004. Both mirrors stayed within 1e-8 % of K, which says only that the extracted
netlist has no systematic error. Mismatch was not simulated. There are no MIM corners yet, since
no cell has a MIM cap.
