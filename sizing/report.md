# Sizing of the PTAT chain

This report is written by `tclsh sizing/run.tcl -kit sky130A -corners "tt ss ff"`, which runs every deck named below in `build/sizing/` and writes `sizing/sizes.tcl` beside it. Every run uses the kit's combined models, one thread and `seed=1`.

| figure | value |
|---|---|
| pair | N = 28 (side A 1 unit, side B 28 units of pfet_01v8_lvt 4/4 um) |
| mirror | K = 2:1 (nfet_01v8_lvt 4/1 um units) |
| N K | 56 |
| subtractions s | 2, after stage 1 and 2 |
| bias law of the chain | (T/300.15 K)^2, 50 nA a unit at 27 °C |
| drift and Vref at 27 °C, tt, 1.2 V, ideal core | 20.0 ppm/K, 0.6046 V |
| drift and Vref at 27 °C, ss, 1.2 V, ideal core | 36.4 ppm/K, 0.6009 V |
| drift and Vref at 27 °C, ff, 1.2 V, ideal core | 26.5 ppm/K, 0.6088 V |
| worst line of the chain, five corners, -40 to 125 °C | 3.25 mV/V (sf 125 °C) |
| least DC rejection of the chain, five corners, 1.1 and 1.3 V | 42.3 dB (sf, 125 °C, 1.1 V) |
| least headroom margin, five corners, 1.1 and 1.3 V | 8 mV (stage3.pair_a, fs, 1.1 V, 10.0 °C) |

## Kit PNP

One `sky130_fd_pr__pnp_05v5_W3p40L3p40` unit is diode connected (collector and base at VSS) and fed from an ideal current source, with the temperature swept from -40 to 125 °C in 5 K steps. The core is planned at about 400 nA at 27 °C, so 200 and 800 nA bracket it, and the two scaled rows follow the bias laws the chain study will use. The slope at 27 °C comes from a quadratic through the points within 12.5 K, and the bow is the largest signed distance of VEB from the straight line through its two ends.

| corner | emitter current | VEB at -40 °C (V) | VEB at 27 °C (V) | VEB at 125 °C (V) | slope at 27 °C (mV/K) | end-to-end slope (mV/K) | bow (mV) |
|---|---|---|---|---|---|---|---|
| tt | 200 nA | 0.7714 | 0.6374 | 0.4287 | -2.058 | -2.077 | 5.32 |
| tt | 400 nA | 0.7855 | 0.6556 | 0.4527 | -1.998 | -2.017 | 5.31 |
| tt | 800 nA | 0.7996 | 0.6737 | 0.4768 | -1.937 | -1.956 | 5.31 |
| tt | 400 nA x (T/300.15 K)^1 | 0.7804 | 0.6556 | 0.4626 | -1.911 | -1.926 | 4.35 |
| tt | 400 nA x (T/300.15 K)^2 | 0.7752 | 0.6556 | 0.4724 | -1.823 | -1.835 | 3.39 |
| ss | 200 nA | 0.7718 | 0.6378 | 0.4289 | -2.059 | -2.078 | 5.31 |
| ss | 400 nA | 0.7859 | 0.6559 | 0.4530 | -1.999 | -2.018 | 5.30 |
| ss | 800 nA | 0.8000 | 0.6741 | 0.4771 | -1.938 | -1.957 | 5.29 |
| ss | 400 nA x (T/300.15 K)^1 | 0.7808 | 0.6559 | 0.4628 | -1.911 | -1.927 | 4.34 |
| ss | 400 nA x (T/300.15 K)^2 | 0.7757 | 0.6559 | 0.4727 | -1.824 | -1.836 | 3.38 |
| ff | 200 nA | 0.7710 | 0.6371 | 0.4284 | -2.057 | -2.077 | 5.33 |
| ff | 400 nA | 0.7851 | 0.6552 | 0.4525 | -1.997 | -2.016 | 5.33 |
| ff | 800 nA | 0.7992 | 0.6734 | 0.4765 | -1.936 | -1.955 | 5.32 |
| ff | 400 nA x (T/300.15 K)^1 | 0.7799 | 0.6552 | 0.4623 | -1.910 | -1.925 | 4.36 |
| ff | 400 nA x (T/300.15 K)^2 | 0.7748 | 0.6552 | 0.4721 | -1.823 | -1.835 | 3.40 |

Made by `tclsh sizing/pnp.tcl -kit sky130A -corners "tt ss ff" -out build/sizing` with the decks `pnp_tt`, `pnp_ss`, `pnp_ff` in `build/sizing/pnp`, whose sweeps are the `veb_CORNER_LABEL.csv` files there. Not run: the sf and fs corners, the 0.68 um emitter, the eight-unit D2, mismatch and the real core mirror.

## One stage's offset

One stage at the chosen sizes (N = 28, K = 2) runs as a follower, OUT on FB, with IN at 0.28 V and VDD at 1.2 V. Its bias is 50 nA a unit at 27 °C, so side A carries 100 nA on one unit and side B 1.8 nA a unit, and the unit current scales as (T/300.15 K)^law. Law 0 is a constant bias, law 1 a PTAT bias standing for a plain core, and law 2 the bias the chain is fitted with. The intercept is the least-squares line's value at 0 K, and the bow the largest signed distance from the end-to-end line.

| law | corner | offset at -40 / 27 / 125 °C (V) | slope (mV/K) | intercept at 0 K (mV) | bow (mV) |
|---|---|---|---|---|---|
| T^0 | tt | 0.1888 / 0.2120 / 0.2463 | 0.349 | 110.2 | -1.01 |
| T^0 | ss | 0.1871 / 0.2097 / 0.2443 | 0.347 | 108.4 | -1.29 |
| T^0 | ff | 0.1906 / 0.2145 / 0.2488 | 0.352 | 111.8 | 1.04 |
| T^1 | tt | 0.1859 / 0.2120 / 0.2520 | 0.401 | 93.5 | -1.20 |
| T^1 | ss | 0.1842 / 0.2097 / 0.2497 | 0.397 | 92.5 | -1.45 |
| T^1 | ff | 0.1876 / 0.2145 / 0.2550 | 0.408 | 94.1 | -1.05 |
| T^2 | tt | 0.1831 / 0.2120 / 0.2588 | 0.459 | 75.7 | -2.08 |
| T^2 | ss | 0.1815 / 0.2097 / 0.2560 | 0.452 | 75.5 | -2.23 |
| T^2 | ff | 0.1847 / 0.2145 / 0.2623 | 0.470 | 75.2 | -2.02 |

A steeper law gives a steeper offset and a deeper bow. Which law the chain needs is decided on the whole chain, where the PNP's own bow counts too (section "The native's place, the add/subtract bodies and the bias law"). The slope factor n(T) of one pair unit, diode connected with its body on its source, at the geometric mean of the two sides' unit currents (13.4 nA at 27 °C, scaled as T^2), from its own deck:

| corner | n at -40 °C | n at 27 °C | n at 125 °C |
|---|---|---|---|
| tt | 2.278 | 1.999 | 1.778 |
| ss | 2.268 | 1.985 | 1.780 |
| ff | 2.286 | 2.011 | 1.699 |

Made by `tclsh sizing/run.tcl` (decks `build/sizing/stage/stage_law*_*.sp` and `build/sizing/slope_factor/slope_factor_*.sp`). Not run here: sf and fs, other inputs than 0.28 V, and mismatch.

## N K, s and the subtraction points

Four equal stages and the add/subtract path run at schematic level from kit devices, one instance a unit, against one PNP unit. The core and the averaging are ideal: the PNP and the stage bias carry (T/300.15 K)^2 from ideal sources, and Vref = (VCTAT + VPTAT)/2 is a B source, so these figures are the chain's own. Every add/subtract device has its body on its source. All four stages share one N K. The fit runs at 1.2 V. It scans N from 6 to 22 at K = 3 with 4/4 um pair units for s = 1 and 3, and for s = 2 it scans K = 2 (N 10 to 34), 3 (N 6 to 22) and 4 (N 5 to 16) with pair units of 4/4 um and K = 2 (N 10 to 50), 3 (N 6 to 30) and 4 (N 5 to 20) with 4/2 um, in each of the three placements. A candidate stays when its Vref at 27 °C lies in 0.54 to 0.66 V at tt, ss and ff and its saturated devices all keep 3 kT/q there. Those then run in batches of 12, least worst-corner box drift first, at tt, ss, ff, sf and fs at 1.1, 1.105, 1.11, 1.29, 1.295 and 1.3 V, until a batch holds one whose margins all hold there, whose line holds the chain's 4 mV/V (section "Supply rejection") and whose stages all keep 45 degrees of phase margin (section "Stage loop"). Of those, the least drifting is chosen, or one within 5 ppm/K of it that drifts less at sf and fs.

| placement (after stage) | s | best N, K, pair L (um) | worst drift (ppm/K) | Vref at 27 °C, tt / ss / ff (V) | least margin at 1.2 V (mV) | holds the window and margins |
|---|---|---|---|---|---|---|
| 1 | 1 | 13, 3, 4 | 58.5 | 0.735 / 0.728 / 0.741 | -51 | no |
| 2 | 1 | 12, 3, 4 | 50.5 | 0.726 / 0.719 / 0.732 | -42 | no |
| 3 | 1 | 12, 3, 4 | 24.1 | 0.717 / 0.705 / 0.728 | -99 | no |
| 1, 2 | 2 | 28, 2, 4 | 36.4 | 0.605 / 0.601 / 0.609 | 9 | yes |
| 1, 3 | 2 | 15, 4, 2 | 35.3 | 0.609 / 0.605 / 0.613 | 19 | yes |
| 2, 3 | 2 | 12, 3, 4 | 38.0 | 0.582 / 0.578 / 0.587 | 17 | yes |
| 1, 2, 3 | 3 | 13, 3, 4 | 58.6 | 0.493 / 0.490 / 0.497 | -23 | no |

The 12 screened at both supplies and five corners (names give N, K, the pair unit's L and the placement):

| candidate | worst drift at 1.2 V (ppm/K) | least margin (mV) | where | worst line (mV/V) | least DC rejection (dB) |
|---|---|---|---|---|---|
| n15_k4_l2_after1-3 | 35.3 | -61 | subtract3.cascode, ff, 1.1 V, 125.0 °C | 8.16 (sf, -40 °C) | 29.1 (sf, -40 °C, 1.1 V) |
| n24_k3_l2_after1-3 | 35.9 | -64 | subtract3.cascode, ff, 1.1 V, 125.0 °C | 7.39 (sf, -40 °C) | 30.1 (sf, -40 °C, 1.1 V) |
| n28_k2_l4_after1-2 | 36.4 | 8 | stage3.pair_a, fs, 1.1 V, 10.0 °C | 3.25 (sf, 125 °C) | 42.3 (sf, 125 °C, 1.1 V) |
| n30_k2_l4_after1-3 | 36.5 | -60 | subtract3.cascode, ff, 1.1 V, 125.0 °C | 8.69 (sf, -40 °C) | 28.5 (sf, -40 °C, 1.1 V) |
| n28_k2_l4_after1-3 | 37.1 | -55 | subtract3.cascode, ff, 1.1 V, 125.0 °C | 7.68 (sf, -40 °C) | 29.6 (sf, -40 °C, 1.1 V) |
| n12_k3_l4_after2-3 | 38.0 | -62 | subtract2.cascode, ff, 1.1 V, 125.0 °C | 34.90 (sf, -40 °C) | 20.9 (sf, -40 °C, 1.1 V) |
| n24_k3_l2_after1-2 | 38.8 | -5 | stage3.pair_a, fs, 1.1 V, 35.0 °C | 2.73 (sf, -40 °C) | 43.6 (sf, -40 °C, 1.1 V) |
| n14_k4_l2_after1-2 | 39.4 | 5 | stage3.pair_a, fs, 1.1 V, 5.0 °C | 3.05 (sf, 125 °C) | 43.1 (sf, -40 °C, 1.1 V) |
| n42_k2_l2_after1-3 | 39.4 | -64 | subtract3.cascode, ff, 1.1 V, 125.0 °C | 5.45 (sf, -40 °C) | 33.7 (sf, -40 °C, 1.1 V) |
| n14_k4_l2_after1-3 | 40.2 | -56 | subtract3.cascode, ff, 1.1 V, 125.0 °C | 7.25 (sf, -40 °C) | 30.2 (sf, -40 °C, 1.1 V) |
| n42_k2_l2_after1-2 | 40.3 | -25 | stage3.pair_a, fs, 1.1 V, 65.0 °C | 2.47 (sf, -40 °C) | 45.9 (sf, -40 °C, 1.1 V) |
| n23_k3_l2_after1-2 | 40.5 | -6 | stage3.pair_a, fs, 1.1 V, 40.0 °C | 2.65 (sf, -40 °C) | 44.0 (sf, -40 °C, 1.1 V) |

The chosen chain is N = 28 (side B has 28 units of side A's one, 4/4 um each), K = 2:1 and N K = 56, with s = 2 subtractions after stage 1 and 2. Its drift at each supply:

| VDD | drift tt (ppm/K) | drift ss (ppm/K) | drift ff (ppm/K) | Vref at 27 °C, tt (V) | Vref at 27 °C, ss (V) | Vref at 27 °C, ff (V) |
|---|---|---|---|---|---|---|
| 1.1 V | 20.5 | 36.8 | 26.2 | 0.6044 | 0.6006 | 0.6087 |
| 1.2 V | 20.0 | 36.4 | 26.5 | 0.6046 | 0.6009 | 0.6088 |
| 1.3 V | 19.6 | 36.1 | 26.6 | 0.6047 | 0.6010 | 0.6090 |

Each stage's offset at 27 °C and its end-to-end slope, tt, 1.2 V:

| stage | offset at 27 °C (V) | slope (mV/K) | bow (mV) |
|---|---|---|---|
| 1 | 0.2120 | 0.459 | -2.06 |
| 2 | 0.2120 | 0.460 | -2.04 |
| 3 | 0.2122 | 0.461 | -1.95 |
| 4 | 0.2120 | 0.458 | -1.99 |

The bias law sets the slope of every offset, so the core must hold it (a T^2 law is the chain's target). At the edges of a band of 0.15 either side, with the PNP on the same law:

| law | drift tt (ppm/K) | drift ss (ppm/K) | drift ff (ppm/K) |
|---|---|---|---|
| T^1.85 | 40.0 | 57.9 | 20.2 |
| T^2.15 | 37.5 | 30.2 | 59.2 |

Made by `tclsh sizing/run.tcl` (decks `build/sizing/chain/scan/*.sp`, `screen/*.sp` and `law*/*.sp`). The drift at sf and fs is in section "Stage loop" (the specification's drift row names tt, ss and ff). Not run here: mismatch, a real core, real averaging OTAs and the buffer.

## Stage loop

Each stage is run again at its level in the chain (Vref held at 0.605 V, the benches' value for tt, 27 °C), with its loop opened at FB by a Middlebrook probe (two AC runs) and its real load: the subtract follower where one follows and the next stage with its own loop closed (deck text from `benches/rk_blocks/decks.tcl`, the same as the `stage_loop` bench). The Miller cap is 0.25 pF in series with 1 nfet_01v8_lvt of 1/1 um, whose gate sits one replica Vgs above a copy of DA's level, fed by a pfet_01v8_lvt of 2/16 um from the bias line. The fit drops a candidate whose least phase margin over the four stages falls under 45 degrees at tt, ss, ff, sf or fs, -40 or 125 °C, 1.1 or 1.3 V, and where two candidates lie within 5 ppm/K of each other at tt, ss and ff it takes the one that drifts less at sf and fs.

| candidate | least phase margin (deg) | where (corner, V, °C, stage) | least gain margin (dB) | where | worst drift at sf and fs (ppm/K) |
|---|---|---|---|---|---|
| n14_k4_l2_after1-2 | 49.6 | ss, 1.3, 125, 2 | 15.9 | ss, 1.1, -40, 3 | 100.8 |
| n28_k2_l4_after1-2 | 71.3 | fs, 1.1, 125, 4 | 16.1 | ss, 1.1, -40, 3 | 90.5 |

The chosen chain, n28_k2_l4_after1-2, at each point (least over the four stages):

| corner | VDD (V) | temperature (°C) | phase margin (deg) | gain margin (dB) | crossover (kHz) | DC loop gain (dB) |
|---|---|---|---|---|---|---|
| tt | 1.1 | -40 | 96.2 (stage 1) | 16.9 (stage 3) | 572 | 77.6 |
| tt | 1.1 | 125 | 75.5 (stage 3) | 16.6 (stage 3) | 809 | 77.7 |
| tt | 1.3 | -40 | 95.1 (stage 1) | 17.2 (stage 3) | 563 | 77.7 |
| tt | 1.3 | 125 | 75.3 (stage 3) | 16.6 (stage 3) | 820 | 78.2 |
| ss | 1.1 | -40 | 98.3 (stage 1) | 16.1 (stage 3) | 614 | 77.4 |
| ss | 1.1 | 125 | 75.9 (stage 4) | 16.6 (stage 3) | 809 | 79.7 |
| ss | 1.3 | -40 | 96.5 (stage 1) | 16.6 (stage 3) | 593 | 77.4 |
| ss | 1.3 | 125 | 75.8 (stage 3) | 16.6 (stage 3) | 829 | 80.2 |
| ff | 1.1 | -40 | 94.4 (stage 1) | 17.5 (stage 3) | 545 | 75.5 |
| ff | 1.1 | 125 | 75.2 (stage 3) | 16.6 (stage 4) | 803 | 74.0 |
| ff | 1.3 | -40 | 93.7 (stage 1) | 17.6 (stage 3) | 542 | 75.6 |
| ff | 1.3 | 125 | 75.1 (stage 3) | 16.5 (stage 4) | 812 | 74.5 |
| sf | 1.1 | -40 | 100.8 (stage 1) | 17.0 (stage 3) | 655 | 78.6 |
| sf | 1.1 | 125 | 79.1 (stage 4) | 16.4 (stage 3) | 827 | 79.3 |
| sf | 1.3 | -40 | 101.6 (stage 3) | 17.0 (stage 3) | 740 | 78.7 |
| sf | 1.3 | 125 | 80.4 (stage 3) | 16.3 (stage 3) | 869 | 79.6 |
| fs | 1.1 | -40 | 92.0 (stage 1) | 17.4 (stage 4) | 512 | 57.1 |
| fs | 1.1 | 125 | 71.3 (stage 4) | 16.8 (stage 4) | 768 | 63.2 |
| fs | 1.3 | -40 | 86.6 (stage 1) | 18.0 (stage 4) | 466 | 57.2 |
| fs | 1.3 | 125 | 71.6 (stage 4) | 16.7 (stage 4) | 769 | 63.9 |

Drift of the chosen chain at the skewed corners, which the specification's drift row does not bind:

| VDD | drift sf (ppm/K) | drift fs (ppm/K) |
|---|---|---|
| 1.1 V | 45.7 | 89.3 |
| 1.3 V | 45.6 | 90.5 |

Made by `tclsh sizing/run.tcl` (decks `build/sizing/chain/loop/*.sp`). The compensations tried before this one, with their margins and their recovery after a supply ramp, are in `studies/stage_loop/attempts.md`. Not run here: the large-step benches (`stage_step`, `chain_step`), which run in signoff on the schematic, and mismatch.

## Headroom

The chosen chain runs at tt, ss, ff, sf and fs at 1.1 and 1.3 V, from -40 to 125 °C in 5 °C steps, with the same ideal core and averaging as the fit. For each saturated device the table gives the least margin over the sweep, Vds less 3 kT/q in mV, and the temperature where it falls. Tail and load are the pfet current sources, pair A and B the two sides from the common source to their drains, mirror out the mirror's output (its drain is DA), amplifier the second stage's nfet (drain X) and cascode the native from OUT to X. A sink, a follower and the follower's native cascode (from VDD to the follower's drain) of the add/subtract path follow each subtraction.

The least margin of all is 8 mV (stage3.pair_a at fs, 1.1 V, 10.0 °C).

| device | tt/1.1 | ss/1.1 | ff/1.1 | sf/1.1 | fs/1.1 | tt/1.3 | ss/1.3 | ff/1.3 | sf/1.3 | fs/1.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| stage1.tail | 170 (-40) | 89 (-40) | 250 (-40) | 39 (-40) | 306 (-40) | 369 (-40) | 287 (-40) | 450 (-40) | 236 (-40) | 505 (-40) |
| stage1.pair_a | 248 (125) | 303 (125) | 193 (125) | 409 (125) | 89 (125) | 248 (125) | 304 (125) | 193 (125) | 410 (125) | 90 (125) |
| stage1.pair_b | 247 (125) | 304 (125) | 191 (125) | 407 (125) | 90 (125) | 248 (125) | 305 (125) | 192 (125) | 408 (125) | 91 (125) |
| stage1.mirror_out | 184 (125) | 208 (125) | 161 (125) | 152 (125) | 218 (125) | 185 (125) | 208 (125) | 161 (125) | 152 (125) | 218 (125) |
| stage1.amplifier | 80 (-40) | 48 (-40) | 113 (-40) | 131 (-40) | 30 (-40) | 80 (-40) | 48 (-40) | 113 (-40) | 131 (-40) | 30 (-40) |
| stage1.cascode | 142 (125) | 172 (125) | 112 (125) | 84 (125) | 209 (125) | 143 (125) | 173 (125) | 113 (125) | 84 (125) | 209 (125) |
| stage1.load | 435 (125) | 441 (125) | 429 (125) | 445 (125) | 418 (125) | 635 (125) | 640 (125) | 629 (125) | 644 (125) | 618 (125) |
| subtract1.sink | 126 (-40) | 124 (-40) | 128 (-40) | 123 (-40) | 129 (-40) | 126 (-40) | 124 (-40) | 128 (-40) | 123 (-40) | 129 (-40) |
| subtract1.follower | 434 (-40) | 416 (-40) | 452 (-40) | 463 (-40) | 405 (-40) | 442 (-40) | 424 (-40) | 460 (-40) | 471 (-40) | 413 (-40) |
| subtract1.cascode | 137 (125) | 160 (125) | 113 (125) | 111 (125) | 158 (125) | 321 (125) | 345 (125) | 295 (125) | 294 (125) | 343 (125) |
| stage2.tail | 286 (-40) | 205 (-40) | 366 (-40) | 153 (-40) | 422 (-40) | 485 (-40) | 404 (-40) | 565 (-40) | 351 (-40) | 622 (-40) |
| stage2.pair_a | 207 (125) | 262 (125) | 153 (125) | 368 (125) | 52 (125) | 207 (125) | 263 (125) | 154 (125) | 368 (125) | 52 (125) |
| stage2.pair_b | 207 (125) | 263 (125) | 152 (125) | 366 (125) | 53 (125) | 207 (125) | 263 (125) | 152 (125) | 367 (125) | 53 (125) |
| stage2.mirror_out | 184 (125) | 208 (125) | 161 (125) | 152 (125) | 218 (125) | 185 (125) | 208 (125) | 162 (125) | 152 (125) | 218 (125) |
| stage2.amplifier | 73 (-40) | 41 (-40) | 104 (-40) | 122 (-40) | 23 (-40) | 72 (-40) | 41 (-40) | 104 (-40) | 122 (-40) | 23 (-40) |
| stage2.cascode | 105 (125) | 134 (125) | 77 (125) | 47 (125) | 174 (125) | 106 (125) | 135 (125) | 77 (125) | 48 (125) | 175 (125) |
| stage2.load | 476 (125) | 482 (125) | 469 (125) | 486 (125) | 456 (125) | 676 (125) | 682 (125) | 669 (125) | 686 (125) | 656 (125) |
| subtract2.sink | 11 (-40) | 8 (-40) | 13 (-40) | 8 (-40) | 13 (-40) | 11 (-40) | 9 (-40) | 13 (-40) | 9 (-40) | 13 (-40) |
| subtract2.follower | 451 (-40) | 433 (-40) | 469 (-40) | 480 (-40) | 422 (-40) | 458 (-40) | 440 (-40) | 476 (-40) | 487 (-40) | 429 (-40) |
| subtract2.cascode | 169 (125) | 193 (125) | 144 (125) | 144 (125) | 189 (125) | 354 (125) | 379 (125) | 328 (125) | 328 (125) | 374 (125) |
| stage3.tail | 399 (-40) | 319 (-40) | 479 (-40) | 267 (-40) | 528 (-40) | 599 (-40) | 518 (-40) | 678 (-40) | 465 (-40) | 728 (-40) |
| stage3.pair_a | 162 (55) | 218 (60) | 108 (45) | 324 (70) | 8 (10) | 163 (55) | 218 (60) | 109 (45) | 325 (70) | 8 (10) |
| stage3.pair_b | 164 (70) | 220 (80) | 109 (60) | 324 (85) | 12 (35) | 165 (70) | 221 (80) | 110 (60) | 325 (85) | 13 (35) |
| stage3.mirror_out | 185 (125) | 208 (125) | 161 (125) | 152 (125) | 218 (125) | 185 (125) | 208 (125) | 162 (125) | 152 (125) | 218 (125) |
| stage3.amplifier | 63 (-40) | 32 (-40) | 93 (-40) | 110 (-40) | 15 (-40) | 62 (-40) | 32 (-40) | 93 (-40) | 110 (-40) | 15 (-40) |
| stage3.cascode | 64 (50) | 91 (45) | 38 (55) | 8 (65) | 130 (-5) | 65 (50) | 92 (45) | 39 (55) | 9 (65) | 131 (-5) |
| stage3.load | 516 (125) | 523 (125) | 508 (125) | 527 (125) | 489 (125) | 716 (125) | 722 (125) | 708 (125) | 727 (125) | 689 (125) |
| stage4.tail | 183 (125) | 109 (125) | 256 (125) | 62 (125) | 292 (125) | 382 (125) | 307 (125) | 455 (125) | 259 (125) | 491 (125) |
| stage4.pair_a | 352 (-40) | 408 (-40) | 297 (-40) | 514 (-40) | 191 (-40) | 353 (-40) | 409 (-40) | 298 (-40) | 516 (-40) | 192 (-40) |
| stage4.pair_b | 358 (-40) | 415 (-40) | 301 (-40) | 519 (-40) | 198 (-40) | 359 (-40) | 416 (-40) | 302 (-40) | 520 (-40) | 198 (-40) |
| stage4.mirror_out | 184 (125) | 207 (125) | 161 (125) | 151 (125) | 217 (125) | 184 (125) | 208 (125) | 161 (125) | 152 (125) | 218 (125) |
| stage4.amplifier | 77 (-40) | 46 (-40) | 110 (-40) | 127 (-40) | 27 (-40) | 77 (-40) | 45 (-40) | 110 (-40) | 127 (-40) | 27 (-40) |
| stage4.cascode | 239 (-40) | 265 (-40) | 213 (-40) | 180 (-40) | 304 (-40) | 240 (-40) | 266 (-40) | 213 (-40) | 182 (-40) | 304 (-40) |
| stage4.load | 258 (125) | 267 (125) | 247 (125) | 274 (125) | 224 (125) | 457 (125) | 466 (125) | 446 (125) | 473 (125) | 423 (125) |

Node voltages in volts (27 °C lies between sweep points and is interpolated):

| node at 1.1 V | tt -40 / 27 / 125 °C | ss -40 / 27 / 125 °C | ff -40 / 27 / 125 °C | sf -40 / 27 / 125 °C | fs -40 / 27 / 125 °C |
|---|---|---|---|---|---|
| vref | 0.606 / 0.604 / 0.606 | 0.604 / 0.601 / 0.601 | 0.609 / 0.609 / 0.611 | 0.601 / 0.597 / 0.597 | 0.614 / 0.617 / 0.623 |
| e | 0.775 / 0.656 / 0.472 | 0.776 / 0.656 / 0.473 | 0.775 / 0.655 / 0.472 | 0.773 / 0.654 / 0.471 | 0.776 / 0.656 / 0.473 |
| half | 0.303 / 0.302 / 0.303 | 0.302 / 0.300 / 0.301 | 0.304 / 0.304 / 0.306 | 0.300 / 0.299 / 0.298 | 0.307 / 0.308 / 0.312 |
| bias | 0.520 / 0.622 / 0.755 | 0.437 / 0.540 / 0.674 | 0.602 / 0.704 / 0.836 | 0.383 / 0.486 / 0.622 | 0.661 / 0.762 / 0.892 |
| i1 | 0.303 / 0.302 / 0.303 | 0.302 / 0.300 / 0.301 | 0.304 / 0.304 / 0.306 | 0.300 / 0.299 / 0.298 | 0.307 / 0.308 / 0.312 |
| xstage1.s | 0.870 / 0.769 / 0.638 | 0.951 / 0.849 / 0.717 | 0.789 / 0.689 / 0.560 | 1.001 / 0.900 / 0.767 | 0.734 / 0.636 / 0.513 |
| xstage1.da | 0.409 / 0.356 / 0.287 | 0.432 / 0.379 / 0.311 | 0.386 / 0.333 / 0.264 | 0.376 / 0.324 / 0.255 | 0.441 / 0.389 / 0.321 |
| xstage1.db | 0.403 / 0.354 / 0.288 | 0.425 / 0.375 / 0.310 | 0.382 / 0.332 / 0.266 | 0.371 / 0.322 / 0.256 | 0.435 / 0.385 / 0.320 |
| xstage1.x | 0.141 / 0.214 / 0.317 | 0.109 / 0.181 / 0.281 | 0.173 / 0.248 / 0.352 | 0.191 / 0.264 / 0.366 | 0.090 / 0.164 / 0.267 |
| o1 | 0.486 / 0.514 / 0.562 | 0.483 / 0.510 / 0.557 | 0.489 / 0.519 / 0.568 | 0.480 / 0.506 / 0.552 | 0.493 / 0.525 / 0.579 |
| i2 | 0.186 / 0.215 / 0.262 | 0.184 / 0.213 / 0.259 | 0.188 / 0.218 / 0.265 | 0.183 / 0.211 / 0.257 | 0.189 / 0.220 / 0.270 |
| xstage2.s | 0.754 / 0.682 / 0.597 | 0.835 / 0.762 / 0.676 | 0.674 / 0.603 / 0.520 | 0.887 / 0.813 / 0.726 | 0.617 / 0.550 / 0.476 |
| xstage2.da | 0.409 / 0.357 / 0.287 | 0.432 / 0.380 / 0.311 | 0.386 / 0.334 / 0.264 | 0.377 / 0.324 / 0.255 | 0.442 / 0.389 / 0.321 |
| xstage2.db | 0.404 / 0.354 / 0.288 | 0.425 / 0.376 / 0.310 | 0.382 / 0.332 / 0.266 | 0.372 / 0.322 / 0.256 | 0.435 / 0.385 / 0.320 |
| xstage2.x | 0.133 / 0.207 / 0.312 | 0.102 / 0.175 / 0.278 | 0.165 / 0.240 / 0.348 | 0.182 / 0.256 / 0.361 | 0.083 / 0.158 / 0.264 |
| o2 | 0.369 / 0.427 / 0.521 | 0.366 / 0.422 / 0.515 | 0.372 / 0.432 / 0.528 | 0.363 / 0.419 / 0.511 | 0.375 / 0.438 / 0.541 |
| i3 | 0.071 / 0.129 / 0.222 | 0.069 / 0.126 / 0.218 | 0.073 / 0.133 / 0.226 | 0.068 / 0.125 / 0.216 | 0.073 / 0.134 / 0.233 |
| xstage3.s | 0.640 / 0.598 / 0.558 | 0.721 / 0.676 / 0.635 | 0.561 / 0.520 / 0.482 | 0.773 / 0.728 / 0.685 | 0.512 / 0.475 / 0.444 |
| xstage3.da | 0.409 / 0.357 / 0.288 | 0.433 / 0.380 / 0.311 | 0.386 / 0.334 / 0.264 | 0.377 / 0.325 / 0.255 | 0.442 / 0.389 / 0.321 |
| xstage3.db | 0.404 / 0.354 / 0.288 | 0.425 / 0.376 / 0.310 | 0.382 / 0.332 / 0.266 | 0.373 / 0.323 / 0.256 | 0.435 / 0.385 / 0.320 |
| xstage3.x | 0.123 / 0.199 / 0.308 | 0.093 / 0.167 / 0.274 | 0.153 / 0.231 / 0.343 | 0.170 / 0.246 / 0.356 | 0.075 / 0.152 / 0.261 |
| o3 | 0.254 / 0.341 / 0.481 | 0.250 / 0.336 / 0.474 | 0.258 / 0.348 / 0.489 | 0.248 / 0.333 / 0.470 | 0.266 / 0.360 / 0.508 |
| i4 | 0.254 / 0.341 / 0.481 | 0.250 / 0.336 / 0.474 | 0.258 / 0.348 / 0.489 | 0.248 / 0.333 / 0.470 | 0.266 / 0.360 / 0.508 |
| xstage4.s | 0.822 / 0.808 / 0.814 | 0.900 / 0.884 / 0.888 | 0.743 / 0.732 / 0.741 | 0.951 / 0.933 / 0.935 | 0.693 / 0.687 / 0.705 |
| xstage4.da | 0.409 / 0.356 / 0.287 | 0.432 / 0.379 / 0.310 | 0.386 / 0.333 / 0.263 | 0.376 / 0.324 / 0.254 | 0.442 / 0.389 / 0.320 |
| xstage4.db | 0.403 / 0.353 / 0.287 | 0.425 / 0.375 / 0.309 | 0.382 / 0.332 / 0.265 | 0.372 / 0.322 / 0.254 | 0.435 / 0.385 / 0.320 |
| xstage4.x | 0.138 / 0.217 / 0.331 | 0.106 / 0.183 / 0.295 | 0.170 / 0.252 / 0.369 | 0.188 / 0.267 / 0.382 | 0.088 / 0.168 / 0.282 |
| o4 | 0.437 / 0.553 / 0.739 | 0.431 / 0.545 / 0.730 | 0.443 / 0.562 / 0.750 | 0.428 / 0.541 / 0.723 | 0.452 / 0.577 / 0.773 |

| node at 1.3 V | tt -40 / 27 / 125 °C | ss -40 / 27 / 125 °C | ff -40 / 27 / 125 °C | sf -40 / 27 / 125 °C | fs -40 / 27 / 125 °C |
|---|---|---|---|---|---|
| vref | 0.606 / 0.605 / 0.606 | 0.604 / 0.601 / 0.602 | 0.609 / 0.609 / 0.612 | 0.601 / 0.598 / 0.598 | 0.614 / 0.617 / 0.623 |
| e | 0.775 / 0.656 / 0.472 | 0.776 / 0.656 / 0.473 | 0.775 / 0.655 / 0.472 | 0.773 / 0.654 / 0.471 | 0.776 / 0.656 / 0.473 |
| half | 0.303 / 0.302 / 0.303 | 0.302 / 0.301 / 0.301 | 0.305 / 0.304 / 0.306 | 0.301 / 0.299 / 0.299 | 0.307 / 0.308 / 0.312 |
| bias | 0.720 / 0.822 / 0.955 | 0.637 / 0.740 / 0.874 | 0.802 / 0.904 / 1.036 | 0.583 / 0.686 / 0.822 | 0.861 / 0.962 / 1.092 |
| i1 | 0.303 / 0.302 / 0.303 | 0.302 / 0.301 / 0.301 | 0.305 / 0.304 / 0.306 | 0.301 / 0.299 / 0.299 | 0.307 / 0.308 / 0.312 |
| xstage1.s | 0.871 / 0.770 / 0.639 | 0.952 / 0.850 / 0.718 | 0.790 / 0.690 / 0.561 | 1.004 / 0.901 / 0.768 | 0.734 / 0.637 / 0.514 |
| xstage1.da | 0.409 / 0.357 / 0.288 | 0.432 / 0.380 / 0.311 | 0.386 / 0.334 / 0.264 | 0.377 / 0.324 / 0.255 | 0.442 / 0.389 / 0.321 |
| xstage1.db | 0.404 / 0.354 / 0.288 | 0.425 / 0.376 / 0.310 | 0.382 / 0.332 / 0.266 | 0.372 / 0.323 / 0.257 | 0.435 / 0.385 / 0.320 |
| xstage1.x | 0.140 / 0.214 / 0.316 | 0.108 / 0.181 / 0.281 | 0.173 / 0.248 / 0.352 | 0.191 / 0.264 / 0.365 | 0.090 / 0.164 / 0.267 |
| o1 | 0.486 / 0.514 / 0.562 | 0.484 / 0.510 / 0.557 | 0.489 / 0.519 / 0.568 | 0.481 / 0.507 / 0.553 | 0.493 / 0.526 / 0.579 |
| i2 | 0.186 / 0.215 / 0.262 | 0.185 / 0.213 / 0.259 | 0.188 / 0.218 / 0.266 | 0.184 / 0.212 / 0.257 | 0.189 / 0.220 / 0.271 |
| xstage2.s | 0.755 / 0.683 / 0.598 | 0.836 / 0.763 / 0.677 | 0.675 / 0.604 / 0.521 | 0.888 / 0.814 / 0.727 | 0.618 / 0.551 / 0.476 |
| xstage2.da | 0.409 / 0.357 / 0.288 | 0.432 / 0.380 / 0.311 | 0.386 / 0.334 / 0.265 | 0.377 / 0.325 / 0.255 | 0.442 / 0.389 / 0.321 |
| xstage2.db | 0.404 / 0.354 / 0.288 | 0.426 / 0.376 / 0.310 | 0.382 / 0.332 / 0.266 | 0.373 / 0.323 / 0.257 | 0.435 / 0.385 / 0.320 |
| xstage2.x | 0.133 / 0.207 / 0.312 | 0.101 / 0.174 / 0.277 | 0.164 / 0.240 / 0.348 | 0.182 / 0.256 / 0.361 | 0.083 / 0.158 / 0.264 |
| o2 | 0.369 / 0.427 / 0.521 | 0.366 / 0.423 / 0.515 | 0.373 / 0.433 / 0.528 | 0.364 / 0.420 / 0.511 | 0.376 / 0.439 / 0.541 |
| i3 | 0.071 / 0.130 / 0.222 | 0.069 / 0.126 / 0.218 | 0.073 / 0.133 / 0.226 | 0.069 / 0.126 / 0.217 | 0.073 / 0.134 / 0.233 |
| xstage3.s | 0.641 / 0.598 / 0.558 | 0.722 / 0.677 / 0.636 | 0.562 / 0.521 / 0.483 | 0.774 / 0.729 / 0.686 | 0.512 / 0.475 / 0.445 |
| xstage3.da | 0.410 / 0.357 / 0.288 | 0.433 / 0.380 / 0.311 | 0.387 / 0.334 / 0.265 | 0.377 / 0.325 / 0.255 | 0.443 / 0.390 / 0.321 |
| xstage3.db | 0.404 / 0.354 / 0.288 | 0.426 / 0.376 / 0.310 | 0.382 / 0.332 / 0.266 | 0.373 / 0.323 / 0.257 | 0.435 / 0.385 / 0.320 |
| xstage3.x | 0.123 / 0.199 / 0.308 | 0.092 / 0.167 / 0.274 | 0.153 / 0.231 / 0.343 | 0.170 / 0.246 / 0.356 | 0.075 / 0.151 / 0.261 |
| o3 | 0.254 / 0.342 / 0.481 | 0.251 / 0.336 / 0.475 | 0.258 / 0.348 / 0.489 | 0.249 / 0.334 / 0.471 | 0.266 / 0.360 / 0.508 |
| i4 | 0.254 / 0.342 / 0.481 | 0.251 / 0.336 / 0.475 | 0.258 / 0.348 / 0.489 | 0.249 / 0.334 / 0.471 | 0.266 / 0.360 / 0.508 |
| xstage4.s | 0.823 / 0.809 / 0.815 | 0.901 / 0.885 / 0.890 | 0.744 / 0.733 / 0.742 | 0.953 / 0.936 / 0.938 | 0.694 / 0.688 / 0.706 |
| xstage4.da | 0.409 / 0.357 / 0.287 | 0.432 / 0.380 / 0.310 | 0.386 / 0.333 / 0.264 | 0.377 / 0.324 / 0.255 | 0.442 / 0.389 / 0.320 |
| xstage4.db | 0.404 / 0.354 / 0.288 | 0.425 / 0.376 / 0.310 | 0.382 / 0.332 / 0.266 | 0.373 / 0.323 / 0.256 | 0.435 / 0.385 / 0.320 |
| xstage4.x | 0.137 / 0.217 / 0.331 | 0.106 / 0.183 / 0.295 | 0.170 / 0.251 / 0.369 | 0.187 / 0.267 / 0.382 | 0.088 / 0.168 / 0.281 |
| o4 | 0.437 / 0.554 / 0.740 | 0.432 / 0.546 / 0.731 | 0.443 / 0.563 / 0.751 | 0.429 / 0.542 / 0.724 | 0.452 / 0.577 / 0.774 |

Currents at ff, 125 °C, 1.3 V:

| block | current (uA) | budget (uA) |
|---|---|---|
| stage 1 (tail and load) | 0.385 | |
| stage 2 (tail and load) | 0.385 | |
| stage 3 (tail and load) | 0.386 | |
| stage 4 (tail and load) | 0.383 | |
| four stages | 1.539 | 2.5 |
| add/subtract (divider from VREF, followers from VDD) | 0.060 | 1.0 |
| bias diode of the stages (part of the core's budget) | 0.088 | |

The divider's devices sit at a fixed Vgs of Vref/2, so the add/subtract path is far below threshold when cold: it draws 0.15 nA in all at ss, -40 °C, 1.1 V. Its settling and leakage at that current are not studied here.

Made by `tclsh sizing/run.tcl` (decks `build/sizing/headroom/headroom_*.sp`). The core, the averaging OTAs and the buffer are ideal here, so their own nodes and currents are not in these tables.

## Supply rejection

The chain alone, with the core and the averaging ideal as in the fit, and the bias diode and every copy real. Each path's share of Vref's line (its change from 1.1 to 1.3 V, in mV/V) at tt is found by holding that path's supply: its copies hang from a fixed 1.2 V, and the pfet copies' gates from a bias diode of their own there on the same ideal law. The tails are the pairs' current sources, the loads the second stages' pfets, the nulling copies the 2/16 um pfets that feed each nulling element, and the followers the subtract followers with their native cascodes. The bias diode carries the ideal current and its own Vds is its Vgs, so nothing in it follows VDD; the line with every copy held is the check that no other path is left.

| path | -40 °C (mV/V) | 27 °C (mV/V) | 125 °C (mV/V) |
|---|---|---|---|
| whole chain | 1.32 | 1.66 | 1.95 |
| tails | 0.99 | 1.22 | 1.33 |
| second-stage loads | 0.07 | 0.06 | 0.07 |
| nulling copies | 0.00 | 0.00 | 0.00 |
| subtract followers | 0.26 | 0.38 | 0.54 |
| bias diode | none | none | none |
| sum of the shares | 1.32 | 1.66 | 1.95 |
| every copy held | 0.00 | 0.00 | 0.00 |

The tails' share by hand: each tail unit copies the bias diode with its drain held at its stage's source level (from the chain at 1.1 V), so d(ln I)/dVDD from 1.1 to 1.3 V is its gds/Id. Each stage's offset moves by its mV per e-fold of tail current (the tails stepped by 5 % in the chain, tt, 1.2 V), and a stage offset reaches Vref at 1/2.5 for s = 2. The estimate is the sum over the four stages of gds/Id times mV per e-fold over 2.5:

| stage | gds/Id at -40 °C (1/V) | gds/Id at 27 °C (1/V) | gds/Id at 125 °C (1/V) | mV per e-fold at -40 °C | mV per e-fold at 27 °C | mV per e-fold at 125 °C |
|---|---|---|---|---|---|---|
| 1 | 0.0794 | 0.0473 | 0.0288 | 10.0 | 17.5 | 24.8 |
| 2 | 0.0577 | 0.0400 | 0.0271 | 9.8 | 17.4 | 24.7 |
| 3 | 0.0516 | 0.0367 | 0.0258 | 9.6 | 17.1 | 24.5 |
| 4 | 0.0665 | 0.0536 | 0.0548 | 9.9 | 17.5 | 24.8 |

| tails' share | -40 °C (mV/V) | 27 °C (mV/V) | 125 °C (mV/V) |
|---|---|---|---|
| simulated (held) | 0.99 | 1.22 | 1.33 |
| by hand | 1.01 | 1.24 | 1.35 |
| ratio | 1.02 | 1.01 | 1.02 |

The attempts, each at the chosen N K over tt, ss, ff, sf and fs and -40, 27 and 125 °C, with the tail and bias-diode unit changed and the rest as chosen. The line is Vref's change from 1.1 to 1.3 V; the DC rejection at each supply end is from the slope there, by the one-sided difference over the points 5 and 10 mV inside it. The copies' area is every tail, load and the bias diode; the current is the four stages and the followers at ff, 125 °C, 1.3 V. Each load keeps its 4/8 um unit, and the nulling element's bias copy its 2/16 um.

| form | worst line (mV/V) | where | least DC rejection (dB) | where | copies' area (um²) | cascodes' area (um²) | current (uA) |
|---|---|---|---|---|---|---|---|
| 4/4 um tail unit, bare followers | 10.11 | sf, 125 °C | 36.7 | sf, -40 °C, 1.1 V | 336 | 0.0 | 1.355 |
| 4/4 um tail unit, native cascode on each follower | 4.21 | sf, 125 °C | 41.2 | sf, -40 °C, 1.1 V | 336 | 4.8 | 1.354 |
| 8/8 um tail unit, native cascode on each follower | 2.43 | sf, 125 °C | 46.3 | sf, -40 °C, 1.1 V | 960 | 4.8 | 1.395 |
| 4/8 um tail unit, native cascode on each follower (chosen) | 3.25 | sf, 125 °C | 42.3 | sf, 125 °C, 1.1 V | 544 | 4.8 | 1.579 |

The rows ask at most 4.0 mV/V of line and at least 48.0 dB of rejection at DC and 1 kHz, at 1.1 and 1.3 V. The fit drops a candidate whose line exceeds 4.0 mV/V at any of the five corners and three temperatures, and reports its least DC rejection beside it (section "N K, s and the subtraction points"). At sf and 1.1 V the rejection stays under 48.0 dB: stage 1's tail when cold, and stage 4's when hot, sit a few thermal voltages from the edge of saturation, where the drain term of the weak-inversion current moves whatever the length. A replica of the tail's Vds at a bias diode of each stage, less bias current, a 4/2 um pair unit and wider mirror units were run and are in `studies/chain_line/attempts.md`; less current reaches the rows, and sizing part 2 sets the stage current. The 8/8 um tail unit moves Vref less than the chosen one, but its gates load the bias line, and in the `chain_step` bench the chain then moved 4.8 mV from 80 to 100 us after the supply ramp at ss, -40 °C (the same study).

Made by `tclsh sizing/run.tcl`, or for this section alone `tclsh sizing/supply.tcl`, on `sizing/sizes.tcl` (decks `build/sizing/supply/shares/*.sp` and `build/sizing/supply/attempts/*/*/*.sp`). Not run here: AC (the `chain_psrr` bench runs it in signoff), mismatch, a real core, real averaging OTAs and the buffer.
## Headroom of the CTAT core

The CTAT core (`rk_ctat`) and its start-up (`rk_startup`) run as exported from xschem, with VREF held at 0.6 V by an ideal source and nothing else on BIAS. They run at tt, ss, ff, sf and fs at 1.1 and 1.3 V, with the temperature swept from 125 down to -40 °C in 5 °C steps. As for the chain, a saturated device's margin is its Vds (Vsd for a pfet) less 3 kT/q, and the table gives the least margin over the sweep in mV with the temperature where it falls. MA1, MB1 and MT1 are the mirror outputs onto G, GB and TB. MLA1 and MLB1 are the amplifier's loads, MPA1 and MPB1 its input pair and MTT1 its tail. In the start-up, the copy stack MS1..MS12 from VDD to SD and the pull-up stack MU1..MU32 from VDD to SU each count as one device.

The least margin of all is -19 mV (MLB1 at fs, 1.3 V, 125 °C).
These fall short of 3 kT/q somewhere in the sweep: MLA1 (fs/1.1, fs/1.3), MLB1 (fs/1.1, fs/1.3). MLA1 is diode connected, so its margin is its own Vsg less 3 kT/q.

| device | tt/1.1 | ss/1.1 | ff/1.1 | sf/1.1 | fs/1.1 | tt/1.3 | ss/1.3 | ff/1.3 | sf/1.3 | fs/1.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| MA1 | 146 (-40) | 109 (-40) | 171 (-40) | 192 (-40) | 65 (-40) | 346 (-40) | 309 (-40) | 371 (-40) | 392 (-40) | 265 (-40) |
| MB1 | 146 (-40) | 109 (-40) | 171 (-40) | 192 (-40) | 65 (-40) | 346 (-40) | 309 (-40) | 371 (-40) | 392 (-40) | 265 (-40) |
| MT1 | 536 (-40) | 522 (-40) | 547 (-40) | 553 (-40) | 511 (-40) | 736 (-40) | 722 (-40) | 747 (-40) | 753 (-40) | 712 (-40) |
| MLA1 | 138 (125) | 200 (125) | 77 (125) | 287 (125) | -15 (125) | 138 (125) | 200 (125) | 77 (125) | 287 (125) | -14 (125) |
| MLB1 | 140 (125) | 202 (125) | 77 (125) | 289 (125) | -18 (125) | 139 (125) | 201 (125) | 77 (125) | 288 (125) | -19 (125) |
| MPA1 | 201 (-40) | 147 (-40) | 253 (-40) | 32 (-40) | 370 (-40) | 399 (-40) | 345 (-40) | 452 (-40) | 230 (-40) | 568 (-40) |
| MPB1 | 200 (-40) | 144 (-40) | 252 (-40) | 31 (-40) | 368 (-40) | 399 (-40) | 343 (-40) | 451 (-40) | 229 (-40) | 568 (-40) |
| MTT1 | 45 (125) | 31 (125) | 60 (125) | 64 (125) | 26 (125) | 47 (125) | 33 (125) | 61 (125) | 66 (125) | 28 (125) |
| MS1..MS12 | 638 (-40) | 622 (-40) | 653 (-40) | 658 (-40) | 612 (-40) | 839 (-40) | 823 (-40) | 853 (-40) | 859 (-40) | 813 (-40) |
| MSD1 | 178 (125) | 188 (125) | 167 (125) | 158 (125) | 196 (125) | 178 (125) | 187 (125) | 167 (125) | 157 (125) | 196 (125) |
| MU1..MU32 | 992 (125) | 992 (125) | 992 (125) | 994 (125) | 988 (125) | 1188 (125) | 1188 (125) | 1188 (125) | 1191 (125) | 1182 (125) |

The sense sinks MSM1..MSM16 and the kick device MK1 are not saturated by design. Once the core runs, the sinks are meant to hold SU close to VSS, so they sit in triode and MK1, whose gate is SU, stays off. The table gives the highest V(SU) over the sweep, which is the sinks' Vds and the Vgs of MK1, and the highest Vgs less Vth of MK1, both in mV.
V(SU) is highest at fs, 1.3 V, -40 °C (29 mV). MK1 stays at least 366 mV below its threshold everywhere.

| figure | tt/1.1 | ss/1.1 | ff/1.1 | sf/1.1 | fs/1.1 | tt/1.3 | ss/1.3 | ff/1.3 | sf/1.3 | fs/1.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| V(SU) | 5.3 (-20) | 5.2 (125) | 5.9 (-40) | 3.1 (125) | 10.0 (20) | 13.9 (-40) | 11.8 (-40) | 14.1 (-40) | 5.7 (-40) | 29.3 (-40) |
| MK1, Vgs less Vth | -402 (125) | -426 (125) | -378 (125) | -369 (125) | -433 (125) | -398 (125) | -422 (125) | -374 (125) | -366 (125) | -427 (125) |

R1 must stay in triode. Its native half MN1..MN6 runs from R to M with its gate on G, and its lvt half MP1..MP4 runs from M to E2 with its gate on VSS and its well on M. We take the native half's Vov as V(G) - V(M) less the Vth of its bottom unit MN6, and the lvt half's as V(M) less the magnitude of the Vth of MP1, both as ngspice reports them at each point. A half is in triode while Vds/Vov stays below 1.

| half | tt/1.1 | ss/1.1 | ff/1.1 | sf/1.1 | fs/1.1 | tt/1.3 | ss/1.3 | ff/1.3 | sf/1.3 | fs/1.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| native MN1..MN6, least Vov (mV) | 218 (-40) | 202 (-40) | 245 (-40) | 258 (-40) | 208 (-40) | 218 (-40) | 202 (-40) | 245 (-40) | 258 (-40) | 208 (-40) |
| native MN1..MN6, largest Vds/Vov | 0.192 (-40) | 0.207 (-40) | 0.171 (-40) | 0.158 (-40) | 0.202 (-40) | 0.192 (-40) | 0.207 (-40) | 0.171 (-40) | 0.158 (-40) | 0.202 (-40) |
| lvt MP1..MP4, least Vov (mV) | 277 (-40) | 161 (-40) | 395 (-40) | 112 (-40) | 326 (125) | 277 (-40) | 161 (-40) | 395 (-40) | 112 (-40) | 326 (125) |
| lvt MP1..MP4, largest Vds/Vov | 0.007 (125) | 0.016 (125) | 0.004 (125) | 0.044 (125) | 0.003 (125) | 0.007 (125) | 0.016 (125) | 0.004 (125) | 0.044 (125) | 0.003 (125) |

Every named node over all corners, supplies and temperatures:

| node | lowest (V) | where | highest (V) | where |
|---|---|---|---|---|
| BIAS | 0.417 | sf, 1.1 V, -40 °C | 1.216 | fs, 1.3 V, 125 °C |
| DA | 0.419 | sf, 1.1 V, -40 °C | 1.211 | fs, 1.3 V, 125 °C |
| E2 | 0.384 | ss, 1.1 V, 125 °C | 0.742 | ff, 1.3 V, -40 °C |
| G | 0.555 | sf, 1.1 V, 125 °C | 0.975 | fs, 1.3 V, -40 °C |
| GB | 0.555 | sf, 1.1 V, 125 °C | 0.975 | fs, 1.3 V, -40 °C |
| M | 0.387 | ss, 1.1 V, 125 °C | 0.743 | ff, 1.3 V, -40 °C |
| R | 0.457 | ss, 1.1 V, 125 °C | 0.785 | ff, 1.3 V, -40 °C |
| TB | 0.426 | sf, 1.3 V, 125 °C | 0.528 | fs, 1.1 V, -40 °C |
| TS | 0.129 | fs, 1.1 V, 125 °C | 0.329 | sf, 1.3 V, -40 °C |
| VCTAT | 0.457 | ss, 1.1 V, 125 °C | 0.785 | ff, 1.3 V, -40 °C |
| SD | 0.260 | sf, 1.3 V, 125 °C | 0.427 | fs, 1.1 V, -40 °C |
| SU | 0.002 | sf, 1.1 V, -40 °C | 0.029 | fs, 1.3 V, -40 °C |

Made by `tclsh sizing/run.tcl` through `sizing::core_headroom_step` (decks `build/sizing/core_headroom/core_headroom_*.sp`).
Not run here: mismatch, the chain on BIAS and the averaging OTAs.

## The native's place, the add/subtract bodies and the bias law

The design review's fault 3 asks for the native nfet_03v3_nvt where its negative Vgs adds headroom, and suggests a cascode on the mirror's output with its gate at a fixed low voltage. We tried that place first, with the same sizes and the gate at VSS. The native's |Vgs| sets the mirror output's drain, and it grows with temperature and at the fast n corners, while the second stage's Vgs, which sets the cascode's drain, falls in both. So the cascode runs out of drain voltage when hot, and at the slow n corners the mirror's output runs out when cold. On the second stage's amplifier, still with its gate at VSS, the native keeps the amplifier's drain 3 kT/q up for nothing and leaves the first stage's drains at the mirror's level. Least margin (Vds less 3 kT/q) of the chosen chain with the native moved to the mirror's output:

| corner and VDD | least margin (mV) | device | temperature (°C) |
|---|---|---|---|
| tt, 1.1 V | -69 | stage4.cascode | 125 |
| ss, 1.1 V | -29 | stage4.cascode | 125 |
| ff, 1.1 V | -91 | stage4.cascode | 125 |
| sf, 1.1 V | -96 | stage4.cascode | 125 |
| fs, 1.1 V | -5 | stage4.cascode | 125 |
| tt, 1.3 V | -69 | stage4.cascode | 125 |
| ss, 1.3 V | -28 | stage4.cascode | 125 |
| ff, 1.3 V | -91 | stage4.cascode | 125 |
| sf, 1.3 V | -96 | stage4.cascode | 125 |
| fs, 1.3 V | -4 | stage4.cascode | 125 |

Fault 4 puts every add/subtract device in its own well with its body on its source. With the divider's top device and the followers' bodies at VSS instead, the same chain gives, at 1.2 V:

| corner | drift (ppm/K) | Vref at 27 °C (V) |
|---|---|---|
| tt | 156.6 | 0.5917 |
| ss | 180.1 | 0.5881 |
| ff | 121.0 | 0.5959 |

The law of the stage bias was fixed at T^2 for the fit. With the same K, pair unit and placement, N refitted from 10 to 40 for a constant bias and for a PTAT bias (the PNP on the same law) gives, at 1.2 V, the least worst-corner drift with Vref at 27 °C inside its window:

| law | N | worst drift (ppm/K) | Vref at 27 °C, tt / ss / ff (V) | least margin at 1.2 V (mV) |
|---|---|---|---|---|
| T^0 | 40 | 329.9 | 0.630 / 0.626 / 0.634 | 25 |
| T^1 | 40 | 134.7 | 0.630 / 0.626 / 0.634 | 27 |

These two were not screened at 1.1 and 1.3 V or at sf and fs.

Made by `tclsh sizing/run.tcl` (decks `build/sizing/variants/cascode/*.sp`, `body/*.sp`, `law0/*.sp` and `law1/*.sp`).

## Re-checks

Each check is a numpy script in `sizing/recheck/` run on the raw sweep of its step at tt (logs in `build/sizing/recheck/`).

| step | simulated | second figure | difference |
|---|---|---|---|
| PNP slope at 27 °C, 400n_t2 | -1.823 mV/K (numpy fit) | -1.886 mV/K (thesis section 1.3.1, eta 4, Vg0 1.17 V) | 0.063 mV/K |
| stage offset at 27 °C | 0.2120 V | 0.2081 V, n(T) (kT/q) ln(56) | largest over the sweep 13.3 mV |
| box drift of the chosen chain | 19.99 ppm/K (Tcl) | 19.99 ppm/K (numpy) | 0.000 ppm/K |

The thesis expression is steeper than the kit by a few percent because its constants (eta 4, Vg0 1.17 V) are not the kit's (xti 5, eg 1.125 eV). The stage offset sits above n VT ln(N K) because side A runs in moderate inversion, where the local n of the single device is not the whole story; a factor of 2 or a swapped sign would still stand out in both.
