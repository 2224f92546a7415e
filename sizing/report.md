# Sizing of the PTAT chain

This report is written by `tclsh sizing/run.tcl -kit sky130A -corners "tt ss ff" -hold "28 2 4 {1 2}"`, which runs every deck named below in `build/sizing/` and writes `sizing/sizes.tcl` beside it. Every run uses the kit's combined models in the kit's simulator mode (its spinit, which sets ngbehavior=hsa, is copied into each run folder), one thread and `seed=1`.

| figure | value |
|---|---|
| pair | N = 28 (side A 1 unit, side B 28 units of pfet_01v8_lvt 4/4 um) |
| mirror | K = 2:1 (nfet_01v8_lvt 4/1 um units) |
| N K | 56 |
| subtractions s | 2, after stage 1 and 2 |
| bias law of the chain | (T/300.15 K)^2, 50 nA a unit at 27 °C |
| drift and Vref at 27 °C, tt, 1.2 V, ideal core | 21.2 ppm/K, 0.6041 V |
| drift and Vref at 27 °C, ss, 1.2 V, ideal core | 36.9 ppm/K, 0.6004 V |
| drift and Vref at 27 °C, ff, 1.2 V, ideal core | 25.6 ppm/K, 0.6083 V |
| worst line of the chain, five corners, -40 to 125 °C | 3.19 mV/V (sf 125 °C) |
| least DC rejection of the chain, five corners, 1.1 and 1.3 V | 42.5 dB (sf, 125 °C, 1.1 V) |
| least headroom margin, five corners, 1.1 and 1.3 V | 7 mV (stage3.cascode, sf, 1.1 V, 65.0 °C) |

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
| T^0 | ff | 0.1906 / 0.2145 / 0.2488 | 0.352 | 111.9 | 1.04 |
| T^1 | tt | 0.1859 / 0.2120 / 0.2520 | 0.401 | 93.5 | -1.20 |
| T^1 | ss | 0.1842 / 0.2097 / 0.2497 | 0.397 | 92.5 | -1.45 |
| T^1 | ff | 0.1876 / 0.2145 / 0.2550 | 0.408 | 94.1 | -1.04 |
| T^2 | tt | 0.1831 / 0.2120 / 0.2588 | 0.459 | 75.7 | -2.08 |
| T^2 | ss | 0.1815 / 0.2097 / 0.2560 | 0.452 | 75.5 | -2.23 |
| T^2 | ff | 0.1847 / 0.2145 / 0.2623 | 0.470 | 75.2 | -2.02 |

A steeper law gives a steeper offset and a deeper bow. Which law the chain needs is decided on the whole chain, where the PNP's own bow counts too (section "The native's place, the add/subtract bodies and the bias law"). The slope factor n(T) of one pair unit, diode connected with its body on its source, at the geometric mean of the two sides' unit currents (13.4 nA at 27 °C, scaled as T^2), from its own deck:

| corner | n at -40 °C | n at 27 °C | n at 125 °C |
|---|---|---|---|
| tt | 2.278 | 1.999 | 1.778 |
| ss | 2.268 | 1.985 | 1.780 |
| ff | 2.286 | 2.011 | 1.698 |

Made by `tclsh sizing/run.tcl` (decks `build/sizing/stage/stage_law*_*.sp` and `build/sizing/slope_factor/slope_factor_*.sp`). Not run here: sf and fs, other inputs than 0.28 V, and mismatch.

## N K, s and the subtraction points

Four equal stages and the add/subtract path run at schematic level from kit devices, one instance a unit, against one PNP unit. The core and the averaging are ideal: the PNP and the stage bias carry (T/300.15 K)^2 from ideal sources, and Vref = (VCTAT + VPTAT)/2 is a B source, so these figures are the chain's own. Every add/subtract device has its body on its source. All four stages share one N K. The fit runs at 1.2 V. It scans N from 6 to 22 at K = 3 with 4/4 um pair units for s = 1 and 3, and for s = 2 it scans K = 2 (N 10 to 34), 3 (N 6 to 22) and 4 (N 5 to 16) with pair units of 4/4 um and K = 2 (N 10 to 50), 3 (N 6 to 30) and 4 (N 5 to 20) with 4/2 um, in each of the three placements. A candidate stays when its Vref at 27 °C lies in 0.54 to 0.66 V at tt, ss and ff and its saturated devices all keep 3 kT/q there. Those then run in batches of 12, least worst-corner box drift first, at tt, ss, ff, sf and fs at 1.1, 1.105, 1.11, 1.29, 1.295 and 1.3 V, until a batch holds one whose margins all hold there, whose line holds the chain's 4 mV/V (section "Supply rejection") and whose stages all keep 45 degrees of phase margin (section "Stage loop"). Of those, the least drifting is chosen, or one within 5 ppm/K of it that drifts less at sf and fs.

This run did not scan. It held N = 28, K = 2, 4/4 um pair units and the subtractions after stage 1 and 2, and put that one candidate through the screens, so the tables below hold it alone. In the kit's simulator mode every point of a DC sweep is a fresh operating point, and some scanned candidates (N = 6 to 9 at K = 3 with one subtraction) ran for more than eight minutes on a single point's transient op (then 20 ms long, now 2 ms), so the scan of about 1,100 decks was not rerun. The held candidate is the one that the scan chose in ngspice's own mode (commit 7f68989).

| placement (after stage) | s | best N, K, pair L (um) | worst drift (ppm/K) | Vref at 27 °C, tt / ss / ff (V) | least margin at 1.2 V (mV) | holds the window and margins |
|---|---|---|---|---|---|---|
| 1, 2 | 2 | 28, 2, 4 | 36.9 | 0.604 / 0.600 / 0.608 | 8 | yes |

The 1 screened at both supplies and five corners (names give N, K, the pair unit's L and the placement):

| candidate | worst drift at 1.2 V (ppm/K) | least margin (mV) | where | worst line (mV/V) | least DC rejection (dB) |
|---|---|---|---|---|---|
| n28_k2_l4_after1-2 | 36.9 | 7 | stage3.cascode, sf, 1.1 V, 65.0 °C | 3.19 (sf, 125 °C) | 42.5 (sf, 125 °C, 1.1 V) |

The chosen chain is N = 28 (side B has 28 units of side A's one, 4/4 um each), K = 2:1 and N K = 56, with s = 2 subtractions after stage 1 and 2. Its drift at each supply:

| VDD | drift tt (ppm/K) | drift ss (ppm/K) | drift ff (ppm/K) | Vref at 27 °C, tt (V) | Vref at 27 °C, ss (V) | Vref at 27 °C, ff (V) |
|---|---|---|---|---|---|---|
| 1.1 V | 21.7 | 37.3 | 25.3 | 0.6039 | 0.6001 | 0.6081 |
| 1.2 V | 21.2 | 36.9 | 25.6 | 0.6041 | 0.6004 | 0.6083 |
| 1.3 V | 20.8 | 36.6 | 25.7 | 0.6042 | 0.6005 | 0.6084 |

Each stage's offset at 27 °C and its end-to-end slope, tt, 1.2 V:

| stage | offset at 27 °C (V) | slope (mV/K) | bow (mV) |
|---|---|---|---|
| 1 | 0.2120 | 0.459 | -2.06 |
| 2 | 0.2120 | 0.460 | -2.04 |
| 3 | 0.2122 | 0.461 | -1.95 |
| 4 | 0.2120 | 0.458 | -1.98 |

The bias law sets the slope of every offset, so the core must hold it (a T^2 law is the chain's target). At the edges of a band of 0.15 either side, with the PNP on the same law:

| law | drift tt (ppm/K) | drift ss (ppm/K) | drift ff (ppm/K) |
|---|---|---|---|
| T^1.85 | 41.6 | 58.9 | 21.8 |
| T^2.15 | 36.2 | 29.0 | 57.2 |

Made by `tclsh sizing/run.tcl` (decks `build/sizing/chain/scan/*.sp`, `screen/*.sp` and `law*/*.sp`). The drift at sf and fs is in section "Stage loop" (the specification's drift row names tt, ss and ff). Not run here: mismatch, a real core, real averaging OTAs and the buffer.

## Stage loop

Each stage is run again at its level in the chain (Vref held at 0.605 V, the benches' value for tt, 27 °C), with its loop opened at FB by a Middlebrook probe (two AC runs) and its real load: the subtract follower where one follows and the next stage with its own loop closed (deck text from `benches/rk_blocks/decks.tcl`, the same as the `stage_loop` bench). The Miller cap is 0.25 pF in series with 1 nfet_01v8_lvt of 1.1/1.1 um, whose gate sits one replica Vgs above a copy of DA's level, fed by a pfet_01v8_lvt of 1.4/16 um from the bias line. The fit drops a candidate whose least phase margin over the four stages falls under 45 degrees at tt, ss, ff, sf or fs, -40 or 125 °C, 1.1 or 1.3 V, and where two candidates lie within 5 ppm/K of each other at tt, ss and ff it takes the one that drifts less at sf and fs.

| candidate | least phase margin (deg) | where (corner, V, °C, stage) | least gain margin (dB) | where | worst drift at sf and fs (ppm/K) |
|---|---|---|---|---|---|
| n28_k2_l4_after1-2 | 69.0 | sf, 1.1, -40, 3 | 11.8 | sf, 1.3, 125, 1 | 89.8 |

The chosen chain, n28_k2_l4_after1-2, at each point (least over the four stages):

| corner | VDD (V) | temperature (°C) | phase margin (deg) | gain margin (dB) | crossover (kHz) | DC loop gain (dB) |
|---|---|---|---|---|---|---|
| tt | 1.1 | -40 | 112.3 (stage 3) | 13.8 (stage 4) | 763 | 77.4 |
| tt | 1.1 | 125 | 87.1 (stage 4) | 13.3 (stage 4) | 692 | 77.4 |
| tt | 1.3 | -40 | 116.3 (stage 3) | 13.8 (stage 4) | 704 | 77.5 |
| tt | 1.3 | 125 | 87.9 (stage 4) | 13.2 (stage 4) | 703 | 77.9 |
| ss | 1.1 | -40 | 98.8 (stage 3) | 13.4 (stage 3) | 1446 | 77.2 |
| ss | 1.1 | 125 | 87.0 (stage 4) | 13.6 (stage 4) | 689 | 79.6 |
| ss | 1.3 | -40 | 104.7 (stage 3) | 13.4 (stage 3) | 1359 | 77.2 |
| ss | 1.3 | 125 | 88.6 (stage 4) | 13.3 (stage 4) | 710 | 80.0 |
| ff | 1.1 | -40 | 118.2 (stage 2) | 13.7 (stage 4) | 601 | 75.1 |
| ff | 1.1 | 125 | 86.4 (stage 4) | 13.1 (stage 4) | 688 | 73.6 |
| ff | 1.3 | -40 | 117.5 (stage 2) | 13.7 (stage 4) | 596 | 75.2 |
| ff | 1.3 | 125 | 87.1 (stage 4) | 13.0 (stage 4) | 697 | 74.1 |
| sf | 1.1 | -40 | 69.0 (stage 3) | 13.2 (stage 3) | 2314 | 78.3 |
| sf | 1.1 | 125 | 95.6 (stage 4) | 11.9 (stage 1) | 745 | 79.0 |
| sf | 1.3 | -40 | 69.4 (stage 3) | 13.0 (stage 3) | 2358 | 78.4 |
| sf | 1.3 | 125 | 100.1 (stage 4) | 11.8 (stage 1) | 806 | 79.3 |
| fs | 1.1 | -40 | 99.1 (stage 2) | 14.0 (stage 4) | 421 | 56.6 |
| fs | 1.1 | 125 | 77.6 (stage 4) | 13.8 (stage 4) | 646 | 62.7 |
| fs | 1.3 | -40 | 94.5 (stage 2) | 14.2 (stage 4) | 402 | 56.7 |
| fs | 1.3 | 125 | 78.2 (stage 4) | 13.7 (stage 4) | 651 | 63.4 |

Drift of the chosen chain at the skewed corners, which the specification's drift row does not bind:

| VDD | drift sf (ppm/K) | drift fs (ppm/K) |
|---|---|---|
| 1.1 V | 47.5 | 88.7 |
| 1.3 V | 47.4 | 89.8 |

Made by `tclsh sizing/run.tcl` (decks `build/sizing/chain/loop/*.sp`). The compensations tried before this one, with their margins and their recovery after a supply ramp, are in `studies/stage_loop/attempts.md`. Not run here: the large-step benches (`stage_step`, `chain_step`), which run in signoff on the schematic, and mismatch.

## Headroom

The chosen chain runs at tt, ss, ff, sf and fs at 1.1 and 1.3 V, from -40 to 125 °C in 5 °C steps, with the same ideal core and averaging as the fit. For each saturated device the table gives the least margin over the sweep, Vds less 3 kT/q in mV, and the temperature where it falls. Tail and load are the pfet current sources, pair A and B the two sides from the common source to their drains, mirror out the mirror's output (its drain is DA), amplifier the second stage's nfet (drain X) and cascode the native from OUT to X. A sink, a follower and the follower's native cascode (from VDD to the follower's drain) of the add/subtract path follow each subtraction.

The least margin of all is 7 mV (stage3.cascode at sf, 1.1 V, 65.0 °C).

| device | tt/1.1 | ss/1.1 | ff/1.1 | sf/1.1 | fs/1.1 | tt/1.3 | ss/1.3 | ff/1.3 | sf/1.3 | fs/1.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| stage1.tail | 170 (-40) | 89 (-40) | 251 (-40) | 39 (-40) | 306 (-40) | 369 (-40) | 288 (-40) | 450 (-40) | 236 (-40) | 505 (-40) |
| stage1.pair_a | 247 (125) | 303 (125) | 193 (125) | 409 (125) | 89 (125) | 248 (125) | 304 (125) | 193 (125) | 409 (125) | 89 (125) |
| stage1.pair_b | 247 (125) | 304 (125) | 191 (125) | 407 (125) | 90 (125) | 247 (125) | 304 (125) | 191 (125) | 408 (125) | 90 (125) |
| stage1.mirror_out | 184 (125) | 208 (125) | 161 (125) | 152 (125) | 218 (125) | 185 (125) | 208 (125) | 161 (125) | 152 (125) | 218 (125) |
| stage1.amplifier | 81 (-40) | 49 (-40) | 115 (-40) | 133 (-40) | 30 (-40) | 81 (-40) | 48 (-40) | 115 (-40) | 133 (-40) | 30 (-40) |
| stage1.cascode | 142 (125) | 173 (125) | 111 (125) | 82 (125) | 210 (125) | 142 (125) | 174 (125) | 112 (125) | 83 (125) | 210 (125) |
| stage1.load | 436 (125) | 441 (125) | 430 (125) | 445 (125) | 418 (125) | 635 (125) | 640 (125) | 629 (125) | 645 (125) | 618 (125) |
| subtract1.sink | 125 (-40) | 123 (-40) | 127 (-40) | 122 (-40) | 128 (-40) | 125 (-40) | 124 (-40) | 127 (-40) | 123 (-40) | 128 (-40) |
| subtract1.follower | 387 (-40) | 369 (-40) | 405 (-40) | 417 (-40) | 358 (-40) | 395 (-40) | 377 (-40) | 413 (-40) | 425 (-40) | 365 (-40) |
| subtract1.cascode | 222 (125) | 245 (125) | 199 (125) | 196 (125) | 244 (125) | 407 (125) | 430 (125) | 382 (125) | 380 (125) | 430 (125) |
| stage2.tail | 286 (-40) | 205 (-40) | 366 (-40) | 154 (-40) | 423 (-40) | 485 (-40) | 404 (-40) | 566 (-40) | 352 (-40) | 622 (-40) |
| stage2.pair_a | 206 (125) | 261 (125) | 152 (125) | 367 (125) | 51 (125) | 207 (125) | 262 (125) | 153 (125) | 368 (125) | 51 (125) |
| stage2.pair_b | 206 (125) | 262 (125) | 151 (125) | 366 (125) | 52 (125) | 206 (125) | 263 (125) | 151 (125) | 366 (125) | 52 (125) |
| stage2.mirror_out | 185 (125) | 208 (125) | 161 (125) | 152 (125) | 218 (125) | 185 (125) | 208 (125) | 162 (125) | 152 (125) | 218 (125) |
| stage2.amplifier | 73 (-40) | 41 (-40) | 106 (-40) | 124 (-40) | 23 (-40) | 73 (-40) | 41 (-40) | 106 (-40) | 124 (-40) | 22 (-40) |
| stage2.cascode | 105 (125) | 135 (125) | 75 (125) | 46 (125) | 175 (125) | 105 (125) | 136 (125) | 76 (125) | 46 (125) | 175 (125) |
| stage2.load | 477 (125) | 483 (125) | 470 (125) | 487 (125) | 457 (125) | 677 (125) | 682 (125) | 670 (125) | 687 (125) | 657 (125) |
| subtract2.sink | 10 (-40) | 7 (-40) | 12 (-40) | 7 (-40) | 12 (-40) | 10 (-40) | 8 (-40) | 12 (-40) | 8 (-40) | 12 (-40) |
| subtract2.follower | 404 (-40) | 386 (-40) | 422 (-40) | 434 (-40) | 375 (-40) | 411 (-40) | 393 (-40) | 429 (-40) | 441 (-40) | 381 (-40) |
| subtract2.cascode | 255 (125) | 278 (125) | 231 (125) | 230 (125) | 276 (125) | 441 (125) | 465 (125) | 415 (125) | 414 (125) | 462 (125) |
| stage3.tail | 400 (-40) | 320 (-40) | 480 (-40) | 268 (-40) | 529 (-40) | 599 (-40) | 519 (-40) | 679 (-40) | 466 (-40) | 728 (-40) |
| stage3.pair_a | 161 (55) | 216 (65) | 107 (45) | 323 (70) | 7 (10) | 162 (55) | 217 (65) | 107 (45) | 324 (70) | 7 (10) |
| stage3.pair_b | 163 (75) | 219 (80) | 108 (65) | 323 (85) | 11 (35) | 164 (75) | 220 (80) | 108 (65) | 324 (90) | 12 (35) |
| stage3.mirror_out | 185 (125) | 208 (125) | 161 (125) | 152 (125) | 218 (125) | 185 (125) | 208 (125) | 162 (125) | 152 (125) | 218 (125) |
| stage3.amplifier | 63 (-40) | 32 (-40) | 94 (-40) | 111 (-40) | 14 (-40) | 63 (-40) | 32 (-40) | 94 (-40) | 111 (-40) | 14 (-40) |
| stage3.cascode | 64 (50) | 91 (40) | 37 (55) | 7 (65) | 130 (-40) | 64 (50) | 92 (40) | 37 (55) | 7 (65) | 130 (-40) |
| stage3.load | 518 (125) | 524 (125) | 510 (125) | 528 (125) | 490 (125) | 717 (125) | 724 (125) | 709 (125) | 728 (125) | 690 (125) |
| stage4.tail | 185 (125) | 110 (125) | 257 (125) | 64 (125) | 293 (125) | 383 (125) | 308 (125) | 456 (125) | 260 (125) | 492 (125) |
| stage4.pair_a | 352 (-40) | 407 (-40) | 296 (-40) | 514 (-40) | 190 (-40) | 352 (-40) | 408 (-40) | 297 (-40) | 515 (-40) | 191 (-40) |
| stage4.pair_b | 357 (-40) | 414 (-40) | 301 (-40) | 518 (-40) | 197 (-40) | 358 (-40) | 415 (-40) | 301 (-40) | 519 (-40) | 198 (-40) |
| stage4.mirror_out | 184 (125) | 207 (125) | 160 (125) | 151 (125) | 217 (125) | 184 (125) | 208 (125) | 161 (125) | 152 (125) | 218 (125) |
| stage4.amplifier | 78 (-40) | 46 (-40) | 112 (-40) | 129 (-40) | 27 (-40) | 78 (-40) | 45 (-40) | 111 (-40) | 129 (-40) | 27 (-40) |
| stage4.cascode | 237 (-40) | 264 (-40) | 210 (-40) | 178 (-40) | 303 (-40) | 238 (-40) | 265 (-40) | 210 (-40) | 179 (-40) | 304 (-40) |
| stage4.load | 259 (125) | 269 (125) | 248 (125) | 275 (125) | 225 (125) | 458 (125) | 468 (125) | 447 (125) | 474 (125) | 424 (125) |

Node voltages in volts (27 °C lies between sweep points and is interpolated):

| node at 1.1 V | tt -40 / 27 / 125 °C | ss -40 / 27 / 125 °C | ff -40 / 27 / 125 °C | sf -40 / 27 / 125 °C | fs -40 / 27 / 125 °C |
|---|---|---|---|---|---|
| vref | 0.606 / 0.604 / 0.605 | 0.603 / 0.600 / 0.601 | 0.608 / 0.608 / 0.611 | 0.600 / 0.597 / 0.596 | 0.614 / 0.616 / 0.623 |
| e | 0.775 / 0.656 / 0.472 | 0.776 / 0.656 / 0.473 | 0.775 / 0.655 / 0.472 | 0.773 / 0.654 / 0.471 | 0.776 / 0.656 / 0.473 |
| half | 0.303 / 0.302 / 0.303 | 0.302 / 0.300 / 0.300 | 0.304 / 0.304 / 0.305 | 0.300 / 0.298 / 0.298 | 0.307 / 0.308 / 0.311 |
| bias | 0.520 / 0.622 / 0.755 | 0.437 / 0.540 / 0.674 | 0.602 / 0.704 / 0.836 | 0.383 / 0.486 / 0.622 | 0.661 / 0.762 / 0.892 |
| i1 | 0.303 / 0.302 / 0.303 | 0.302 / 0.300 / 0.300 | 0.304 / 0.304 / 0.305 | 0.300 / 0.298 / 0.298 | 0.307 / 0.308 / 0.311 |
| xstage1.s | 0.870 / 0.769 / 0.638 | 0.951 / 0.849 / 0.717 | 0.789 / 0.689 / 0.560 | 1.001 / 0.899 / 0.766 | 0.734 / 0.636 / 0.513 |
| xstage1.da | 0.409 / 0.356 / 0.287 | 0.432 / 0.379 / 0.311 | 0.386 / 0.333 / 0.264 | 0.376 / 0.324 / 0.255 | 0.441 / 0.389 / 0.321 |
| xstage1.db | 0.403 / 0.354 / 0.288 | 0.425 / 0.375 / 0.310 | 0.382 / 0.332 / 0.266 | 0.371 / 0.322 / 0.256 | 0.435 / 0.385 / 0.320 |
| xstage1.x | 0.142 / 0.215 / 0.316 | 0.109 / 0.181 / 0.280 | 0.175 / 0.250 / 0.353 | 0.193 / 0.266 / 0.367 | 0.090 / 0.164 / 0.266 |
| o1 | 0.486 / 0.514 / 0.561 | 0.483 / 0.510 / 0.556 | 0.489 / 0.518 / 0.567 | 0.480 / 0.506 / 0.552 | 0.493 / 0.525 / 0.579 |
| i2 | 0.185 / 0.214 / 0.261 | 0.184 / 0.212 / 0.258 | 0.187 / 0.217 / 0.264 | 0.182 / 0.211 / 0.256 | 0.188 / 0.219 / 0.270 |
| xstage2.s | 0.754 / 0.682 / 0.597 | 0.834 / 0.761 / 0.675 | 0.673 / 0.603 / 0.520 | 0.886 / 0.813 / 0.725 | 0.617 / 0.549 / 0.475 |
| xstage2.da | 0.409 / 0.357 / 0.287 | 0.432 / 0.380 / 0.311 | 0.386 / 0.334 / 0.264 | 0.377 / 0.324 / 0.255 | 0.442 / 0.389 / 0.321 |
| xstage2.db | 0.404 / 0.354 / 0.288 | 0.425 / 0.376 / 0.310 | 0.382 / 0.332 / 0.266 | 0.372 / 0.322 / 0.256 | 0.435 / 0.385 / 0.320 |
| xstage2.x | 0.134 / 0.208 / 0.312 | 0.102 / 0.174 / 0.276 | 0.166 / 0.242 / 0.348 | 0.184 / 0.257 / 0.362 | 0.083 / 0.157 / 0.262 |
| o2 | 0.368 / 0.426 / 0.520 | 0.365 / 0.422 / 0.514 | 0.372 / 0.432 / 0.527 | 0.363 / 0.418 / 0.510 | 0.375 / 0.438 / 0.540 |
| i3 | 0.070 / 0.128 / 0.220 | 0.068 / 0.125 / 0.217 | 0.072 / 0.132 / 0.224 | 0.067 / 0.124 / 0.215 | 0.072 / 0.133 / 0.231 |
| xstage3.s | 0.639 / 0.597 / 0.556 | 0.720 / 0.675 / 0.634 | 0.560 / 0.519 / 0.481 | 0.772 / 0.727 / 0.684 | 0.511 / 0.474 / 0.443 |
| xstage3.da | 0.409 / 0.357 / 0.288 | 0.433 / 0.380 / 0.311 | 0.386 / 0.334 / 0.264 | 0.377 / 0.325 / 0.255 | 0.442 / 0.389 / 0.321 |
| xstage3.db | 0.404 / 0.354 / 0.288 | 0.425 / 0.376 / 0.310 | 0.382 / 0.332 / 0.266 | 0.373 / 0.323 / 0.256 | 0.435 / 0.385 / 0.320 |
| xstage3.x | 0.123 / 0.199 / 0.308 | 0.092 / 0.166 / 0.272 | 0.154 / 0.232 / 0.343 | 0.171 / 0.247 / 0.356 | 0.074 / 0.151 / 0.259 |
| o3 | 0.253 / 0.340 / 0.479 | 0.249 / 0.335 / 0.473 | 0.257 / 0.347 / 0.487 | 0.247 / 0.332 / 0.469 | 0.265 / 0.359 / 0.507 |
| i4 | 0.253 / 0.340 / 0.479 | 0.249 / 0.335 / 0.473 | 0.257 / 0.347 / 0.487 | 0.247 / 0.332 / 0.469 | 0.265 / 0.359 / 0.507 |
| xstage4.s | 0.821 / 0.807 / 0.813 | 0.899 / 0.883 / 0.887 | 0.743 / 0.731 / 0.740 | 0.950 / 0.932 / 0.934 | 0.692 / 0.686 / 0.704 |
| xstage4.da | 0.409 / 0.356 / 0.287 | 0.432 / 0.379 / 0.310 | 0.386 / 0.333 / 0.263 | 0.376 / 0.324 / 0.254 | 0.442 / 0.389 / 0.320 |
| xstage4.db | 0.403 / 0.353 / 0.287 | 0.425 / 0.375 / 0.309 | 0.382 / 0.332 / 0.265 | 0.372 / 0.322 / 0.255 | 0.435 / 0.385 / 0.320 |
| xstage4.x | 0.139 / 0.218 / 0.332 | 0.106 / 0.183 / 0.294 | 0.172 / 0.253 / 0.371 | 0.190 / 0.269 / 0.383 | 0.088 / 0.167 / 0.281 |
| o4 | 0.436 / 0.552 / 0.738 | 0.430 / 0.544 / 0.728 | 0.442 / 0.561 / 0.749 | 0.427 / 0.540 / 0.722 | 0.451 / 0.576 / 0.772 |

| node at 1.3 V | tt -40 / 27 / 125 °C | ss -40 / 27 / 125 °C | ff -40 / 27 / 125 °C | sf -40 / 27 / 125 °C | fs -40 / 27 / 125 °C |
|---|---|---|---|---|---|
| vref | 0.606 / 0.604 / 0.605 | 0.603 / 0.601 / 0.601 | 0.609 / 0.608 / 0.611 | 0.601 / 0.597 / 0.597 | 0.614 / 0.616 / 0.623 |
| e | 0.775 / 0.656 / 0.472 | 0.776 / 0.656 / 0.473 | 0.775 / 0.655 / 0.472 | 0.773 / 0.654 / 0.471 | 0.776 / 0.656 / 0.473 |
| half | 0.303 / 0.302 / 0.303 | 0.302 / 0.300 / 0.301 | 0.304 / 0.304 / 0.305 | 0.300 / 0.299 / 0.299 | 0.307 / 0.308 / 0.311 |
| bias | 0.720 / 0.822 / 0.955 | 0.637 / 0.740 / 0.874 | 0.802 / 0.904 / 1.036 | 0.583 / 0.686 / 0.822 | 0.861 / 0.962 / 1.092 |
| i1 | 0.303 / 0.302 / 0.303 | 0.302 / 0.300 / 0.301 | 0.304 / 0.304 / 0.305 | 0.300 / 0.299 / 0.299 | 0.307 / 0.308 / 0.311 |
| xstage1.s | 0.871 / 0.769 / 0.638 | 0.952 / 0.850 / 0.717 | 0.790 / 0.689 / 0.560 | 1.004 / 0.901 / 0.767 | 0.734 / 0.636 / 0.513 |
| xstage1.da | 0.409 / 0.357 / 0.288 | 0.432 / 0.380 / 0.311 | 0.386 / 0.334 / 0.264 | 0.376 / 0.324 / 0.255 | 0.442 / 0.389 / 0.321 |
| xstage1.db | 0.404 / 0.354 / 0.288 | 0.425 / 0.376 / 0.310 | 0.382 / 0.332 / 0.266 | 0.372 / 0.323 / 0.257 | 0.435 / 0.385 / 0.320 |
| xstage1.x | 0.142 / 0.215 / 0.316 | 0.109 / 0.181 / 0.280 | 0.175 / 0.250 / 0.353 | 0.193 / 0.266 / 0.366 | 0.090 / 0.164 / 0.266 |
| o1 | 0.486 / 0.514 / 0.562 | 0.483 / 0.510 / 0.557 | 0.489 / 0.519 / 0.568 | 0.481 / 0.507 / 0.552 | 0.493 / 0.525 / 0.579 |
| i2 | 0.186 / 0.215 / 0.261 | 0.184 / 0.212 / 0.259 | 0.188 / 0.217 / 0.265 | 0.183 / 0.211 / 0.257 | 0.189 / 0.220 / 0.270 |
| xstage2.s | 0.754 / 0.683 / 0.597 | 0.835 / 0.762 / 0.676 | 0.674 / 0.603 / 0.520 | 0.888 / 0.814 / 0.726 | 0.618 / 0.550 / 0.475 |
| xstage2.da | 0.409 / 0.357 / 0.288 | 0.432 / 0.380 / 0.311 | 0.386 / 0.334 / 0.264 | 0.377 / 0.325 / 0.255 | 0.442 / 0.389 / 0.321 |
| xstage2.db | 0.404 / 0.354 / 0.288 | 0.426 / 0.376 / 0.310 | 0.382 / 0.332 / 0.266 | 0.373 / 0.323 / 0.257 | 0.435 / 0.385 / 0.320 |
| xstage2.x | 0.134 / 0.207 / 0.312 | 0.101 / 0.174 / 0.276 | 0.166 / 0.242 / 0.348 | 0.184 / 0.257 / 0.361 | 0.083 / 0.157 / 0.262 |
| o2 | 0.369 / 0.427 / 0.520 | 0.365 / 0.422 / 0.515 | 0.372 / 0.432 / 0.527 | 0.363 / 0.419 / 0.511 | 0.375 / 0.438 / 0.540 |
| i3 | 0.070 / 0.129 / 0.221 | 0.068 / 0.126 / 0.217 | 0.073 / 0.132 / 0.225 | 0.068 / 0.125 / 0.215 | 0.072 / 0.133 / 0.232 |
| xstage3.s | 0.640 / 0.597 / 0.557 | 0.721 / 0.676 / 0.635 | 0.561 / 0.520 / 0.481 | 0.773 / 0.728 / 0.685 | 0.511 / 0.475 / 0.444 |
| xstage3.da | 0.410 / 0.357 / 0.288 | 0.433 / 0.380 / 0.311 | 0.387 / 0.334 / 0.265 | 0.377 / 0.325 / 0.255 | 0.443 / 0.390 / 0.321 |
| xstage3.db | 0.404 / 0.354 / 0.288 | 0.426 / 0.376 / 0.310 | 0.382 / 0.332 / 0.266 | 0.373 / 0.323 / 0.257 | 0.435 / 0.385 / 0.320 |
| xstage3.x | 0.123 / 0.199 / 0.307 | 0.092 / 0.166 / 0.272 | 0.154 / 0.232 / 0.343 | 0.171 / 0.247 / 0.356 | 0.074 / 0.151 / 0.259 |
| o3 | 0.253 / 0.341 / 0.480 | 0.250 / 0.335 / 0.473 | 0.258 / 0.347 / 0.488 | 0.248 / 0.333 / 0.469 | 0.265 / 0.359 / 0.507 |
| i4 | 0.253 / 0.341 / 0.480 | 0.250 / 0.335 / 0.473 | 0.258 / 0.347 / 0.488 | 0.248 / 0.333 / 0.469 | 0.265 / 0.359 / 0.507 |
| xstage4.s | 0.822 / 0.808 / 0.814 | 0.901 / 0.884 / 0.889 | 0.743 / 0.732 / 0.741 | 0.952 / 0.935 / 0.937 | 0.693 / 0.687 / 0.705 |
| xstage4.da | 0.409 / 0.357 / 0.287 | 0.432 / 0.380 / 0.311 | 0.386 / 0.333 / 0.264 | 0.377 / 0.324 / 0.255 | 0.442 / 0.389 / 0.320 |
| xstage4.db | 0.404 / 0.354 / 0.288 | 0.425 / 0.376 / 0.310 | 0.382 / 0.332 / 0.266 | 0.373 / 0.323 / 0.256 | 0.435 / 0.385 / 0.320 |
| xstage4.x | 0.138 / 0.218 / 0.332 | 0.106 / 0.183 / 0.294 | 0.172 / 0.253 / 0.370 | 0.190 / 0.269 / 0.383 | 0.087 / 0.167 / 0.281 |
| o4 | 0.437 / 0.553 / 0.739 | 0.431 / 0.545 / 0.729 | 0.442 / 0.562 / 0.750 | 0.429 / 0.541 / 0.723 | 0.451 / 0.576 / 0.773 |

Currents at ff, 125 °C, 1.3 V:

| block | current (uA) | budget (uA) |
|---|---|---|
| stage 1 (tail and load) | 0.379 | |
| stage 2 (tail and load) | 0.379 | |
| stage 3 (tail and load) | 0.380 | |
| stage 4 (tail and load) | 0.377 | |
| four stages | 1.516 | 2.5 |
| add/subtract (divider from VREF, followers from VDD) | 0.892 | 1.0 |
| bias diode of the stages (part of the core's budget) | 0.088 | |

The divider's devices sit at a fixed Vgs of Vref/2, so the add/subtract path is far below threshold when cold: it draws 2.16 nA in all at ss, -40 °C, 1.1 V. Its settling and leakage at that current are not studied here.

Made by `tclsh sizing/run.tcl` (decks `build/sizing/headroom/headroom_*.sp`). The core, the averaging OTAs and the buffer are ideal here, so their own nodes and currents are not in these tables.

## Supply rejection

The chain alone, with the core and the averaging ideal as in the fit, and the bias diode and every copy real. Each path's share of Vref's line (its change from 1.1 to 1.3 V, in mV/V) at tt is found by holding that path's supply: its copies hang from a fixed 1.2 V, and the pfet copies' gates from a bias diode of their own there on the same ideal law. The tails are the pairs' current sources, the loads the second stages' pfets, the nulling copies the 1.4/16 um pfets that feed each nulling element, and the followers the subtract followers with their native cascodes. The bias diode carries the ideal current and its own Vds is its Vgs, so nothing in it follows VDD; the line with every copy held is the check that no other path is left.

| path | -40 °C (mV/V) | 27 °C (mV/V) | 125 °C (mV/V) |
|---|---|---|---|
| whole chain | 1.30 | 1.64 | 1.92 |
| tails | 0.99 | 1.22 | 1.32 |
| second-stage loads | 0.07 | 0.06 | 0.07 |
| nulling copies | 0.00 | 0.00 | 0.00 |
| subtract followers | 0.25 | 0.36 | 0.52 |
| bias diode | none | none | none |
| sum of the shares | 1.30 | 1.64 | 1.92 |
| every copy held | 0.00 | 0.00 | 0.00 |

The tails' share by hand: each tail unit copies the bias diode with its drain held at its stage's source level (from the chain at 1.1 V), so d(ln I)/dVDD from 1.1 to 1.3 V is its gds/Id. Each stage's offset moves by its mV per e-fold of tail current (the tails stepped by 5 % in the chain, tt, 1.2 V), and a stage offset reaches Vref at 1/2.5 for s = 2. The estimate is the sum over the four stages of gds/Id times mV per e-fold over 2.5:

| stage | gds/Id at -40 °C (1/V) | gds/Id at 27 °C (1/V) | gds/Id at 125 °C (1/V) | mV per e-fold at -40 °C | mV per e-fold at 27 °C | mV per e-fold at 125 °C |
|---|---|---|---|---|---|---|
| 1 | 0.0793 | 0.0472 | 0.0288 | 10.0 | 17.5 | 24.8 |
| 2 | 0.0577 | 0.0400 | 0.0270 | 9.9 | 17.4 | 24.7 |
| 3 | 0.0515 | 0.0367 | 0.0258 | 9.6 | 17.1 | 24.5 |
| 4 | 0.0663 | 0.0534 | 0.0544 | 10.0 | 17.5 | 24.8 |

| tails' share | -40 °C (mV/V) | 27 °C (mV/V) | 125 °C (mV/V) |
|---|---|---|---|
| simulated (held) | 0.99 | 1.22 | 1.32 |
| by hand | 1.01 | 1.23 | 1.35 |
| ratio | 1.02 | 1.01 | 1.02 |

The attempts, each at the chosen N K over tt, ss, ff, sf and fs and -40, 27 and 125 °C, with the tail and bias-diode unit changed and the rest as chosen. The line is Vref's change from 1.1 to 1.3 V; the DC rejection at each supply end is from the slope there, by the one-sided difference over the points 5 and 10 mV inside it. The copies' area is every tail, load and the bias diode; the current is the four stages and the followers at ff, 125 °C, 1.3 V. Each load keeps its 4/8 um unit, and the nulling element's bias copy its 1.4/16 um.

| form | worst line (mV/V) | where | least DC rejection (dB) | where | copies' area (um²) | cascodes' area (um²) | current (uA) |
|---|---|---|---|---|---|---|---|
| 4/4 um tail unit, bare followers | 9.99 | sf, 125 °C | 36.8 | sf, -40 °C, 1.1 V | 336 | 0.0 | 1.756 |
| 4/4 um tail unit, native cascode on each follower | 4.15 | sf, 125 °C | 41.2 | sf, -40 °C, 1.1 V | 336 | 3.5 | 1.742 |
| 8/8 um tail unit, native cascode on each follower | 2.39 | sf, 125 °C | 46.3 | sf, -40 °C, 1.1 V | 960 | 3.5 | 1.778 |
| 4/8 um tail unit, native cascode on each follower (chosen) | 3.19 | sf, 125 °C | 42.5 | sf, 125 °C, 1.1 V | 544 | 3.5 | 1.959 |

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
| MT1 | 541 (-40) | 527 (-40) | 552 (-40) | 557 (-40) | 516 (-40) | 741 (-40) | 727 (-40) | 752 (-40) | 757 (-40) | 717 (-40) |
| MLA1 | 138 (125) | 200 (125) | 77 (125) | 287 (125) | -14 (125) | 138 (125) | 200 (125) | 77 (125) | 287 (125) | -14 (125) |
| MLB1 | 140 (125) | 202 (125) | 77 (125) | 289 (125) | -18 (125) | 139 (125) | 201 (125) | 77 (125) | 288 (125) | -19 (125) |
| MPA1 | 201 (-40) | 147 (-40) | 253 (-40) | 32 (-40) | 370 (-40) | 399 (-40) | 345 (-40) | 452 (-40) | 230 (-40) | 568 (-40) |
| MPB1 | 200 (-40) | 144 (-40) | 252 (-40) | 31 (-40) | 368 (-40) | 399 (-40) | 343 (-40) | 451 (-40) | 229 (-40) | 568 (-40) |
| MTT1 | 45 (125) | 31 (125) | 59 (125) | 64 (125) | 26 (125) | 47 (125) | 33 (125) | 61 (125) | 66 (125) | 28 (125) |
| MS1..MS12 | 642 (-40) | 626 (-40) | 656 (-40) | 662 (-40) | 616 (-40) | 843 (-40) | 827 (-40) | 857 (-40) | 862 (-40) | 817 (-40) |
| MSD1 | 172 (125) | 182 (125) | 162 (125) | 152 (125) | 190 (125) | 172 (125) | 181 (125) | 161 (125) | 152 (125) | 190 (125) |
| MU1..MU32 | 992 (125) | 992 (125) | 992 (125) | 994 (125) | 988 (125) | 1188 (125) | 1188 (125) | 1188 (125) | 1191 (125) | 1182 (125) |

The sense sinks MSM1..MSM16 and the kick device MK1 are not saturated by design. Once the core runs, the sinks are meant to hold SU close to VSS, so they sit in triode and MK1, whose gate is SU, stays off. The table gives the highest V(SU) over the sweep, which is the sinks' Vds and the Vgs of MK1, and the highest Vgs less Vth of MK1, both in mV.
V(SU) is highest at fs, 1.3 V, -40 °C (29 mV). MK1 stays at least 362 mV below its threshold everywhere.

| figure | tt/1.1 | ss/1.1 | ff/1.1 | sf/1.1 | fs/1.1 | tt/1.3 | ss/1.3 | ff/1.3 | sf/1.3 | fs/1.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| V(SU) | 5.3 (-20) | 5.1 (125) | 5.9 (-40) | 3.1 (125) | 9.9 (20) | 13.9 (-40) | 11.8 (-40) | 14.1 (-40) | 5.7 (-40) | 29.1 (-40) |
| MK1, Vgs less Vth | -396 (125) | -420 (125) | -372 (125) | -364 (125) | -427 (125) | -392 (125) | -416 (125) | -369 (125) | -362 (125) | -420 (125) |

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
| TB | 0.418 | sf, 1.3 V, 125 °C | 0.523 | fs, 1.1 V, -40 °C |
| TS | 0.129 | fs, 1.1 V, 125 °C | 0.329 | sf, 1.3 V, -40 °C |
| VCTAT | 0.457 | ss, 1.1 V, 125 °C | 0.785 | ff, 1.3 V, -40 °C |
| SD | 0.255 | sf, 1.3 V, 125 °C | 0.423 | fs, 1.1 V, -40 °C |
| SU | 0.002 | sf, 1.1 V, -40 °C | 0.029 | fs, 1.3 V, -40 °C |

Made by `tclsh sizing/run.tcl` through `sizing::core_headroom_step` (decks `build/sizing/core_headroom/core_headroom_*.sp`).
Not run here: mismatch, the chain on BIAS and the averaging OTAs.

## The native's place, the add/subtract bodies and the bias law

The design review's fault 3 asks for the native nfet_03v3_nvt where its negative Vgs adds headroom, and suggests a cascode on the mirror's output with its gate at a fixed low voltage. We tried that place first, with the same sizes and the gate at VSS. The native's |Vgs| sets the mirror output's drain, and it grows with temperature and at the fast n corners, while the second stage's Vgs, which sets the cascode's drain, falls in both. So the cascode runs out of drain voltage when hot, and at the slow n corners the mirror's output runs out when cold. On the second stage's amplifier, still with its gate at VSS, the native keeps the amplifier's drain 3 kT/q up for nothing and leaves the first stage's drains at the mirror's level. The sizing report of commit 7f68989 tables the least margin of the chosen chain with the native moved to the mirror's output (down to 91 mV short), from runs in ngspice's own mode. That form is not run here. It cannot carry the nulling element, so its stage oscillates, and in the kit's simulator mode every point of a DC sweep is a fresh operating point whose last resort, a transient from the deck's sources, then never settles.

Fault 4 puts every add/subtract device in its own well with its body on its source. With the divider's top device and the followers' bodies at VSS instead, the same chain gives, at 1.2 V:

| corner | drift (ppm/K) | Vref at 27 °C (V) |
|---|---|---|
| tt | 159.2 | 0.5914 |
| ss | 183.4 | 0.5878 |
| ff | 123.2 | 0.5956 |

The law of the stage bias was fixed at T^2 for the fit. With the same K, pair unit and placement, N refitted from 10 to 40 for a constant bias and for a PTAT bias (the PNP on the same law) gives, at 1.2 V, the least worst-corner drift with Vref at 27 °C inside its window:

| law | N | worst drift (ppm/K) | Vref at 27 °C, tt / ss / ff (V) | least margin at 1.2 V (mV) |
|---|---|---|---|---|
| T^0 | 40 | 332.2 | 0.629 / 0.625 / 0.634 | 25 |
| T^1 | 40 | 136.7 | 0.629 / 0.625 / 0.634 | 26 |

These two were not screened at 1.1 and 1.3 V or at sf and fs.

Made by `tclsh sizing/run.tcl` (decks `build/sizing/variants/body/*.sp`, `law0/*.sp` and `law1/*.sp`).

## Model bins

The kit's combined models split each MOS device into bins of W and L, and a size on an edge takes whichever bin the simulator mode picks. Every run of this report and of signoff is in the kit's mode (ngbehavior=hsa, from the kit's spinit). Each device of the chain (on its ideal core, at the sizes below) and of the CTAT core with its start-up (`benches/rk_blocks/ctat.spice`) was run at 1.2 V from 125 °C down to -40 °C in 1 °C steps at each corner. Each instance was then run alone with the terminal voltages of its own operating point at -40, 27 and 125 °C, at the drawn size and one grid (0.005 um) narrower, wider, shorter and longer. The step is the second difference of the logarithm of the current scaled by L/W over the three points of an axis, given as a ratio less one, so a jump between two bins at the drawn size shows and the size's own smooth change cancels. It is taken on an axis whose drawn value sits on an edge between two bins; an axis inside a bin, or at the kit's smallest W or L where no bin lies beyond, has no edge to jump. Tied dummies carry no current and are left out, and a device under 10.0 mV of Vds (the nulling element) is run at that Vds. A size whose step exceeds 1.0 % moves inside a bin.

| device | W/L (um) | instances | bin W range (um) | bin L range (um) | on an edge | largest W step (%) | largest L step (%) | within 1.0 % |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.77/1 | 4 in chain | 0.42 to 1 | 0.5 to 1, 1 to 2 | L 1 | no edge | 0.62 (ff, 125 °C, chain Xstage1.xnlevel) | yes |
| nfet_01v8_lvt | 1.1/1.1 | 8 in chain, 1 in ctat | 1 to 3 | 1 to 2 | none | no edge | no edge | yes |
| nfet_01v8_lvt | 1.1/4 | 80 in chain, 19 in ctat | 1 to 3 | 2 to 4, 4 to 8 | L 4 | no edge | 0.09 (ff, -40 °C, chain Xsubtract2.xsink_1) | yes |
| nfet_01v8_lvt | 4/1 | 16 in chain | 3 to 5 | 0.5 to 1, 1 to 2 | L 1 | no edge | 0.19 (ff, -40 °C, chain Xstage3.xamp1) | yes |
| nfet_01v8_lvt | 4/2 | 2 in ctat | 3 to 5 | 1 to 2, 2 to 4 | L 2 | no edge | 0.50 (ff, -40 °C, ctat Xctat.xmpa1) | yes |
| nfet_03v3_nvt | 0.42/0.5 | 18 in ctat | 0.42 to 0.7 | 0.5 to 0.6 | none | no edge | no edge | yes |
| nfet_03v3_nvt | 3/0.59 | 10 in chain | 1 to 4 | 0.5 to 0.6 | none | no edge | no edge | yes |
| pfet_01v8_lvt | 0.42/8 | 32 in ctat | 0.42 to 0.55 | 4 to 8, 8 to 20.2 | L 8 | no edge | 0.04 (ss, -40 °C, ctat Xstartup.xmu32) | yes |
| pfet_01v8_lvt | 1.4/16 | 4 in chain | 1 to 3 | 8 to 20.2 | none | no edge | no edge | yes |
| pfet_01v8_lvt | 12/6 | 33 in ctat | 7 to 1010 | 4 to 8 | none | no edge | no edge | yes |
| pfet_01v8_lvt | 4/0.35 | 4 in ctat | 3 to 5 | 0.35 to 0.5 | none | no edge | no edge | yes |
| pfet_01v8_lvt | 4/4 | 116 in chain | 3 to 5 | 2 to 4, 4 to 8 | L 4 | no edge | 0.18 (ff, -40 °C, chain Xstage3.xpb1_1) | yes |
| pfet_01v8_lvt | 4/8 | 17 in chain | 3 to 5 | 4 to 8, 8 to 20.2 | L 8 | no edge | 0.05 (ff, -40 °C, chain Xstage3.xload1) | yes |

Drain currents at 27 °C of the instance with the largest step at each corner (nA; a dash where no bin holds the neighbour):

| device W/L (um) | corner | instance | drawn | W - 0.005 | W + 0.005 | L - 0.005 | L + 0.005 |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt 0.77/1 | tt | Xstage1.xnlevel | 10.85 | 10.81 | 10.88 | 10.86 | 10.85 |
| nfet_01v8_lvt 0.77/1 | ss | Xstage1.xnlevel | 10.33 | 10.29 | 10.37 | 10.31 | 10.33 |
| nfet_01v8_lvt 0.77/1 | ff | Xstage1.xnlevel | 11.37 | 11.34 | 11.4 | 11.44 | 11.37 |
| nfet_01v8_lvt 0.77/1 | sf | Xstage1.xnlevel | 10.26 | 10.24 | 10.29 | 10.29 | 10.26 |
| nfet_01v8_lvt 0.77/1 | fs | Xstage1.xnlevel | 11.4 | 11.35 | 11.45 | 11.41 | 11.41 |
| nfet_01v8_lvt 1.1/1.1 | tt | Xstage1.xnz1 | 3.776 | 3.752 | 3.799 | 3.773 | 3.779 |
| nfet_01v8_lvt 1.1/1.1 | ss | Xstage1.xnz1 | 3.713 | 3.687 | 3.738 | 3.708 | 3.717 |
| nfet_01v8_lvt 1.1/1.1 | ff | Xstage1.xnz1 | 3.832 | 3.811 | 3.853 | 3.83 | 3.833 |
| nfet_01v8_lvt 1.1/1.1 | sf | Xstage1.xnz1 | 3.072 | 3.055 | 3.09 | 3.071 | 3.073 |
| nfet_01v8_lvt 1.1/1.1 | fs | Xstage1.xnz1 | 4.56 | 4.529 | 4.59 | 4.553 | 4.566 |
| nfet_01v8_lvt 1.1/4 | tt | Xsubtract2.xsink_1 | 1.542 | 1.533 | 1.55 | 1.543 | 1.541 |
| nfet_01v8_lvt 1.1/4 | ss | Xsubtract2.xsink_1 | 0.7603 | 0.7558 | 0.7649 | 0.761 | 0.7597 |
| nfet_01v8_lvt 1.1/4 | ff | Xstartup.xmsm1 | 2.298 | 2.287 | 2.31 | 2.3 | 2.296 |
| nfet_01v8_lvt 1.1/4 | sf | Xstartup.xmsm1 | 2.3 | 2.288 | 2.312 | 2.302 | 2.298 |
| nfet_01v8_lvt 1.1/4 | fs | Xsubtract2.xsink_1 | 0.7801 | 0.7756 | 0.7847 | 0.7806 | 0.7796 |
| nfet_01v8_lvt 4/1 | tt | Xstage3.xmo1 | 50.26 | 50.19 | 50.34 | 50.29 | 50.23 |
| nfet_01v8_lvt 4/1 | ss | Xstage3.xamp1 | 50.56 | 50.48 | 50.64 | 50.54 | 50.56 |
| nfet_01v8_lvt 4/1 | ff | Xstage3.xmo1 | 50.56 | 50.49 | 50.63 | 50.6 | 50.51 |
| nfet_01v8_lvt 4/1 | sf | Xstage3.xamp1 | 50.47 | 50.4 | 50.54 | 50.53 | 50.42 |
| nfet_01v8_lvt 4/1 | fs | Xstage3.xmo1 | 50.8 | 50.72 | 50.88 | 50.79 | 50.79 |
| nfet_01v8_lvt 4/2 | tt | Xctat.xmpb1 | 49.78 | 49.72 | 49.84 | 49.84 | 49.77 |
| nfet_01v8_lvt 4/2 | ss | Xctat.xmpa1 | 35.97 | 35.92 | 36.02 | 35.92 | 35.97 |
| nfet_01v8_lvt 4/2 | ff | Xctat.xmpb1 | 69.93 | 69.85 | 70.02 | 70.21 | 69.92 |
| nfet_01v8_lvt 4/2 | sf | Xctat.xmpa1 | 68.64 | 68.55 | 68.72 | 68.73 | 68.62 |
| nfet_01v8_lvt 4/2 | fs | Xctat.xmpa1 | 38.17 | 38.12 | 38.22 | 38.21 | 38.17 |
| nfet_03v3_nvt 0.42/0.5 | tt | Xctat.xmn1 | 405.4 | - | 409.6 | - | 385.9 |
| nfet_03v3_nvt 0.42/0.5 | ss | Xctat.xmn1 | 294.3 | - | 297.9 | - | 279.1 |
| nfet_03v3_nvt 0.42/0.5 | ff | Xctat.xmn1 | 568.1 | - | 573.2 | - | 543.3 |
| nfet_03v3_nvt 0.42/0.5 | sf | Xctat.xmn1 | 586.9 | - | 592.3 | - | 563.8 |
| nfet_03v3_nvt 0.42/0.5 | fs | Xctat.xmn1 | 312.9 | - | 317.2 | - | 296 |
| nfet_03v3_nvt 3/0.59 | tt | Xstage1.xnc1 | 25.2 | 25.15 | 25.24 | 29.54 | 21.52 |
| nfet_03v3_nvt 3/0.59 | ss | Xstage1.xnc1 | 25.12 | 25.08 | 25.17 | 29.25 | 21.6 |
| nfet_03v3_nvt 3/0.59 | ff | Xstage1.xnc1 | 25.27 | 25.23 | 25.31 | 29.85 | 21.43 |
| nfet_03v3_nvt 3/0.59 | sf | Xstage1.xnc1 | 25.08 | 25.04 | 25.11 | 29.45 | 21.38 |
| nfet_03v3_nvt 3/0.59 | fs | Xstage1.xnc1 | 25.34 | 25.29 | 25.39 | 29.66 | 21.68 |
| pfet_01v8_lvt 0.42/8 | tt | Xstartup.xmu32 | 21.63 | - | 21.88 | 21.64 | 21.61 |
| pfet_01v8_lvt 0.42/8 | ss | Xstartup.xmu32 | 15.47 | - | 15.71 | 15.49 | 15.46 |
| pfet_01v8_lvt 0.42/8 | ff | Xstartup.xmu32 | 28.51 | - | 28.76 | 28.53 | 28.49 |
| pfet_01v8_lvt 0.42/8 | sf | Xstartup.xmu32 | 14.87 | - | 15.1 | 14.88 | 14.86 |
| pfet_01v8_lvt 0.42/8 | fs | Xstartup.xmu32 | 28.3 | - | 28.54 | 28.32 | 28.28 |
| pfet_01v8_lvt 1.4/16 | tt | Xstage1.xnsource | 10.85 | 10.82 | 10.87 | 10.85 | 10.84 |
| pfet_01v8_lvt 1.4/16 | ss | Xstage1.xnsource | 10.33 | 10.3 | 10.36 | 10.33 | 10.33 |
| pfet_01v8_lvt 1.4/16 | ff | Xstage1.xnsource | 11.37 | 11.34 | 11.4 | 11.37 | 11.37 |
| pfet_01v8_lvt 1.4/16 | sf | Xstage1.xnsource | 10.26 | 10.24 | 10.29 | 10.27 | 10.26 |
| pfet_01v8_lvt 1.4/16 | fs | Xstage1.xnsource | 11.4 | 11.38 | 11.43 | 11.4 | 11.4 |
| pfet_01v8_lvt 12/6 | tt | Xctat.xma1 | 50.67 | 50.65 | 50.69 | 50.73 | 50.62 |
| pfet_01v8_lvt 12/6 | ss | Xctat.xma1 | 36.79 | 36.77 | 36.8 | 36.83 | 36.75 |
| pfet_01v8_lvt 12/6 | ff | Xctat.xma1 | 70.88 | 70.85 | 70.91 | 70.96 | 70.8 |
| pfet_01v8_lvt 12/6 | sf | Xctat.xma1 | 69.36 | 69.33 | 69.39 | 69.44 | 69.29 |
| pfet_01v8_lvt 12/6 | fs | Xctat.xma1 | 39.12 | 39.1 | 39.13 | 39.16 | 39.07 |
| pfet_01v8_lvt 4/0.35 | tt | Xctat.xmp1 | 1237 | 1235 | 1238 | - | 1201 |
| pfet_01v8_lvt 4/0.35 | ss | Xctat.xmp1 | 682.7 | 681.9 | 683.4 | - | 657.8 |
| pfet_01v8_lvt 4/0.35 | ff | Xctat.xmp1 | 1807 | 1805 | 1810 | - | 1761 |
| pfet_01v8_lvt 4/0.35 | sf | Xctat.xmp1 | 547.8 | 547.3 | 548.4 | - | 523.7 |
| pfet_01v8_lvt 4/0.35 | fs | Xctat.xmp1 | 1860 | 1858 | 1863 | - | 1818 |
| pfet_01v8_lvt 4/4 | tt | Xstage3.xpb1_1 | 1.793 | 1.792 | 1.794 | 1.796 | 1.79 |
| pfet_01v8_lvt 4/4 | ss | Xstage3.xpb1_1 | 1.781 | 1.78 | 1.783 | 1.786 | 1.778 |
| pfet_01v8_lvt 4/4 | ff | Xstage3.xpb1_1 | 1.804 | 1.803 | 1.805 | 1.805 | 1.801 |
| pfet_01v8_lvt 4/4 | sf | Xstage3.xpb1_1 | 1.775 | 1.774 | 1.776 | 1.777 | 1.771 |
| pfet_01v8_lvt 4/4 | fs | Xstage2.xpb1_1 | 1.807 | 1.806 | 1.808 | 1.809 | 1.803 |
| pfet_01v8_lvt 4/8 | tt | Xstage3.xload1 | 50.69 | 50.64 | 50.74 | 50.73 | 50.66 |
| pfet_01v8_lvt 4/8 | ss | Xstage3.xload1 | 50.56 | 50.5 | 50.61 | 50.58 | 50.53 |
| pfet_01v8_lvt 4/8 | ff | Xstage3.xload1 | 50.83 | 50.78 | 50.88 | 50.88 | 50.8 |
| pfet_01v8_lvt 4/8 | sf | Xstage3.xload1 | 50.47 | 50.41 | 50.53 | 50.51 | 50.44 |
| pfet_01v8_lvt 4/8 | fs | Xstage3.xload1 | 50.95 | 50.9 | 51 | 50.99 | 50.92 |

Made by `tclsh sizing/bins.tcl` or `tclsh sizing/run.tcl` (decks `build/sizing/bins/*.sp`).

## Re-checks

Each check is a numpy script in `sizing/recheck/` run on the raw sweep of its step at tt (logs in `build/sizing/recheck/`).

| step | simulated | second figure | difference |
|---|---|---|---|
| PNP slope at 27 °C, 400n_t2 | -1.823 mV/K (numpy fit) | -1.886 mV/K (thesis section 1.3.1, eta 4, Vg0 1.17 V) | 0.063 mV/K |
| stage offset at 27 °C | 0.2120 V | 0.2081 V, n(T) (kT/q) ln(56) | largest over the sweep 13.3 mV |
| box drift of the chosen chain | 21.19 ppm/K (Tcl) | 21.19 ppm/K (numpy) | -0.000 ppm/K |

The thesis expression is steeper than the kit by a few percent because its constants (eta 4, Vg0 1.17 V) are not the kit's (xti 5, eg 1.125 eV). The stage offset sits above n VT ln(N K) because side A runs in moderate inversion, where the local n of the single device is not the whole story; a factor of 2 or a swapped sign would still stand out in both.
