# Sizing of the PTAT chain

This report is written by `tclsh sizing/run.tcl -kit sky130A -corners "tt ss ff"`, which runs every deck named below in `build/sizing/` and writes `sizing/sizes.tcl` beside it. Every run uses the kit's combined models, one thread and `seed=1`.

| figure | value |
|---|---|
| pair | N = 28 (side A 1 unit, side B 28 units of pfet_01v8_lvt 4/4 um) |
| mirror | K = 2:1 (nfet_01v8_lvt 4/1 um units) |
| N K | 56 |
| subtractions s | 2, after stage 1 and 2 |
| bias law of the chain | (T/300.15 K)^2, 50 nA a unit at 27 °C |
| drift and Vref at 27 °C, tt, 1.2 V, ideal core | 22.5 ppm/K, 0.6079 V |
| drift and Vref at 27 °C, ss, 1.2 V, ideal core | 40.6 ppm/K, 0.6041 V |
| drift and Vref at 27 °C, ff, 1.2 V, ideal core | 25.7 ppm/K, 0.6122 V |
| least headroom margin, five corners, 1.1 and 1.3 V | 12 mV (stage3.cascode, sf, 1.1 V, 70.0 °C) |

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
| T^0 | tt | 0.1887 / 0.2121 / 0.2467 | 0.351 | 109.5 | -1.04 |
| T^0 | ss | 0.1869 / 0.2097 / 0.2445 | 0.349 | 107.6 | -1.29 |
| T^0 | ff | 0.1906 / 0.2147 / 0.2496 | 0.357 | 110.7 | -1.03 |
| T^1 | tt | 0.1858 / 0.2121 / 0.2524 | 0.404 | 92.8 | -1.24 |
| T^1 | ss | 0.1841 / 0.2097 / 0.2499 | 0.399 | 91.8 | -1.47 |
| T^1 | ff | 0.1876 / 0.2147 / 0.2558 | 0.413 | 93.1 | -1.22 |
| T^2 | tt | 0.1830 / 0.2121 / 0.2592 | 0.462 | 75.0 | -2.13 |
| T^2 | ss | 0.1813 / 0.2097 / 0.2562 | 0.454 | 74.8 | -2.26 |
| T^2 | ff | 0.1848 / 0.2147 / 0.2631 | 0.475 | 74.2 | -2.19 |

A steeper law gives a steeper offset and a deeper bow. Which law the chain needs is decided on the whole chain, where the PNP's own bow counts too (section "The native's place, the add/subtract bodies and the bias law"). The slope factor n(T) of one pair unit, diode connected with its body on its source, at the geometric mean of the two sides' unit currents (13.4 nA at 27 °C, scaled as T^2), from its own deck:

| corner | n at -40 °C | n at 27 °C | n at 125 °C |
|---|---|---|---|
| tt | 2.278 | 1.999 | 1.778 |
| ss | 2.268 | 1.985 | 1.780 |
| ff | 2.286 | 2.011 | 1.699 |

Made by `tclsh sizing/run.tcl` (decks `build/sizing/stage/stage_law*_*.sp` and `build/sizing/slope_factor/slope_factor_*.sp`). Not run here: sf and fs, other inputs than 0.28 V, and mismatch.

## N K, s and the subtraction points

Four equal stages and the add/subtract path run at schematic level from kit devices, one instance a unit, against one PNP unit. The core and the averaging are ideal: the PNP and the stage bias carry (T/300.15 K)^2 from ideal sources, and Vref = (VCTAT + VPTAT)/2 is a B source, so these figures are the chain's own. Every add/subtract device has its body on its source. All four stages share one N K. The fit runs at 1.2 V. It scans N from 6 to 22 at K = 3 with 4/4 um pair units for s = 1 and 3, and for s = 2 it scans K = 2 (N 10 to 34), 3 (N 6 to 22) and 4 (N 5 to 16) with pair units of 4/4 and 4/2 um, in each of the three placements. A candidate stays when its Vref at 27 °C lies in 0.54 to 0.66 V at tt, ss and ff and its saturated devices all keep 3 kT/q there. The 12 with the least worst-corner box drift then run at tt, ss, ff, sf and fs at 1.1 and 1.3 V. Of those whose margins all hold and whose stages all keep 45 degrees of phase margin (section "Stage loop"), the least drifting is chosen, or one within 5 ppm/K of it that drifts less at sf and fs.

| placement (after stage) | s | best N, K, pair L (um) | worst drift (ppm/K) | Vref at 27 °C, tt / ss / ff (V) | least margin at 1.2 V (mV) | holds the window and margins |
|---|---|---|---|---|---|---|
| 1 | 1 | 12, 3, 4 | 58.1 | 0.729 / 0.722 / 0.735 | -49 | no |
| 2 | 1 | 12, 3, 4 | 52.1 | 0.727 / 0.720 / 0.733 | -46 | no |
| 3 | 1 | 12, 3, 4 | 24.9 | 0.718 / 0.706 / 0.728 | -86 | no |
| 1, 2 | 2 | 15, 4, 2 | 38.1 | 0.613 / 0.609 / 0.618 | 19 | yes |
| 1, 3 | 2 | 30, 2, 4 | 31.9 | 0.611 / 0.607 / 0.615 | 42 | yes |
| 2, 3 | 2 | 30, 2, 4 | 33.0 | 0.609 / 0.605 / 0.613 | 10 | yes |
| 1, 2, 3 | 3 | 13, 3, 4 | 70.3 | 0.497 / 0.494 / 0.501 | -11 | no |

The 12 screened at both supplies and five corners (names give N, K, the pair unit's L and the placement):

| candidate | worst drift at 1.2 V (ppm/K) | least margin (mV) | where |
|---|---|---|---|
| n30_k2_l4_after1-3 | 31.9 | -18 | stage3.tail, sf, 1.1 V, -40.0 °C |
| n30_k2_l4_after2-3 | 33.0 | -55 | stage2.tail, sf, 1.1 V, -25.0 °C |
| n15_k4_l2_after1-3 | 34.5 | -13 | stage3.tail, sf, 1.1 V, -40.0 °C |
| n15_k4_l2_after2-3 | 35.5 | -54 | stage2.tail, sf, 1.1 V, -30.0 °C |
| n16_k4_l2_after2-3 | 37.5 | -55 | stage2.tail, sf, 1.1 V, -25.0 °C |
| n15_k4_l2_after1-2 | 38.1 | 13 | stage3.pair_a, fs, 1.1 V, 5.0 °C |
| n32_k2_l4_after2-3 | 38.5 | -56 | stage2.tail, sf, 1.1 V, -20.0 °C |
| n30_k2_l4_after1-2 | 39.1 | 15 | stage3.amplifier, fs, 1.3 V, -40.0 °C |
| n28_k2_l4_after1-2 | 40.6 | 12 | stage3.cascode, sf, 1.1 V, 70.0 °C |
| n14_k4_l2_after1-2 | 43.4 | 10 | stage3.pair_a, fs, 1.1 V, 5.0 °C |
| n16_k4_l2_after1-3 | 43.6 | -16 | stage3.tail, sf, 1.1 V, -40.0 °C |
| n28_k2_l4_after1-3 | 43.9 | -14 | stage3.tail, sf, 1.1 V, -40.0 °C |

The chosen chain is N = 28 (side B has 28 units of side A's one, 4/4 um each), K = 2:1 and N K = 56, with s = 2 subtractions after stage 1 and 2. Its drift at each supply:

| VDD | drift tt (ppm/K) | drift ss (ppm/K) | drift ff (ppm/K) | Vref at 27 °C, tt (V) | Vref at 27 °C, ss (V) | Vref at 27 °C, ff (V) |
|---|---|---|---|---|---|---|
| 1.1 V | 23.9 | 41.6 | 25.8 | 0.6070 | 0.6032 | 0.6114 |
| 1.2 V | 22.5 | 40.6 | 25.7 | 0.6079 | 0.6041 | 0.6122 |
| 1.3 V | 21.2 | 39.4 | 25.5 | 0.6088 | 0.6050 | 0.6131 |

Each stage's offset at 27 °C and its end-to-end slope, tt, 1.2 V:

| stage | offset at 27 °C (V) | slope (mV/K) | bow (mV) |
|---|---|---|---|
| 1 | 0.2120 | 0.461 | -2.11 |
| 2 | 0.2121 | 0.462 | -2.08 |
| 3 | 0.2123 | 0.463 | -1.99 |
| 4 | 0.2120 | 0.460 | -2.03 |

The bias law sets the slope of every offset, so the core must hold it (a T^2 law is the chain's target). At the edges of a band of 0.15 either side, with the PNP on the same law:

| law | drift tt (ppm/K) | drift ss (ppm/K) | drift ff (ppm/K) |
|---|---|---|---|
| T^1.85 | 43.8 | 63.3 | 22.7 |
| T^2.15 | 32.9 | 25.8 | 56.6 |

Made by `tclsh sizing/run.tcl` (decks `build/sizing/chain/scan/*.sp`, `screen/*.sp` and `law*/*.sp`). The drift at sf and fs is in section "Stage loop" (the specification's drift row names tt, ss and ff). Not run here: mismatch, a real core, real averaging OTAs and the buffer.

## Stage loop

Each stage is run again at its level in the chain (Vref held at 0.612 V, its value at tt, 27 °C), with its loop opened at FB by a Middlebrook probe (two AC runs) and its real load: the subtract follower where one follows and the next stage with its own loop closed (deck text from `benches/rk_blocks/decks.tcl`, the same as the `stage_loop` bench). The Miller cap is 0.25 pF in series with 1 nfet_01v8_lvt of 1/1 um, whose gate sits one replica Vgs above a copy of DA's level, fed by a pfet_01v8_lvt of 2/7 um from the bias line. The fit drops a candidate whose least phase margin over the four stages falls under 45 degrees at tt, ss, ff, sf or fs, -40 or 125 °C, 1.1 or 1.3 V, and where two candidates lie within 5 ppm/K of each other at tt, ss and ff it takes the one that drifts less at sf and fs.

| candidate | least phase margin (deg) | where (corner, V, °C, stage) | least gain margin (dB) | where | worst drift at sf and fs (ppm/K) |
|---|---|---|---|---|---|
| n14_k4_l2_after1-2 | 46.9 | fs, 1.1, 125, 4 | 15.5 | ss, 1.3, -40, 3 | 111.1 |
| n15_k4_l2_after1-2 | 46.8 | fs, 1.1, 125, 4 | 15.7 | ss, 1.3, -40, 3 | 124.2 |
| n28_k2_l4_after1-2 | 66.2 | fs, 1.1, 125, 4 | 14.0 | ss, 1.1, -40, 3 | 100.9 |
| n30_k2_l4_after1-2 | 66.0 | fs, 1.1, 125, 4 | 13.9 | ss, 1.1, -40, 3 | 114.3 |

The chosen chain, n28_k2_l4_after1-2, at each point (least over the four stages):

| corner | VDD (V) | temperature (°C) | phase margin (deg) | gain margin (dB) | crossover (kHz) | DC loop gain (dB) |
|---|---|---|---|---|---|---|
| tt | 1.1 | -40 | 100.8 (stage 3) | 14.8 (stage 3) | 778 | 75.1 |
| tt | 1.1 | 125 | 71.1 (stage 4) | 17.5 (stage 3) | 779 | 74.9 |
| tt | 1.3 | -40 | 101.1 (stage 3) | 14.9 (stage 3) | 787 | 75.4 |
| tt | 1.3 | 125 | 71.9 (stage 3) | 17.4 (stage 3) | 796 | 75.5 |
| ss | 1.1 | -40 | 97.0 (stage 3) | 14.0 (stage 3) | 878 | 75.1 |
| ss | 1.1 | 125 | 71.8 (stage 4) | 17.4 (stage 3) | 777 | 76.7 |
| ss | 1.3 | -40 | 98.5 (stage 3) | 14.2 (stage 3) | 887 | 75.3 |
| ss | 1.3 | 125 | 72.9 (stage 3) | 17.3 (stage 3) | 802 | 77.3 |
| ff | 1.1 | -40 | 101.8 (stage 3) | 15.5 (stage 3) | 701 | 73.1 |
| ff | 1.1 | 125 | 70.2 (stage 4) | 17.4 (stage 1) | 781 | 71.4 |
| ff | 1.3 | -40 | 101.8 (stage 3) | 15.5 (stage 3) | 715 | 73.5 |
| ff | 1.3 | 125 | 70.9 (stage 4) | 17.3 (stage 1) | 796 | 72.2 |
| sf | 1.1 | -40 | 93.4 (stage 3) | 14.8 (stage 3) | 954 | 76.1 |
| sf | 1.1 | 125 | 75.2 (stage 4) | 17.2 (stage 3) | 787 | 76.4 |
| sf | 1.3 | -40 | 93.5 (stage 3) | 14.4 (stage 3) | 1194 | 76.3 |
| sf | 1.3 | 125 | 77.3 (stage 4) | 17.0 (stage 3) | 832 | 77.0 |
| fs | 1.1 | -40 | 99.2 (stage 1) | 16.4 (stage 1) | 634 | 56.0 |
| fs | 1.1 | 125 | 66.2 (stage 4) | 17.6 (stage 4) | 781 | 60.8 |
| fs | 1.3 | -40 | 96.1 (stage 1) | 16.8 (stage 1) | 583 | 56.7 |
| fs | 1.3 | 125 | 66.9 (stage 4) | 17.4 (stage 4) | 791 | 62.0 |

Drift of the chosen chain at the skewed corners, which the specification's drift row does not bind:

| VDD | drift sf (ppm/K) | drift fs (ppm/K) |
|---|---|---|
| 1.1 V | 51.1 | 99.1 |
| 1.3 V | 49.8 | 100.9 |

Made by `tclsh sizing/run.tcl` (decks `build/sizing/chain/loop/*.sp`). The compensations tried before this one, with their margins and their recovery after a supply ramp, are in `studies/stage_loop/attempts.md`. Not run here: the large-step benches (`stage_step`, `chain_step`), which run in signoff on the schematic, and mismatch.

## Headroom

The chosen chain runs at tt, ss, ff, sf and fs at 1.1 and 1.3 V, from -40 to 125 °C in 5 °C steps, with the same ideal core and averaging as the fit. For each saturated device the table gives the least margin over the sweep, Vds less 3 kT/q in mV, and the temperature where it falls. Tail and load are the pfet current sources, pair A and B the two sides from the common source to their drains, mirror out the mirror's output (its drain is DA), amplifier the second stage's nfet (drain X) and cascode the native from OUT to X. A sink and a follower of the add/subtract path follow each subtraction.

The least margin of all is 12 mV (stage3.cascode at sf, 1.1 V, 70.0 °C).

| device | tt/1.1 | ss/1.1 | ff/1.1 | sf/1.1 | fs/1.1 | tt/1.3 | ss/1.3 | ff/1.3 | sf/1.3 | fs/1.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| stage1.tail | 169 (-40) | 89 (-40) | 249 (-40) | 39 (-40) | 304 (-40) | 367 (-40) | 286 (-40) | 447 (-40) | 235 (-40) | 503 (-40) |
| stage1.pair_a | 249 (125) | 304 (125) | 195 (125) | 409 (125) | 93 (125) | 250 (125) | 306 (125) | 196 (125) | 411 (125) | 94 (125) |
| stage1.pair_b | 249 (125) | 305 (125) | 194 (125) | 408 (125) | 94 (125) | 250 (125) | 307 (125) | 195 (125) | 410 (125) | 95 (125) |
| stage1.mirror_out | 185 (125) | 208 (125) | 162 (125) | 152 (125) | 220 (125) | 186 (125) | 209 (125) | 163 (125) | 153 (125) | 221 (125) |
| stage1.amplifier | 80 (-40) | 48 (-40) | 113 (-40) | 131 (-40) | 29 (-40) | 80 (-40) | 48 (-40) | 112 (-40) | 131 (-40) | 29 (-40) |
| stage1.cascode | 144 (125) | 173 (125) | 115 (125) | 85 (125) | 214 (125) | 145 (125) | 175 (125) | 117 (125) | 86 (125) | 215 (125) |
| stage1.load | 434 (125) | 439 (125) | 427 (125) | 444 (125) | 414 (125) | 633 (125) | 638 (125) | 626 (125) | 643 (125) | 613 (125) |
| subtract1.sink | 129 (-40) | 127 (-40) | 131 (-40) | 126 (-40) | 132 (-40) | 131 (-40) | 129 (-40) | 133 (-40) | 128 (-40) | 134 (-40) |
| subtract1.follower | 733 (125) | 736 (125) | 729 (125) | 738 (125) | 723 (125) | 931 (125) | 934 (125) | 927 (125) | 936 (125) | 921 (125) |
| stage2.tail | 283 (-40) | 202 (-40) | 363 (-40) | 151 (-40) | 418 (-40) | 480 (-40) | 399 (-40) | 560 (-40) | 348 (-40) | 616 (-40) |
| stage2.pair_a | 210 (125) | 264 (125) | 157 (125) | 369 (125) | 57 (125) | 212 (125) | 267 (125) | 159 (125) | 372 (125) | 59 (125) |
| stage2.pair_b | 209 (125) | 265 (125) | 155 (125) | 368 (125) | 58 (125) | 212 (125) | 268 (125) | 157 (125) | 370 (125) | 60 (125) |
| stage2.mirror_out | 185 (125) | 208 (125) | 163 (125) | 152 (125) | 220 (125) | 186 (125) | 209 (125) | 163 (125) | 153 (125) | 221 (125) |
| stage2.amplifier | 73 (-40) | 41 (-40) | 104 (-40) | 122 (-40) | 23 (-40) | 72 (-40) | 41 (-40) | 104 (-40) | 122 (-40) | 22 (-40) |
| stage2.cascode | 108 (125) | 137 (125) | 81 (125) | 49 (125) | 181 (125) | 111 (125) | 140 (125) | 83 (125) | 51 (125) | 183 (125) |
| stage2.load | 474 (125) | 480 (125) | 466 (125) | 484 (125) | 451 (125) | 671 (125) | 677 (125) | 664 (125) | 682 (125) | 649 (125) |
| subtract2.sink | 16 (-40) | 15 (-40) | 19 (-40) | 13 (-40) | 20 (-40) | 19 (-40) | 17 (-40) | 21 (-40) | 16 (-40) | 22 (-40) |
| subtract2.follower | 772 (125) | 775 (125) | 767 (125) | 778 (125) | 759 (125) | 969 (125) | 972 (125) | 965 (125) | 975 (125) | 956 (125) |
| stage3.tail | 394 (-40) | 314 (-40) | 473 (-40) | 262 (-40) | 522 (-40) | 590 (-40) | 510 (-40) | 670 (-40) | 458 (-40) | 719 (-40) |
| stage3.pair_a | 167 (60) | 222 (65) | 113 (50) | 328 (75) | 13 (10) | 170 (60) | 225 (65) | 116 (50) | 331 (75) | 15 (10) |
| stage3.pair_b | 169 (75) | 225 (85) | 114 (65) | 328 (95) | 17 (35) | 172 (80) | 228 (85) | 117 (65) | 331 (95) | 20 (35) |
| stage3.mirror_out | 185 (125) | 209 (125) | 163 (125) | 153 (125) | 221 (125) | 186 (125) | 209 (125) | 163 (125) | 153 (125) | 221 (125) |
| stage3.amplifier | 63 (-40) | 33 (-40) | 93 (-40) | 110 (-40) | 15 (-40) | 63 (-40) | 32 (-40) | 93 (-40) | 110 (-40) | 15 (-40) |
| stage3.cascode | 69 (55) | 96 (45) | 43 (60) | 12 (70) | 136 (0) | 73 (55) | 99 (45) | 46 (60) | 15 (75) | 138 (0) |
| stage3.load | 512 (125) | 519 (125) | 504 (125) | 524 (125) | 482 (125) | 709 (125) | 715 (125) | 701 (125) | 721 (125) | 680 (125) |
| stage4.tail | 179 (125) | 105 (125) | 250 (125) | 60 (125) | 281 (125) | 374 (125) | 300 (125) | 445 (125) | 253 (125) | 478 (125) |
| stage4.pair_a | 357 (-40) | 413 (-40) | 302 (-40) | 518 (-40) | 197 (-40) | 361 (-40) | 417 (-40) | 306 (-40) | 523 (-40) | 200 (-40) |
| stage4.pair_b | 363 (-40) | 420 (-40) | 307 (-40) | 523 (-40) | 204 (-40) | 367 (-40) | 424 (-40) | 310 (-40) | 527 (-40) | 207 (-40) |
| stage4.mirror_out | 184 (125) | 207 (125) | 162 (125) | 151 (125) | 219 (125) | 185 (125) | 208 (125) | 162 (125) | 152 (125) | 220 (125) |
| stage4.amplifier | 78 (-40) | 46 (-40) | 110 (-40) | 128 (-40) | 27 (-40) | 77 (-40) | 46 (-40) | 110 (-40) | 127 (-40) | 27 (-40) |
| stage4.cascode | 244 (-40) | 271 (-40) | 218 (-40) | 185 (-40) | 310 (-40) | 248 (-40) | 274 (-40) | 221 (-40) | 189 (-40) | 313 (-40) |
| stage4.load | 254 (125) | 263 (125) | 242 (125) | 271 (125) | 216 (125) | 450 (125) | 459 (125) | 438 (125) | 467 (125) | 413 (125) |

Node voltages in volts (27 °C lies between sweep points and is interpolated):

| node at 1.1 V | tt -40 / 27 / 125 °C | ss -40 / 27 / 125 °C | ff -40 / 27 / 125 °C | sf -40 / 27 / 125 °C | fs -40 / 27 / 125 °C |
|---|---|---|---|---|---|
| vref | 0.609 / 0.607 / 0.608 | 0.606 / 0.603 / 0.603 | 0.612 / 0.611 / 0.614 | 0.603 / 0.599 / 0.598 | 0.617 / 0.619 / 0.627 |
| e | 0.775 / 0.656 / 0.472 | 0.776 / 0.656 / 0.473 | 0.775 / 0.655 / 0.472 | 0.773 / 0.654 / 0.471 | 0.776 / 0.656 / 0.473 |
| half | 0.304 / 0.304 / 0.304 | 0.303 / 0.302 / 0.302 | 0.306 / 0.306 / 0.307 | 0.301 / 0.300 / 0.299 | 0.308 / 0.310 / 0.314 |
| bias | 0.566 / 0.675 / 0.818 | 0.483 / 0.592 / 0.735 | 0.649 / 0.758 / 0.900 | 0.429 / 0.538 / 0.682 | 0.708 / 0.817 / 0.955 |
| i1 | 0.304 / 0.304 / 0.304 | 0.303 / 0.302 / 0.302 | 0.306 / 0.306 / 0.307 | 0.301 / 0.300 / 0.299 | 0.308 / 0.310 / 0.314 |
| xstage1.s | 0.871 / 0.770 / 0.640 | 0.951 / 0.850 / 0.718 | 0.790 / 0.691 / 0.563 | 1.000 / 0.900 / 0.767 | 0.735 / 0.638 / 0.520 |
| xstage1.da | 0.409 / 0.357 / 0.288 | 0.432 / 0.380 / 0.311 | 0.386 / 0.334 / 0.265 | 0.376 / 0.324 / 0.255 | 0.442 / 0.389 / 0.323 |
| xstage1.db | 0.403 / 0.353 / 0.288 | 0.424 / 0.375 / 0.310 | 0.381 / 0.332 / 0.267 | 0.370 / 0.321 / 0.256 | 0.435 / 0.385 / 0.322 |
| xstage1.x | 0.141 / 0.214 / 0.316 | 0.109 / 0.181 / 0.281 | 0.173 / 0.248 / 0.352 | 0.191 / 0.264 / 0.365 | 0.090 / 0.164 / 0.266 |
| o1 | 0.487 / 0.515 / 0.563 | 0.484 / 0.511 / 0.558 | 0.490 / 0.520 / 0.570 | 0.481 / 0.507 / 0.553 | 0.495 / 0.527 / 0.583 |
| i2 | 0.189 / 0.218 / 0.264 | 0.188 / 0.216 / 0.261 | 0.191 / 0.221 / 0.268 | 0.186 / 0.214 / 0.259 | 0.193 / 0.223 / 0.274 |
| xstage2.s | 0.757 / 0.686 / 0.601 | 0.837 / 0.765 / 0.679 | 0.677 / 0.607 / 0.525 | 0.888 / 0.815 / 0.728 | 0.622 / 0.554 / 0.484 |
| xstage2.da | 0.409 / 0.357 / 0.288 | 0.432 / 0.380 / 0.311 | 0.387 / 0.334 / 0.266 | 0.377 / 0.325 / 0.255 | 0.442 / 0.390 / 0.323 |
| xstage2.db | 0.403 / 0.354 / 0.288 | 0.425 / 0.375 / 0.310 | 0.382 / 0.332 / 0.267 | 0.371 / 0.322 / 0.256 | 0.435 / 0.385 / 0.322 |
| xstage2.x | 0.133 / 0.207 / 0.312 | 0.102 / 0.175 / 0.278 | 0.164 / 0.240 / 0.347 | 0.182 / 0.256 / 0.361 | 0.083 / 0.158 / 0.262 |
| o2 | 0.372 / 0.430 / 0.523 | 0.369 / 0.425 / 0.518 | 0.376 / 0.435 / 0.531 | 0.366 / 0.421 / 0.513 | 0.379 / 0.442 / 0.546 |
| i3 | 0.077 / 0.134 / 0.225 | 0.075 / 0.131 / 0.222 | 0.079 / 0.138 / 0.230 | 0.073 / 0.130 / 0.219 | 0.080 / 0.140 / 0.238 |
| xstage3.s | 0.646 / 0.603 / 0.563 | 0.726 / 0.682 / 0.640 | 0.567 / 0.526 / 0.488 | 0.777 / 0.732 / 0.688 | 0.517 / 0.480 / 0.454 |
| xstage3.da | 0.410 / 0.357 / 0.288 | 0.433 / 0.380 / 0.311 | 0.387 / 0.335 / 0.266 | 0.377 / 0.325 / 0.255 | 0.443 / 0.390 / 0.324 |
| xstage3.db | 0.404 / 0.354 / 0.288 | 0.425 / 0.376 / 0.310 | 0.382 / 0.332 / 0.267 | 0.372 / 0.322 / 0.257 | 0.435 / 0.386 / 0.323 |
| xstage3.x | 0.123 / 0.199 / 0.308 | 0.093 / 0.167 / 0.274 | 0.153 / 0.231 / 0.343 | 0.171 / 0.246 / 0.356 | 0.075 / 0.152 / 0.259 |
| o3 | 0.260 / 0.347 / 0.485 | 0.256 / 0.341 / 0.478 | 0.264 / 0.353 / 0.493 | 0.253 / 0.338 / 0.473 | 0.271 / 0.365 / 0.515 |
| i4 | 0.260 / 0.347 / 0.485 | 0.256 / 0.341 / 0.478 | 0.264 / 0.353 / 0.493 | 0.253 / 0.338 / 0.473 | 0.271 / 0.365 / 0.515 |
| xstage4.s | 0.827 / 0.813 / 0.818 | 0.905 / 0.888 / 0.892 | 0.749 / 0.738 / 0.747 | 0.954 / 0.937 / 0.937 | 0.699 / 0.693 / 0.716 |
| xstage4.da | 0.409 / 0.357 / 0.287 | 0.432 / 0.380 / 0.310 | 0.386 / 0.334 / 0.264 | 0.376 / 0.324 / 0.254 | 0.442 / 0.389 / 0.322 |
| xstage4.db | 0.403 / 0.353 / 0.287 | 0.424 / 0.375 / 0.309 | 0.382 / 0.332 / 0.266 | 0.371 / 0.321 / 0.254 | 0.435 / 0.385 / 0.322 |
| xstage4.x | 0.138 / 0.217 / 0.332 | 0.106 / 0.184 / 0.295 | 0.170 / 0.252 / 0.369 | 0.188 / 0.267 / 0.382 | 0.088 / 0.168 / 0.281 |
| o4 | 0.443 / 0.558 / 0.743 | 0.437 / 0.550 / 0.734 | 0.448 / 0.567 / 0.756 | 0.433 / 0.545 / 0.726 | 0.458 / 0.582 / 0.781 |

| node at 1.3 V | tt -40 / 27 / 125 °C | ss -40 / 27 / 125 °C | ff -40 / 27 / 125 °C | sf -40 / 27 / 125 °C | fs -40 / 27 / 125 °C |
|---|---|---|---|---|---|
| vref | 0.610 / 0.609 / 0.610 | 0.608 / 0.605 / 0.605 | 0.613 / 0.613 / 0.616 | 0.605 / 0.601 / 0.601 | 0.618 / 0.621 / 0.629 |
| e | 0.775 / 0.656 / 0.472 | 0.776 / 0.656 / 0.473 | 0.775 / 0.655 / 0.472 | 0.773 / 0.654 / 0.471 | 0.776 / 0.656 / 0.473 |
| half | 0.305 / 0.304 / 0.305 | 0.304 / 0.303 / 0.303 | 0.307 / 0.307 / 0.308 | 0.302 / 0.301 / 0.300 | 0.309 / 0.310 / 0.314 |
| bias | 0.766 / 0.875 / 1.018 | 0.683 / 0.792 / 0.935 | 0.849 / 0.958 / 1.100 | 0.629 / 0.738 / 0.882 | 0.908 / 1.017 / 1.155 |
| i1 | 0.305 / 0.304 / 0.305 | 0.304 / 0.303 / 0.303 | 0.307 / 0.307 / 0.308 | 0.302 / 0.301 / 0.300 | 0.309 / 0.310 / 0.314 |
| xstage1.s | 0.873 / 0.772 / 0.642 | 0.954 / 0.852 / 0.720 | 0.792 / 0.693 / 0.565 | 1.005 / 0.902 / 0.770 | 0.737 / 0.640 / 0.521 |
| xstage1.da | 0.409 / 0.357 / 0.288 | 0.432 / 0.380 / 0.312 | 0.387 / 0.334 / 0.266 | 0.377 / 0.325 / 0.256 | 0.442 / 0.390 / 0.324 |
| xstage1.db | 0.404 / 0.354 / 0.289 | 0.425 / 0.376 / 0.311 | 0.382 / 0.332 / 0.267 | 0.372 / 0.323 / 0.257 | 0.435 / 0.386 / 0.323 |
| xstage1.x | 0.140 / 0.214 / 0.316 | 0.108 / 0.181 / 0.281 | 0.173 / 0.248 / 0.351 | 0.191 / 0.264 / 0.365 | 0.089 / 0.164 / 0.265 |
| o1 | 0.488 / 0.517 / 0.564 | 0.486 / 0.512 / 0.559 | 0.491 / 0.521 / 0.571 | 0.483 / 0.509 / 0.554 | 0.496 / 0.528 / 0.584 |
| i2 | 0.191 / 0.220 / 0.266 | 0.190 / 0.218 / 0.263 | 0.193 / 0.223 / 0.270 | 0.188 / 0.216 / 0.261 | 0.194 / 0.225 / 0.276 |
| xstage2.s | 0.760 / 0.688 / 0.603 | 0.841 / 0.768 / 0.681 | 0.680 / 0.610 / 0.528 | 0.892 / 0.819 / 0.730 | 0.624 / 0.557 / 0.486 |
| xstage2.da | 0.410 / 0.358 / 0.289 | 0.433 / 0.381 / 0.312 | 0.387 / 0.335 / 0.266 | 0.377 / 0.325 / 0.256 | 0.443 / 0.390 / 0.324 |
| xstage2.db | 0.404 / 0.354 / 0.289 | 0.425 / 0.376 / 0.311 | 0.382 / 0.333 / 0.267 | 0.372 / 0.323 / 0.257 | 0.435 / 0.386 / 0.323 |
| xstage2.x | 0.133 / 0.207 / 0.312 | 0.101 / 0.174 / 0.277 | 0.164 / 0.240 / 0.347 | 0.182 / 0.256 / 0.361 | 0.083 / 0.158 / 0.262 |
| o2 | 0.374 / 0.432 / 0.526 | 0.371 / 0.427 / 0.520 | 0.378 / 0.438 / 0.533 | 0.368 / 0.424 / 0.515 | 0.381 / 0.444 / 0.548 |
| i3 | 0.079 / 0.137 / 0.228 | 0.078 / 0.134 / 0.225 | 0.081 / 0.141 / 0.233 | 0.076 / 0.133 / 0.222 | 0.083 / 0.143 / 0.241 |
| xstage3.s | 0.650 / 0.607 / 0.566 | 0.730 / 0.685 / 0.644 | 0.570 / 0.529 / 0.492 | 0.782 / 0.736 / 0.692 | 0.521 / 0.484 / 0.457 |
| xstage3.da | 0.410 / 0.358 / 0.289 | 0.433 / 0.381 / 0.312 | 0.388 / 0.335 / 0.266 | 0.378 / 0.325 / 0.256 | 0.444 / 0.391 / 0.324 |
| xstage3.db | 0.404 / 0.355 / 0.289 | 0.426 / 0.376 / 0.311 | 0.383 / 0.333 / 0.268 | 0.373 / 0.323 / 0.257 | 0.436 / 0.386 / 0.323 |
| xstage3.x | 0.123 / 0.199 / 0.308 | 0.093 / 0.167 / 0.274 | 0.153 / 0.231 / 0.343 | 0.171 / 0.246 / 0.356 | 0.075 / 0.151 / 0.259 |
| o3 | 0.262 / 0.350 / 0.488 | 0.259 / 0.344 / 0.482 | 0.267 / 0.356 / 0.496 | 0.257 / 0.341 / 0.476 | 0.274 / 0.368 / 0.517 |
| i4 | 0.262 / 0.350 / 0.488 | 0.259 / 0.344 / 0.482 | 0.267 / 0.356 / 0.496 | 0.257 / 0.341 / 0.476 | 0.274 / 0.368 / 0.517 |
| xstage4.s | 0.831 / 0.817 / 0.823 | 0.909 / 0.893 / 0.898 | 0.753 / 0.742 / 0.752 | 0.960 / 0.942 / 0.944 | 0.702 / 0.696 / 0.720 |
| xstage4.da | 0.410 / 0.357 / 0.288 | 0.433 / 0.380 / 0.311 | 0.387 / 0.334 / 0.265 | 0.377 / 0.325 / 0.255 | 0.443 / 0.390 / 0.323 |
| xstage4.db | 0.404 / 0.354 / 0.288 | 0.425 / 0.376 / 0.310 | 0.382 / 0.332 / 0.267 | 0.372 / 0.322 / 0.256 | 0.435 / 0.386 / 0.322 |
| xstage4.x | 0.138 / 0.217 / 0.331 | 0.106 / 0.183 / 0.295 | 0.170 / 0.252 / 0.368 | 0.188 / 0.267 / 0.382 | 0.088 / 0.167 / 0.280 |
| o4 | 0.446 / 0.562 / 0.747 | 0.441 / 0.554 / 0.738 | 0.451 / 0.571 / 0.759 | 0.437 / 0.549 / 0.730 | 0.460 / 0.585 / 0.784 |

Currents at ff, 125 °C, 1.3 V:

| block | current (uA) | budget (uA) |
|---|---|---|
| stage 1 (tail and load) | 0.398 | |
| stage 2 (tail and load) | 0.398 | |
| stage 3 (tail and load) | 0.399 | |
| stage 4 (tail and load) | 0.394 | |
| four stages | 1.589 | 2.5 |
| add/subtract (divider from VREF, followers from VDD) | 0.062 | 1.0 |
| bias diode of the stages (part of the core's budget) | 0.088 | |

The divider's devices sit at a fixed Vgs of Vref/2, so the add/subtract path is far below threshold when cold: it draws 0.15 nA in all at ss, -40 °C, 1.1 V. Its settling and leakage at that current are not studied here.

Made by `tclsh sizing/run.tcl` (decks `build/sizing/headroom/headroom_*.sp`). The core, the averaging OTAs and the buffer are ideal here, so their own nodes and currents are not in these tables.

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
| fs, 1.1 V | -1 | stage4.cascode | 125 |
| tt, 1.3 V | -69 | stage4.cascode | 125 |
| ss, 1.3 V | -28 | stage4.cascode | 125 |
| ff, 1.3 V | -90 | stage4.cascode | 125 |
| sf, 1.3 V | -96 | stage4.cascode | 125 |
| fs, 1.3 V | -0 | stage4.cascode | 125 |

Fault 4 puts every add/subtract device in its own well with its body on its source. With the divider's top device and the followers' bodies at VSS instead, the same chain gives, at 1.2 V:

| corner | drift (ppm/K) | Vref at 27 °C (V) |
|---|---|---|
| tt | 157.4 | 0.5944 |
| ss | 181.5 | 0.5907 |
| ff | 118.5 | 0.5987 |

The law of the stage bias was fixed at T^2 for the fit. With the same K, pair unit and placement, N refitted from 10 to 40 for a constant bias and for a PTAT bias (the PNP on the same law) gives, at 1.2 V, the least worst-corner drift with Vref at 27 °C inside its window:

| law | N | worst drift (ppm/K) | Vref at 27 °C, tt / ss / ff (V) | least margin at 1.2 V (mV) |
|---|---|---|---|---|
| T^0 | 40 | 333.1 | 0.633 / 0.629 / 0.638 | 25 |
| T^1 | 40 | 140.1 | 0.633 / 0.629 / 0.638 | 30 |

These two were not screened at 1.1 and 1.3 V or at sf and fs.

Made by `tclsh sizing/run.tcl` (decks `build/sizing/variants/cascode/*.sp`, `body/*.sp`, `law0/*.sp` and `law1/*.sp`).

## Re-checks

Each check is a numpy script in `sizing/recheck/` run on the raw sweep of its step at tt (logs in `build/sizing/recheck/`).

| step | simulated | second figure | difference |
|---|---|---|---|
| PNP slope at 27 °C, 400n_t2 | -1.823 mV/K (numpy fit) | -1.886 mV/K (thesis section 1.3.1, eta 4, Vg0 1.17 V) | 0.063 mV/K |
| stage offset at 27 °C | 0.2121 V | 0.2081 V, n(T) (kT/q) ln(56) | largest over the sweep 13.7 mV |
| box drift of the chosen chain | 22.54 ppm/K (Tcl) | 22.54 ppm/K (numpy) | 0.000 ppm/K |

The thesis expression is steeper than the kit by a few percent because its constants (eta 4, Vg0 1.17 V) are not the kit's (xti 5, eg 1.125 eV). The stage offset sits above n VT ln(N K) because side A runs in moderate inversion, where the local n of the single device is not the whole story; a factor of 2 or a swapped sign would still stand out in both.
