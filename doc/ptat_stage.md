# PTAT stage

`rk_ptat_stage` is one of the four followers of the PTAT chain. Its output sits above its input
by the offset of a pfet_01v8_lvt pair of ratio N in weak inversion, whose currents a mirror of gain
K holds apart, so the offset is about n(T) (kT/q) ln(N K). Side A of the pair takes IN and carries
K/(K + 1) of the tail current on one unit, and side B takes FB and carries the rest on N units. The
mirror's diode sits on side B and its K units on side A. The first stage's output (DA) drives a
common-source nfet whose drain is cascoded by native nfet_03v3_nvt devices with their gates at
VSS, and a pfet from the bias line loads OUT. A MIM cap from OUT back to DA, through a
nulling element, sets the dominant pole, and a second MIM cap holds the mirror's diode (DB) to
VSS.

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
| BIAS | input | gate line of the tail and load pfets (one bias unit is 4/8 um) |

OUT and FB are separate ports so that the loop-gain bench can open the loop between them. The
pair's well is its common source (port B of `rk_stage_pair` on S), which keeps the offset off
the supply.

## Sizes

The sizes come from the sizing study and live in `sizing/sizes.tcl`, which `sizing/run.tcl`
writes. The cell table (`renkit/cells.tcl`) makes the stage's four primitive cells from it, and
`xschem/write_stage.tcl` writes `xschem/rk_ptat_stage.sch` from it, so a new sizing run flows
into the layouts and the schematic with `make views`. The test `tests/t_stage_schematic.tcl`
holds the exported stage netlist, with its cells, equal to the netlist the study simulated. At issue 35's sizes `sizing/sizes.tcl` was edited by hand to the
values that `sizing/design.tcl` gives the held candidate, and the sizing rerun did not finish, so
the sizing report that this document cites (headroom, model bins, supply shares, currents) is
still issue 29's and does not yet cover the doubled second stage, the four-unit nulling element
and level copy or the follower caps.

| part | cell or device | size |
|---|---|---|
| pair | `rk_stage_pair` | 1 unit against 28 units, 4/4 um |
| mirror | `rk_stage_mirror` | 2 units against a 1-unit diode, nfet_01v8_lvt 4/1 um |
| tail | pfet_01v8_lvt | 3 units of 4/8 um |
| amplifier | nfet_01v8_lvt | 2 units of 4/1 um |
| cascode | nfet_03v3_nvt | 4 units of 3/0.59 um, gates at VSS |
| load | pfet_01v8_lvt | 1 unit of 4/4 um, two bias units of current |
| mirror cap | `rk_stage_mirror_cap` | 0.3 pF from DB to VSS, one plate of 12.09 um |
| Miller cap | `rk_stage_miller` | 0.3 pF, one plate of 12.09 um |
| nulling element | nfet_01v8_lvt | 4 units of 1.1/1.1 um from DA to the cap, gate on NG |
| its replica | nfet_01v8_lvt | 2 units of 1.1/1.1 um from NG to Y, diode connected |
| DA's level copy | nfet_01v8_lvt | 2 strings of 2 units of 0.77/1 um from Y to VSS, gates on Y |
| bias copy | pfet_01v8_lvt | 1.4/16 um from VDD to NG, gate on BIAS |

Every size sits inside one of the kit's model bins, or on an edge where the two bins agree within
1 % (sizing report, section "Model bins"). The native cascodes sit just inside the lower L bin,
because at 0.6 um the kit's mode takes the upper bin, where the native carries a third less
current, and in that bin the amplifier runs out of drain voltage when cold (`studies/native_bin`).

The bias is 50 nA a unit at 27 °C and must rise as T², so one stage draws 250 nA at 27 °C (three
tail units and a load of two), and the nulling element's bias copy 10.9 nA more (the op of the
next section, at 27 °C). The tail unit is also the bias diode's, and the load is half its
length, so the diode that feeds BIAS must be a 4/8 um pfet_01v8_lvt (the core's present BIAS
device is a 12/6 um unit, which the bandgap's assembly has to reconcile). The stage has no
layout yet.

## Compensation

A plain Miller cap cannot hold this stage. In the stage of sizing part 1 the second stage's gm,
on one 50 nA unit, put the right-half-plane zero below the crossover, and the phase margin was
-50 to -61 degrees. The cap therefore sits behind a nulling resistance, 1.44 Mohm at tt, 1.2 V, 27 °C (2.29 Mohm at -40 °C and 0.93 Mohm at
125 °C; ngspice op of stage 3 in issue 35's `chain_loop` deck, as signoff wrote it, at 1.2 V).
That resistance is the channel of four nfets in weak inversion at zero Vds, VT over their forward
current. Their gate (NG) sits one replica Vgs above Y, which a level copy holds at DA's voltage,
and a small pfet copy of the bias line feeds both. The forward current therefore follows the bias
as T², and the resistance falls with temperature, the way 1/gm of the amplifier does.

The resistance must sit between two ends. Below about 1/gm of the second stage the zero moves
back toward the crossover and the phase margin falls; above a few times 1/gm the element, DA's
capacitance, OUT's capacitance and the amplifier form a loop of their own whose resonance takes
the gain and phase margins. Both ends scale with 1/gm, so the second stage's two units lower the
resistance the stage needs by half. The resistance is set in weak inversion by four thresholds
(the element's, the replica's, the level copy's and the amplifier's), so under mismatch it
spreads exponentially, and more when cold, where VT is smaller. The level copy is therefore two
strings of two 0.77/1 um units, four times the area at the same W/L and unit length, and the
element is four units against a two-unit replica, which puts the resistance between the two ends
over the spread: the loop rows under mismatch hold at -40, 27 and 125 °C (results below).

The cap is small on purpose. After a supply ramp every stage swings to a rail, and each time DA
crosses its range the cap moves OUT. With 1 pF and 1 Mohm the margins were wide, yet the closed
chain kept relaxing between the rails (`studies/stage_loop/attempts.md`). With 0.3 pF (one plate
of 12.09 um, as the mirror cap's) the chain settles after the ramp at every corner, on the
schematics and as laid out (results below). The second stage's load is one 4/4 um pfet rather
than two 4/8 um units, so that the bias line, which the ramp bench's 30 nA at -40 °C must slew,
carries no more gate area than before. The bias copy's current sets the resistance, so it must
not be changed without rerunning the loop benches. The copy is 1.4/16 um under the 4/8 um bias
diode of the supply fix (section "Supply rejection").

The sizing fit now screens every candidate on the `stage_loop` deck and, of two within 5 ppm/K,
takes the one that drifts less at sf and fs. That moved the stage from N = 15, K = 4 with 4/2 um
pair units to N = 28, K = 2 with 4/4 um units. The first stage can sink at most K times its tail
into DA, now 6 bias units against 20 before, so the kick through the Miller cap is smaller.

The pair's layout adds what its schematic lacks: side B's 28 units couple FB, and S, which follows
FB through side B's gates, into the mirror's diode (DB), and in the netlist that signoff extracts
the pair's n-well puts about 116 fF from S to the substrate. Through the mirror that coupling
reaches DA near the crossover in the wrong sign. A 0.3 pF MIM cap (`rk_stage_mirror_cap`) from DB
to VSS puts the mirror's pole under the crossover, so that above it side A alone drives DA. The
add/subtract path feeds stages 2 and 3 from a subtract follower's source, and stage 1 from the
divider's middle. With one unit each these carried tens of picoamperes when cold and left those
inputs floating at the crossover, where side A's gate couples them to the stage's own S. Each
follower and sink is therefore 10 units and each divider device 20; the sizing report's section
"Headroom" gives the add/subtract path's current at ff, 125 °C, 1.3 V against its budget of
1.0 uA. When hot, the follower's source and the previous stage's output, whose impedance
rises with frequency, still take the gain margin of stages 2 and 3 once the nulling resistance
sits at the high end of its spread. A 0.1 pF MIM cap from each follower's source to VSS holds
those inputs at the crossover. It is small because the follower carries under 1 nA at ss,
-40 °C, where a larger cap slows that node's recovery after the ramp.

| bench | what it runs | rows |
|---|---|---|
| `stage_loop` | each of the four stages at its level in the chain, loop opened at FB by a Middlebrook probe, on a copy whose IN an ideal source holds at its chain level, with a subtract follower and the next stage as its load | `stage_pm` (at least 45 deg), `stage_gm` (at least 10 dB) |
| `chain_loop` | the same four loops opened at FB inside the chain itself, with Vref held at 0.605 V, so that each IN is driven as the chain drives it | `chain_pm` (at least 45 deg), `chain_gm` (at least 10 dB) |
| `stage_step` | stage 1 as a follower, its input stepped by +0.2 V and -0.2 V at 5 us and back at 40 us | `stage_ripple` (at most 1 mV from 80 to 100 us) |
| `chain_step` | the four stages and the add/subtract path with the core and averaging ideal, VDD ramped from 0 in 10 us | `chain_ripple` (at most 2 mV), `chain_started` (at most 5 mV against the operating point) |
| `chain_line` | the same closed chain at 1.1 and 1.3 V, an operating point at each | `chain_line` (at most 4 mV/V) |
| `chain_psrr` | the same closed chain, AC of 1 V on VDD about its operating point | `chain_psrr_dc` and `chain_psrr_1k` (at least 48 dB at 0.1 Hz and 1 kHz) |
| `chain_loop_laid`, `chain_step_laid` | the same decks on `rk_ptat_stage_laid`, a copy of the stage's exported netlist inside the deck, so that signoff gives its pair, mirror and caps the netlists extracted from their layouts | the rows above with `_laid` |
| the same two, under mismatch | 30 samples with fixed seeds at tt, 1.2 V: the step at 125 °C, the loop at -40, 27 and 125 °C | `chain_ripple_laid_mc`, `chain_started_laid_mc`, `chain_pm_laid_mc`, `chain_gm_laid_mc`, every sample held to the row's limit |

`stage_loop`'s margins hold only under its ideal drive. In the chain a subtract follower's
source drives stages 2 and 3, and the divider's middle stage 1, and their impedance near the
crossover takes gain margin away, which `chain_loop` measures; the layout's capacitance, which
the primitives' schematics lack, is in the `_laid` twins only.

The decks are written by `benches/rk_blocks/write_decks.tcl` from `sizing/sizes.tcl`, and the
laid twins also from the exported stage netlist. Every chain deck carries the follower sources'
0.1 pF caps as kit MIM devices, as it carries the followers. In issue 35's run (`signoff run
signoff/rk_blocks.toml`, in the kit's mode, 30 points each), on the schematics:

- `stage_loop`: least phase margin 51.4 degrees (sf, -40 °C, 1.3 V), least gain margin 12.4 dB
  (sf, 125 °C, 1.3 V);
- `chain_loop`: least phase margin 51.1 degrees (sf, -40 °C, 1.3 V), least gain margin 12.4 dB
  (sf, 125 °C, 1.3 V);
- `stage_step`: stage 1 settles to within 1.0 uV after the ±0.2 V steps;
- `chain_step`: Vref ripple from 80 to 100 us at most 1.70 mV and error at most 0.19 mV (both at
  ss, -40 °C, 1.1 V).

With the pair, mirror and caps as laid out:

- `chain_loop_laid`: at least 56.0 degrees (fs, 125 °C, 1.1 V) and 23.1 dB (sf, 125 °C, 1.3 V);
- `chain_step_laid`: ripple at most 1.99 mV and error at most 0.26 mV (both at ss, -40 °C, 1.3 V),
  so the row holds at all 30 points, with 0.01 mV to spare at that one;
- under mismatch, 30 samples each: the step at 125 °C settles on every sample (ripple at most
  0.5 nV, error at most 0.05 uV), and the loop keeps at least 49.5 degrees (27 °C, sample 5) and
  19.9 dB (125 °C, sample 16).

At ss, -40 °C the closed chain sits near its state with every stage off until about 25 us, while
the ramp bench's 30 nA slews the bias line and the divider's middle charges on nanoamperes. It
then swings between the rails twice before it settles, and the ripple from 80 to 100 us is the
tail of that recovery at stage 3's input, the follower's source, which the follower charges on
under a nanoampere (issue 35's `chain_step_laid` deck at ss, -40 °C, 1.3 V, rerun with its nodes
written out). The chain's own start-up (review fault 30) is not built.

### Operating points in the kit's mode

Every bench runs in the kit's simulator mode (ngbehavior=hsa, from the kit's spinit), as signoff
starts it and as the kit's models were checked. In that mode ngspice starts each point of a
temperature sweep afresh rather than from the point before (seven Newton iterations a point
against two with the mode unset, on a three-device deck), so a sweep down from 125 °C no longer
carries the chain's live state to the cold end. The closed chain also has a second operating
point with every stage off and Vref near 0.29 V, and its cold divider carries little current (the
add/subtract path draws 2.16 nA in all at ss, -40 °C, 1.1 V, sizing report, section "Headroom"). Each
bench therefore finds its operating point at the run's own temperature:

| bench | how its operating point is found |
|---|---|
| `stage_loop`, `stage_step` | Vref held at 0.605 V (its value at tt, 27 °C), which leaves the open chain one operating point; Newton and gmin stepping find it |
| `chain_line` | an op at each supply end; where Newton, gmin and source stepping fail, a 2 ms transient from the deck's own sources with Gear integration (`optran 1 1 1 10u 2m 0`) |
| `chain_psrr` | the same op, then the AC about it |
| `chain_step` | the same op with both ramps held at their end values, then put back for the transient, because the transient op takes every source at time zero, where the ramps start from nothing |

The supply benches and `chain_step` set abstol to 1 fA. With the
default 1 pA, the op at ss, -40 °C counts the divider as balanced 30 mV off Vref/2. The post
script of the supply benches refuses an op whose Vref lies outside 0.5 to 0.7 V or whose divider
sits more than 2 mV from half of it, so a run on the dead state or an unsettled divider gives no
figure.

## Supply rejection

Each tail's drain follows VDD while its gate follows the bias diode, and the subtract followers
of the add/subtract path hang from VDD, so every offset moves with the supply. The chain of the
stage-loop sizing moved Vref 7.7 to 10.2 mV/V from 1.1 to 1.3 V with the core and averaging
ideal, and its DC rejection was 36.5 dB at sf, -40 °C, 1.1 V (`studies/chain_line`). The budget
gives the chain 4 mV/V, and the rows 48 dB. Holding one supply path at a time showed the two
followers carrying about 70 % of it and the tails the rest. Two changes bring the line under
4 mV/V:

- each subtract follower's drain sits under a native nfet_03v3_nvt of 3/0.59 um from VDD, whose
  gate is the follower's own gate, so the follower's Vds is its Vgs less the native's and no
  longer follows VDD;
- the tail and bias-diode unit is 4/8 um instead of 4/4 um, which halves the tails'
  channel-length modulation. An 8/8 um unit halves it again, but its gates load the bias line
  so much that the ramp bench's 30 nA at -40 °C slews it for about 100 us.

The sizing fit drops any candidate whose line exceeds 4 mV/V at any corner and
temperature end, and reports its DC rejection (sizing report, section "Supply rejection", which
also holds each path's share and the attempts).

On the schematic (issue 29's `signoff run signoff/rk_blocks.toml`, in the kit's mode) the
chain's line is at most 3.19 mV/V (sf, 125 °C), so `chain_line` is met at all 15 points. The
rejection is at least 48 dB at 26 of 30 points and misses at 1.1 V: 42.51 dB at sf, 125 °C,
42.58 dB at sf, -40 °C, 46.14 dB at sf, 27 °C and 47.28 dB at ss, 125 °C, at DC and at 1 kHz
alike. There stage
1's tail (cold: its input is the chain's Vref/2 and the pair's Vsg is 0.7 V) and stage 4's (hot:
its input is the top of the chain) keep only about five thermal voltages of Vds, and in weak
inversion the drain term (1 - exp(-Vds/VT)) then moves about 0.3 per volt whatever the length.
A replica of the tail's Vds at a bias diode of each stage left the chain with other states at
high supply; a 4/2 um pair unit lowers the pair's Vsg but runs stage 3's pair out of drain
voltage at fs; less current (30 nA a unit gave 50.1 dB with the 8/8 um unit) reaches the rows
and is the lever left to sizing part 2, which sets the stage current from the noise bandwidth
(`studies/chain_line/attempts.md`). The sizing's three-point DC slope gives 42.5 dB at the
worst point, the same as the bench's AC to 0.1 dB.

## Hand checks of the sizing figures

The least headroom margin in the sizing report, 7 mV at stage 3's native cascode (sf, 1.1 V,
65 °C), can be bracketed from the report's node table. The cascode's Vds is o3 less X. At 27 °C
it is 0.332 - 0.247 = 85 mV against 3 kT/q of 77.6 mV, a margin of 7.4 mV, and at 125 °C
0.469 - 0.356 = 113 mV against 102.9 mV, 10.1 mV. The reported 7 mV at 65 °C lies a little under
both ends, as a margin that dips between them would. Side A of the same stage's pair at fs has
the next least, 7 mV at 10 °C, against 8.7 mV at -40 °C (0.511 - 0.442 V) and 7.4 mV at 27 °C
(0.474 - 0.389 V) from the same table. The sizing of issue 17, in ngspice's own mode with a
4/0.6 um native, had its least margin, 8 mV, at that side A.

The nulling resistance of the op above (1.44 Mohm at tt, 1.2 V, 27 °C) can be estimated by
hand from weak-inversion currents that scale with W/L. The element's forward current is the
copy's current times the element's W/L over the replica's, times the copy's current over the
amplifier's and the amplifier's W/L over the level copy's: 10.9 nA x (4 / 2) x (10.9 / 100) x
(8 / 0.77) = 24.7 nA, so VT over it is 25.9 mV / 24.7 nA = 1.05 Mohm. The op gives 1.37 times
that; the earlier stage's op gave 1.13 times the same estimate (2.4 against 2.13 Mohm). A factor
of 2 or a swapped ratio would stand out.
