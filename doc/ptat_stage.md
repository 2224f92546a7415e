# PTAT stage

`rk_ptat_stage` is one of the four followers of the PTAT chain. Its output sits above its input
by the offset of a pfet_01v8_lvt pair of ratio N in weak inversion, whose currents a mirror of gain
K holds apart, so the offset is about n(T) (kT/q) ln(N K). Side A of the pair takes IN and carries
K/(K + 1) of the tail current on one unit, and side B takes FB and carries the rest on N units. The
mirror's diode sits on side B and its K units on side A. The first stage's output (DA) drives a
common-source nfet whose drain is cascoded by native nfet_03v3_nvt devices with their gates at
VSS, and a pfet from the bias line loads OUT. A MIM cap from OUT back to DA, through a
nulling element, sets the dominant pole.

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
| pair | `rk_stage_pair` | 1 unit against 28 units, 4/4 um |
| mirror | `rk_stage_mirror` | 2 units against a 1-unit diode, nfet_01v8_lvt 4/1 um |
| tail | pfet_01v8_lvt | 3 units of 4/4 um |
| amplifier | nfet_01v8_lvt | 1 unit of 4/1 um |
| cascode | nfet_03v3_nvt | 2 units of 4/0.6 um, gates at VSS |
| load | pfet_01v8_lvt | 1 unit of 4/4 um |
| Miller cap | `rk_stage_miller` | 0.25 pF |
| nulling element | nfet_01v8_lvt | 1 unit of 1/1 um from DA to the cap, gate on NG |
| its replica | nfet_01v8_lvt | 1 unit of 1/1 um from NG to Y, diode connected |
| DA's level copy | nfet_01v8_lvt | 1/1 um from Y to VSS, diode connected |
| bias copy | pfet_01v8_lvt | 2/7 um from VDD to NG, gate on BIAS |

The bias is 50 nA a unit at 27 °C and must rise as T², so one stage draws 200 nA at 27 °C, and
the nulling element's bias copy about 14 nA more. The stage has no layout yet.

## Compensation

A plain Miller cap cannot hold this stage. The second stage runs on one 50 nA unit, so its gm
(about 1.4 uS) puts the right-half-plane zero below the crossover, and the stage of sizing part 1
had -50 to -61 degrees of phase margin. The cap therefore sits behind a nulling resistance of
about 2 Mohm at 27 °C. That resistance is the channel of an nfet in weak inversion at zero Vds,
VT over its forward current. Its gate (NG) sits one Vgs above Y, which a level device holds at
DA's voltage, and a small pfet copy of the bias line feeds both. The forward current therefore
follows the bias as T², and the resistance falls as 1/T, the way 1/gm of the amplifier does.

The cap is small on purpose. After a supply ramp every stage swings to a rail, and each time DA
crosses its range the cap moves OUT. With 1 pF and 1 Mohm the margins were wide, yet the closed
chain kept relaxing between the rails (`studies/stage_loop/attempts.md`). With 0.25 pF and
2 Mohm it settles in the study deck at every corner. The bias copy's length (7 um) sets the
resistance, and with the earlier N = 15, K = 4 stage the margins peaked sharply near it, so it
must not be changed without rerunning `stage_loop`.

The sizing fit now screens every candidate on the `stage_loop` deck and, of two within 5 ppm/K,
takes the one that drifts less at sf and fs. That moved the stage from N = 15, K = 4 with 4/2 um
pair units to N = 28, K = 2 with 4/4 um units. The first stage can sink at most K times its tail
into DA, now 6 bias units against 20 before, so the kick through the Miller cap is smaller.

| bench | what it runs | rows |
|---|---|---|
| `stage_loop` | each of the four stages at its level in the chain, loop opened at FB by a Middlebrook probe, with the subtract follower and the next stage as its load | `stage_pm` (at least 45 deg), `stage_gm` (at least 10 dB) |
| `stage_step` | stage 1 as a follower, its input stepped by +0.2 V and -0.2 V at 5 us and back at 40 us | `stage_ripple` (at most 1 mV from 80 to 100 us) |
| `chain_step` | the four stages and the add/subtract path with the core and averaging ideal, VDD ramped from 0 in 10 us | `chain_ripple` (at most 2 mV), `chain_started` (at most 5 mV against the operating point) |

The decks are written by `benches/rk_blocks/write_decks.tcl` from `sizing/sizes.tcl`. On the
schematic (`signoff sim signoff/rk_blocks.toml BENCH --schematic`, 30 points each) the least
phase margin is 65.8 degrees (fs, 125 °C, 1.1 V) and the least gain margin 14.0 dB (ss, -40 °C,
1.1 V). After the ±0.2 V steps stage 1 settles to within 1.4 uV, and after the supply ramp the
chain's Vref ripple is at most 0.68 mV and its error at most 1.05 mV (both ss, -40 °C). Every row
is met on the schematic. With the earlier stage (N = 15, K = 4) the chain relaxed at fs, -40 °C,
and the studies trace that to the add/subtract divider, which is weak when cold
(`studies/stage_loop/attempts.md`). The add/subtract path still needs a divider that settles
when cold.

Two things about the benches' operating point. First, signoff starts ngspice with
ngbehavior=hsa, and in that mode gmin and source stepping fail for these decks at several cold
points, where the transient op then lands on a dead state. `signoff/rk_blocks.toml` therefore
unsets ngbehavior for its benches. Second, the closed chain has a second operating point with
every stage off and Vref near 0.29 V. `stage_loop` and `stage_step` hold Vref at 0.612 V (its
value at tt, 27 °C), which moves each stage's input level by a few mV and leaves one operating
point. `chain_step` needs the closed chain, so it follows the operating point down in temperature
from 125 °C, as the sizing decks do, and reads it at the run's temperature.

## Hand checks of the sizing figures

The least headroom margin in the sizing report, 12 mV at stage 3's native cascode (sf, 1.1 V,
70 °C), can be bracketed from the report's node table. At 27 °C OUT of stage 3 sits at 0.338 V
and X at 0.246 V, so the cascode has 92 mV against 3 kT/q of 77.6 mV, a margin of 14.4 mV. At
125 °C it has 0.473 - 0.356 = 117 mV against 102.9 mV, 14.1 mV. The reported 12 mV at 70 °C
lies a little under both ends, as a margin that dips between them would. With the earlier
sizing (N = 15, K = 4) the same check was made on side A of stage 3's pair (13.4 mV).
