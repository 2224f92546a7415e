# PTAT stage

`rk_ptat_stage` is one of the four followers of the PTAT chain. Its output sits above its input
by the offset of a pfet_01v8_lvt pair of ratio N in weak inversion, whose currents a mirror of gain
K holds apart, so the offset is about n(T) (kT/q) ln(N K). Side A of the pair takes IN and carries
K/(K + 1) of the tail current on one unit, and side B takes FB and carries the rest on N units. The
mirror's diode sits on side B and its K units on side A. The first stage's output (DA) drives a
common-source nfet whose drain is cascoded by native nfet_03v3_nvt devices with their gates at
VSS, and a pfet from the bias line loads OUT. A MIM cap from DA to OUT sets the dominant pole.

The native's negative Vgs is what lets the cascode work with its gate on VSS. It holds the
amplifier's drain (X) at 3 kT/q or more with no bias line, and the first stage's drains stay at
the mirror's level, which the pair needs at fs, 125 °C. On the mirror's output instead, as the
plan first suggested, the same native leaves the chain up to 91 mV short of headroom (the sizing
report, section "The native's place, the add/subtract bodies and the bias law").

| port | direction | function |
|---|---|---|
| VDD | supply | 1.1 to 1.3 V |
| VSS | supply | ground, the native gates and the mirror |
| IN | input | the pair's side A |
| FB | input | the pair's side B; the top ties it to OUT |
| OUT | output | IN plus the stage's offset |
| BIAS | input | gate line of the tail and load pfets (one unit is 4/4 um) |

OUT and FB are separate ports so that the loop-gain bench can open the loop between them. The
pair's well is its common source (port B of `rk_stage_pair` on S), which keeps the offset off
the supply.

## Sizes

The sizes come from the sizing study and live in `sizing/sizes.tcl`, which `sizing/run.tcl`
writes. The cell table (`renkit/cells.tcl`) makes the stage's three primitive cells from it, and
`xschem/write_stage.tcl` writes `xschem/rk_ptat_stage.sch` from it, so a new sizing run flows
into the layouts and the schematic with `make views`. The test `tests/t_stage_schematic.tcl`
holds the exported stage netlist, with its cells, equal to the netlist the study simulated.

| part | cell or device | size |
|---|---|---|
| pair | `rk_stage_pair` | 1 unit against 15 units, 4/2 um |
| mirror | `rk_stage_mirror` | 4 units against a 1-unit diode, nfet_01v8_lvt 4/1 um |
| tail | pfet_01v8_lvt | 5 units of 4/4 um |
| amplifier | nfet_01v8_lvt | 1 unit of 4/1 um |
| cascode | nfet_03v3_nvt | 2 units of 4/0.6 um, gates at VSS |
| load | pfet_01v8_lvt | 1 unit of 4/4 um |
| Miller cap | `rk_stage_miller` | 0.5 pF |

The bias is 50 nA a unit at 27 °C and must rise as T², so one stage draws 300 nA at 27 °C. The
stage has no layout and no bench of its own yet. The Miller cap's value is a placeholder until
the loop-gain bench sizes it.

## Hand checks of the sizing figures

Two kinds of figure in the sizing report have no numpy re-check, so we worked one of each by
hand from the report's own tables. The least headroom margin, 13 mV at side A of stage 3's pair
(fs, 1.1 V), follows from the node table at 27 °C: the common source at 0.481 V less DA at
0.390 V is 91 mV, and 3 kT/q at 300 K is 77.6 mV, so 13.4 mV. A stage's current at ff, 125 °C,
1.3 V is six bias units (five tail, one load) of 50 nA times (398.15/300.15)², which is 528 nA.
The report reads 550 to 557 nA, about 5 % more, because the tail and load pfets sit at a far
larger Vds than the bias diode they copy.
