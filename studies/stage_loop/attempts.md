# Compensation of the PTAT stage

The stage of sizing part 1 (0.5 pF Miller cap from DA to OUT, one 50 nA load unit) oscillates,
because the second stage's gm of about 1.4 uS puts the right-half-plane zero below the
crossover. We tried the compensations below, each on the whole chain in two study decks:

- `loop_deck.tcl` opens each stage's loop at FB (Middlebrook) in the chain itself, fed from a
  fixed Vref of 0.612 V. Stages 2 and 3 are then driven by the subtract followers.
- `ramp_deck.tcl` closes the chain through the ideal core and averaging and ramps VDD from 0 in
  10 us. It gives Vref at 100 us and its peak to peak from 80 to 100 us.

`run.sh NAME "SIZES" loop|ramp` runs either at tt, ss, ff, sf and fs at both temperature ends
(1.3 V at ff and fs, 125 °C, else 1.1 V) and writes `results/NAME.txt`. In the loop results each
stage reads phase margin / gain margin / crossover. Those runs used the plain combined models
with `reltol=1e-6`, and several cold points (ss and fs, -40 °C) fell back on the transient
operating point and show no crossing or a margin above 180 degrees. We read those points as not
measured. The study decks have since moved to the bench's `reltol=1e-4 gmin=1e-14`, and the
runs were not repeated with them. These runs, like the hand check below, were made in ngspice's
own mode, before the study runners copied the kit's spinit, and they were not rerun in the kit's
mode. The crossings below were rerun in the kit's mode.

| attempt | Miller cap | nulling element | least phase margin (study loop deck) | Vref peak to peak after the ramp |
|---|---|---|---|---|
| sizing part 1 (`base_0p5pF`) | 0.5 pF | none | -71 to -39 deg where the operating point converged | 246 to 626 mV, every point |
| 1 (`1p0pF_1Mohm`) | 1 pF | 2 nfet units, about 1 Mohm at 27 °C | 66 deg and more | 269 to 395 mV, every point |
| 2 (`0p5pF_1Mohm`) | 0.5 pF | 2 nfet units, about 1 Mohm | 43 deg (fs, 125 °C, stage 4) | 257 to 578 mV, every point |
| 3 (`load3_1p0pF`, `load3_1p0pF_ramp`), three load and amplifier units | 1 pF | 1 unit on a full bias copy | 71.4 deg (fs, -40 °C, stage 2) | 8.5 mV at ss, -40 °C, else 3.7 mV or less |
| 4 (`0p25pF_2Mohm`) | 0.25 pF | 1 nfet unit, about 2 Mohm | 37.6 deg (ss, -40 °C, stage 3) | 1.6 mV at ss, -40 °C, else 1.1 mV or less |

Attempt 1 keeps 66 degrees everywhere and still fails after the ramp at every point. After the
ramp every stage swings to a rail, and each time DA crosses its range the Miller cap moves OUT by
up to 0.4 V through a nulling element that conducts harder as DA falls. The first stage can sink
K times its whole tail current into DA while the second stage sources one 50 nA unit, so each kick
outlasts the next stage's recovery and the chain keeps relaxing (design review fault 22). Attempt
3 shows that three times the second-stage current cures both, but the chain would then draw about
3.4 uA at ff, 125 °C, 1.3 V against its budget of 2.5 uA. Attempt 4 cuts the kick instead: a
quarter of the cap and twice the nulling resistance settle every point of the study deck, and
the small-signal margin is recovered with the nulling element's bias copy (2/7 um rather than
2/8 um). With that stage (N = 15, K = 4, 4/2 um pair units) the `rk_blocks` benches kept 46.0
degrees at the worst point (fs, 125 °C, 1.1 V), but the closed chain still relaxed after the ramp
at fs, -40 °C at both supplies (Vref's peak to peak 462 and 471 mV), where the divider's middle
node, weakly held when cold, wandered by 0.1 V and dragged every subtraction with it. The same
ramp deck with add/subtract devices of 4/1 um in place of 1/4 um
(`ramp_deck.tcl TAG fs 1.1 -40 "{addsub w} 4 {addsub l} 1"`, `results/divider_check.txt`) settles
at fs, -40 °C at both supplies and at ss, -40 °C to under 1 nV, against 463 and 473 mV with the
sized devices. The `stage_step` deck with the same change loses its 2 MHz ripple at ss, 125 °C and
ff, 27 °C and its slow recovery at fs, -40 °C (12.3, 12.4 and 9.6 mV become under 0.1 uV).

The sizing fit then screened every candidate on the `stage_loop` deck and, between candidates
within 5 ppm/K, took the one that drifts less at sf and fs: N = 28, K = 2 with 4/4 um pair units.
Its first stage sinks at most 6 bias units into DA instead of 20, and with it every row is met
on the schematic: 65.8 degrees and 14.0 dB at the worst points, 1.4 uV after the steps, and
0.68 mV of ripple and 1.05 mV of error after the ramp (issue 16's runs of `signoff sim
signoff/rk_blocks.toml BENCH --schematic`, in ngspice's own mode). With issue 17's 4/8 um tail
unit the same benches, still in ngspice's own mode, gave 70.9 degrees (fs, 125 °C, 1.1 V) and
16.1 dB. In the kit's mode, at issue 22's sizes (natives of 3/0.59 um, nulling devices of
1.1/1.1 um), `signoff run signoff/rk_blocks.toml` gives 77.4 degrees (fs, 125 °C, 1.1 V) and
15.5 dB (sf, 125 °C, 1.3 V). The add/subtract divider still needs more current when cold (architecture, "Add
and subtract"), because the margin against relaxation with it is not known.

Not tried: the thesis' final stage (figure 2.7), which copies both pair currents to the output
and has no Miller cap, and current-buffer compensation through a cascode node. The first would
also end the charge kick at its cause, at the price of a new stage and a new sizing.

## Hand check

`hand_check.tcl` runs the `stage_loop` bench at tt, 27 °C, 1.1 V with the plain combined models
and compares stage 1 with a five-node small-signal model (S, DB, DA, X and OUT) whose gm, gds
and capacitances come from the bench's own operating point (`results/hand_check.txt`):

| | crossover (kHz) | phase margin (deg) |
|---|---|---|
| bench, stage 1 | 709 | 87.3 |
| hand model | 668 | 61.8 |

The crossover agrees within 6 %, but the hand model's phase margin is 25.5 degrees under the
bench's, so this check is not met (10 degrees were asked for). The two curves agree within
0.5 dB and 1 degree up to 100 kHz (bench 20.2 dB and -99.8 degrees there, model 20.4 dB and
-99.2 degrees). Above it the bench's phase turns back up to -89 degrees at 1 MHz while the
model's falls on to -119 degrees. The model takes every pair device's gate capacitance to S, lumps the
FB gates' load on OUT as their part not bootstrapped by S, and leaves out the gate-drain
capacitances and the nulling device's capacitance to its own gate, which a 12.5 nA replica
holds. With the earlier stage (N = 15, K = 4) the same script read 2085 against 1763 kHz and
46.1 against 56.5 degrees.

## Crossings

`crossings.tcl` runs `stage_loop`, `chain_loop`, `chain_step` and the laid twins
`chain_loop_laid` and `chain_step_laid` at ss, -40 °C and ff, 125 °C, 1.1 V, each with the MIM
cap at its low and high corner (`results/crossings.txt`, the stage at issue 35's sizes, in the
kit's mode, the twins on the primitives that `signoff extract` wrote). The least phase margin
is 60.9 degrees (ff, 125 °C, MIM low, `chain_loop_laid`, stage 2) and the least gain margin
12.5 dB (ff, 125 °C, MIM high, `stage_loop`). The laid chain settles at all four crossings
(ripple at most 1.01 mV). On the schematics the chain misses the 2 mV ripple at one crossing:
2.18 mV at ss, -40 °C with the MIM cap high (1.32 mV with it low). At issue 22's sizes the
same script, without the laid twins, gave at least 77.9 degrees and a ripple of at most
1.73 mV; with the earlier stage (N = 15, K = 4) the chain relaxed at ss, -40 °C with the MIM cap
low (252 mV).
