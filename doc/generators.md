# Matched-device generators

Every primitive in Renkit is built the same way. A generator turns its arguments into a plan
(the devices, their nets and their places), and the plan is drawn in Magic and written as an
xschem schematic with every device as its own instance. The layout and the schematic therefore
agree device for device, and LVS proves every dummy's connection. There are six generators, one
to a file in `renkit/`: `diffpair`, `mirror`, `pnp_array`, `triode_stack`, `mimcap` and
`guard_ring`. They share a library in `renkit/lib/`, split by what it does.

| file | contents |
|---|---|
| `rules.tcl` | rule values named as in the SKY130 periodic table, the devices drawn, the unit finger's geometry |
| `args.tcl` | argument checks shared by every generator |
| `planner.tcl` | the common-centroid planner and the plan format |
| `draw.tcl` | boxes, port labels, the unit finger and its straps |
| `route.tcl` | rows of fingers with their met2 tracks, met3 trunks and tap ring |

`renkit/renkit.tcl` loads the library and every generator. The plans run in plain tclsh too,
because the schematic writer and the netlist check use them.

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
around the centre and the other its mirror image, and the centre becomes a dummy. When one of
the two is a single unit, it takes the centre and the other group a triple alone. A pair of slots
is handed out only when both of its slots are free, because a triple slot can face a free one
(a 1:15 pair lost a unit of side B until the planner checked this). Every group's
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
row instead. Rows whose channels differ in depth would sit at unequal pitches, which moves the
centroid of a side spread unevenly over the rows (108.8 nm in rk_pair_n8 before this was
mended), so every row moves up with its tracks to the widest pitch found. The geometric checker
(`doc/geometry_checker.md`) proves the centroids, dummies and rings of every cell.

The tap ring is closed on all four sides and is the body port B: an n-tap ring in the n-well for
pfets, and a p-tap ring in the substrate for nfets. Every dummy has its drain, gate and source on
B, and its body is B too. The schematic shows every dummy, so LVS proves that connection.

## Guard rings

`renkit::ring_draw` draws a closed ring around any box, and every generator calls it for its
rings. A ring is a band of tap diffusion with a contact row, li and met1 on top, and the contact
rows stop short of the corners so that the cuts of two sides keep their spacing. There are three
kinds.

| kind | band | well | body it gives |
|---|---|---|---|
| ptap | p-tap in the substrate | none | the substrate |
| ntap | n-tap | n-well over the ring and its inside (0.18 um past the tap) | the n-well |
| dnw | p-tap inside, n-tap outside | deep n-well under the inside, closed by an n-well ring that reaches 0.4 um past the deep n-well's edge and 1.03 um inside it | an isolated p-well |

The dnw ring is what an nfet needs when its body must follow its own source, as in the add and
subtract path (design review, fault 4). Its p-well tap is a net of its own, and the extracted
netlist keeps it apart from the substrate.

The generator `renkit::guard_ring` draws one unit finger inside a ring, so that LVS can prove that
the ring is the device's body. A cell with a ring alone would hold no device, and signoff's LVS
refuses a schematic without one. The ports are D, G and S of the device and the ring's nets (B for
ptap and ntap, PW and NW for dnw). An nfet goes in a ptap or dnw ring and a pfet in an ntap ring,
and any other pairing is refused.

## PNP array

`renkit::pnp_array` draws the 1:8 pnp_05v5 array of the CTAT core from layers, so that Magic
extracts `sky130_fd_pr__pnp_05v5_W3p40L3p40` (or `..._W0p68L0p68` for the small emitter). Each unit
keeps the kit unit's own structure inside its well: a square emitter, an n-well base of 5.17 um
(2.45 um for the small one), because the model's base-collector capacitance is computed from that
size, and an n-tap base ring 0.345 um from the emitter. The units sit at the least well spacing
(1.27 um), a pitch of 6.44 um, with a shared p-tap collector line in every gap. The 5x5 array is

    .  .  .  .  .
    .  2  2  2  .
    .  2  1  2  .
    .  2  2  2  .
    .  .  .  .  .

where D1 (1) is the centre, D2 (2) the eight around it, and every dummy (.) has its emitter on the
base net B. The collector C is the substrate, labelled on the closing p-tap ring. B is a met1 mesh
over the gaps, E1 and E2 run on met2 tracks, and E1, E2 and B each have a met3 trunk across the
array with the label on it. A parent must route over the array on met4 or higher. Emitter sizes
other than the kit's 3.4 and 0.68 um are refused, and so is any ratio other than 1:8.

## MIM cap

`renkit::mimcap` builds a cap_mim_m3_1 from square unit plates on one met3 bottom plate. The count
of plates is the value over one plate's model capacitance, 2 fF/um2 times (w + 0.15 um)^2, rounded
to the nearest whole plate. The default plate is 11.03 um, which the model puts at 0.25 pF, so
0.5 pF is two plates and 1 pF four. Plates are 0.84 um apart (capm.2a) in the grid whose outline is
closest to the asked aspect, and the met3 sheet reaches 0.14 um past them (capm.3). Each plate has
a via3 strip down its middle, and a met4 comb joins the strips. TOP is the met4 and BOT the met3, in
that order, as signoff's LVS expects. Neither DRC deck limits the plate size, and we keep to the 30
um that the kit's own Magic device generator draws. A value under one plate is refused. Other met3
must stay 1.34 um from the plates (capm.11 in Magic's rules).

## Triode stack

`renkit::triode_stack` is R1 of the CTAT core, a resistor that works at the PNP emitter level
(design review, fault 2). A string of native nfet_03v3_nvt units runs from P to M, and a string of
pfet_01v8_lvt units from M to N. The native sits in the substrate inside a p-tap ring (B), and the
pfet string in its own n-well whose n-tap ring is tied to M, its source end. Each string is one
diffusion with a contact column at each end only, and its gates share one poly bar with one
contact (GN, GP). The combined models take the native only at L from 0.5 to 0.908 um, so a longer
native is more units in series, and any other L is refused. The native's thick-oxide layers are
made by Magic when it writes GDS. Magic grows the HVI 0.185 um past the native's diffusion and
widens it to 0.84 um where it would be narrower, as it is across a 0.42 um native. The p-tap ring
keeps 0.37 um (difftap.15b) from the diffusion and 0.18 um (diff/tap.23) from that HVI, and the
pfet's well keeps 0.7 um (hvi.5) from it. The tests write the stack to GDS with Magic and measure
that 0.18 um there. The stack is not a matched group, so it has no dummies. The finger generators
refuse nfet_03v3_nvt, because they space diffusions for thin oxide.

The native's L is 0.55 um in both cells. At 0.9 um its VTH at ss, -40 °C with the source at 0.8 V
is about 0.26 V, which leaves only 0.04 V of overdrive under a gate held at 1.1 V. The pfet's L is
its least, 0.35 um, which has the lowest |VTH| (0.51 V at ss, -40 °C).

## Cells and areas

The cells are listed in `renkit/cells.tcl`. Areas are from `signoff run signoff/renkit.toml` on
the commit that added the geometric checker (figure `CELL.area_um2`), except rk_triode_200k's,
which is from issue 38's run, after its p-tap ring moved 20 nm further from the native.

| cell | device | units | area (um2) |
|---|---|---|---|
| rk_pair_n40 | pfet_01v8_lvt 2/2 | A 1x5 in series, B 8x1 | 227.4 |
| rk_pair_n8 | pfet_01v8_lvt 2/2 | A 1, B 8 | 153.4 |
| rk_pair_n8_narrow | pfet_01v8_lvt 0.42/0.35 | A 1, B 8 | 72.0 |
| rk_mirror_k9_5 | nfet_01v8_lvt 2/1 | 9 out, 5 in | 128.7 |
| rk_mirror_k2 | pfet_01v8 2/1 | 2 out, 1 in | 39.4 |
| rk_mirror_k4_short | nfet_01v8 0.42/0.15 | 4 out, 1 in | 59.9 |
| rk_pnp_1x8 | pnp_05v5 W3p40L3p40 | D1 1, D2 8, 16 dummies | 1025.3 |
| rk_pnp_1x8_small | pnp_05v5 W0p68L0p68 | D1 1, D2 8, 16 dummies | 339.3 |
| rk_triode_50k | nfet_03v3_nvt 0.6/0.55, pfet_01v8_lvt 1.2/0.35 | 2 native, 1 pfet | 18.2 |
| rk_triode_200k | nfet_03v3_nvt 0.42/0.55, pfet_01v8_lvt 0.42/0.35 | 3 native, 2 pfet | 16.8 |
| rk_mim_0p5 | cap_mim_m3_1 11.03 x 11.03 um | 2 plates | 262.2 |
| rk_mim_1p0 | cap_mim_m3_1 11.03 x 11.03 um | 4 plates | 537.3 |
| rk_ring_ptap | nfet_01v8_lvt 2/1 | 1 in a p-tap ring | 10.9 |
| rk_ring_ntap | pfet_01v8_lvt 2/1 | 1 in an n-tap ring | 11.6 |
| rk_ring_dnw | nfet_01v8_lvt 2/1 | 1 in a deep n-well ring | 38.2 |
| rk_stage_pair | pfet_01v8_lvt 4/4 | A 1, B 28 | 986.3 |
| rk_stage_mirror | nfet_01v8_lvt 4/1 | 2 out, 1 in | 58.0 |
| rk_stage_miller | cap_mim_m3_1 12.09 x 12.09 um | 1 plate | 153.0 |
| rk_stage_mirror_cap | cap_mim_m3_1 12.09 x 12.09 um | 1 plate | 153.0 |

The four `rk_stage_*` cells are the PTAT stage's own, at the sizes in `sizing/sizes.tcl`
(the pair's and mirror's areas are from the sign-off runs of `.ci/run` on commit ecf33ed,
after the stage loop's resizing to N = 28, K = 2, the mirror cap's from issue 29's `signoff run
signoff/rk_blocks.toml`, and the 0.3 pF Miller cap's from issue 35's, which gives the same three
other areas). The
narrow pair, the short mirror and the ring cells take the generators through their least W,
their gate-above-row routing and their rings in DRC and LVS. They have no bench. The 200 kohm
stack is smaller than the 50 kohm one because its units are narrower.

## Benches and hand values

The table per corner is in `doc/primitive_benches.md`.

The pair bench holds both drains at VDD/2, sinks 5 nA from each side and compares the gate offset
with n VT ln N. n comes from one pfet_01v8_lvt unit in the same deck, from the slope of VSG
against ln I at the geometric mean of the two sides' unit currents. By hand at tt, 27 °C, with
VT = 25.87 mV and n = 1.847 from that run, n VT ln 40 is 176.2 mV against 182.5 mV simulated, a
ratio of 1.036. For N = 8, 1.735 x 25.87 mV x ln 8 is 93.3 mV against 93.6 mV. The string of five
needs about 6 mV more VSG than a single unit at five times the current, which is most of the 1:40
pair's 3.6 %. The mirror bench forces a current into IN and holds OUT at V(IN). By hand its output
is 9/5 x 200 nA = 360 nA (K = 9/5) and 2 x 20 nA = 40 nA (K = 2), and both came out so at every
corner. A swapped side would give 111 nA and 10 nA. The pfet_01v8 mirror runs at 20 nA, because
at ss, -40 °C its diode input needs 1.0 V of VSG.

The PNP bench runs D1 at 400 nA and each D2 unit at 50 nA, with base and collector at 0 V. By hand
at 27 °C, VT ln 8 is 25.865 mV x 2.0794 = 53.79 mV, and the extracted array gave 54.46 mV, a ratio
of 1.0125. The 1.25 % is the model's, and adds up by hand. The emission coefficient of 1.0009
gives 0.09 %. The recombination current (ISE with NE = 1.64) takes 0.75 % of D1's current and
1.66 % of each D2 unit's, which gives 0.44 %. The reverse Early voltage of 4.3 V gives 0.71 %,
through 1/(1 - VEB/VAR) at the two VEBs. The sum is 1.0128. A copy of the model without VAR and ISE
gave 1.0012. The core's sizing must therefore use the simulated dVEB, not VT ln 8. The 0.68 um
unit's model has an emission coefficient of 1.028, so its dVEB is 3.3 to 4.1 % above VT ln 8 at
every corner, which no bias mends. Its row compares dVEB with n VT ln 8 instead, with n from one
kit unit's slope in the same deck, as the pair bench does (n = 1.040 and a ratio of 1.0004 at tt,
27 °C).

The MIM bench drives TOP with 1 V of AC at 100 kHz and reads the current in the source that holds
BOT, so the wiring's capacitance to the substrate returns through ground and stays out of the
figure. By hand for rk_mim_1p0, four plates of 11.03 um give 4 x 2 fF/um2 x 11.03^2 = 973.3 fF of
area and 4 x 2 fF/um2 x (11.18^2 - 11.03^2) = 26.7 fF of perimeter, 999.9 fF in all, against
1009.1 fF simulated (ratio 1.0092). The other 9.2 fF is the met4 comb over the met3 sheet, which
Magic extracts straight through the capm. For rk_mim_0p5 the hand value is 500.0 fF against
505.3 fF.

The triode bench puts VT ln 8 across P and N, which is R1's real drop in the core, centred on a
common mode swept from 0.45 to 0.8 V. The native's gate is 0.3 V above M (never above VDD) and the
pfet's gate is at VSS. Each half's hand value is its string's L / (W u Cox (VGS - VTH)), with VTH
from a kit device that the bench places at the string's source-end bias, u from the card's u0 and
ute binned for the unit's size, and Cox from toxe. By hand for rk_triode_50k at tt, 27 °C and
0.6 V, the native card (ntvnative_model.8) gives u0 = 0.0777 m2/Vs, u = 0.0790 m2/Vs at 27 °C,
u Cox = 235.0 uA/V2 with toxe = 11.6 nm, and VTH = -0.049 V, so Vov = 0.349 V and two units of
0.6/0.55 um give 22.4 kohm (24.2 kohm simulated). The pfet card (plowvt_model.28) gives
u Cox = 23.97 uA/V2 and |VTH| = 0.285 V, so Vov = 0.316 V and one unit of 1.2/0.35 um gives
38.5 kohm (27.4 kohm simulated). The pfet's mobility rises with field in its card (ua < 0), so
it reads 0.55 to 0.9 of its hand value, and the native 0.85 to 1.3 of its own. The whole stack
reads 51.5 kohm against 60.9 kohm by hand, a ratio of 0.847.

At tt, ff_hot and fs both stacks meet every row over the whole sweep. At ss_cold and sf they do
not. The pfet's gate is at VSS and its source at the common mode, so at ss, -40 °C it is below
threshold under 0.60 V (overdrive -0.074 V at 0.45 V for rk_triode_50k), and at sf under about
0.55 V. A wider pfet does not help, since its overdrive stays negative, and no gate below VSS
exists. Both cells meet the rows from 0.60 to 0.80 V at ss_cold, which is where the emitter sits at
-40 °C. At sf, rk_triode_200k also reads 0.694 and 0.667 of its hand value at 0.75 and 0.80 V,
where the pfet carries most of its resistance. How R1 is biased is the CTAT core's to choose, and
a native-only stack kept an overdrive of at least 0.196 V over the whole sweep in the sizing runs
for these cells.

Three attempts to meet the rows under the same bench law are in `studies/triode/` (kit devices in
plain ngspice, `studies/triode/run.sh`, 171 s). They tried a pfet of 0.42 to 7 um in up to 16
fingers, a pfet length from 0.35 to 4 um with the pfet's share of R1 cut to a few percent, and the
two strings swapped so that the pfet's source sits on P. None is above threshold at 0.45 V at
ss_cold. There the pfet's source is at most 0.45 V + VT ln 8 / 2 = 0.471 V, and the least |VTH|
found is 0.473 V (6.72 um in 16 fingers), so the rows are out of reach at that corner and carry the
three records as `out_of_reach` in `signoff/renkit.toml`. The swapped stack comes closest, meeting
every row from 0.55 V. Note that the kit scales the corner shift of VTH with a device's total W,
so 6.72 um in 16 fingers simulated as one device (with `wnflag=1`) reads 37 mV less |VTH| at ss,
-40 °C and 61 mV less at sf than one 0.42 um finger, which is how Magic extracts each finger.

## Corner crossings

Outside CI every primitive bench ran at every process corner crossed with -40 and 125 °C and 1.1
and 1.3 V, on the extracted layouts (`signoff sim signoff/renkit.toml BENCH ... --corner
tt,ss_cold,ff_hot,sf,fs --at temp=-40,125 --at vdd=1.1,1.3`).

| bench | runs | result |
|---|---|---|
| pair_n40, pair_n8 | 40 | all met; ratio 1.017 to 1.035 (1:40) and 0.997 to 1.004 (1:8) |
| mirror_k9_5, mirror_k2 | 40 | all met, within 1e-8 % of K |
| pnp_1x8 | 20 | all met, 1.0116 to 1.0132 |
| pnp_1x8_small | 20 | all met, 1.0003 to 1.0004 |
| triode_50k | 20 | r_high met (0.64 to 1.06); r_low and in_triode missed at -40 °C for ss and sf, where the pfet's overdrive over the sweep reaches -0.074 and -0.140 V |
| triode_200k | 20 | r_high met (0.73 to 1.28); r_low missed at -40 °C for tt (0.67), ff (0.61), ss and sf; in_triode missed at -40 °C for ss and sf |

The mirror figure says only that the extracted netlist has no systematic error. At -40 °C the
triode stacks' pfet half is weak at every process but fs and ff, which the CTAT core must take into
account. The MIM benches ran at every process corner with the kit's high and low capacitance (a
private configuration whose corners set cap and res), crossed with -40 and 125 °C and 1.1 and
1.3 V. They read 1.143 to 1.145 at high capacitance and 0.884 to 0.886 at low, the kit's own
spread of 2.23 and 1.78 fF/um2 (hand values 1.134 and 0.875 pF for rk_mim_1p0, plus 9.2 fF of
wiring). The MIM rows hold only at nominal capacitance, which is what every locked corner uses.
Mismatch was not simulated.
