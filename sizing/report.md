# Sizing of the PTAT chain

This report is written by `tclsh sizing/run.tcl -kit sky130A -corners "tt ss ff"`, which runs every deck named below in `build/sizing/` and writes `sizing/sizes.tcl` beside it. Every run uses the kit's combined models, one thread and `seed=1`.

| figure | value |
|---|---|
| pair | N = 15 (side A 1 unit, side B 15 units of pfet_01v8_lvt 4/2 um) |
| mirror | K = 4:1 (nfet_01v8_lvt 4/1 um units) |
| N K | 60 |
| subtractions s | 2, after stage 1 and 2 |
| bias law of the chain | (T/300.15 K)^2, 50 nA a unit at 27 °C |
| drift and Vref at 27 °C, tt, 1.2 V, ideal core | 23.6 ppm/K, 0.6131 V |
| drift and Vref at 27 °C, ss, 1.2 V, ideal core | 31.6 ppm/K, 0.6092 V |
| drift and Vref at 27 °C, ff, 1.2 V, ideal core | 38.1 ppm/K, 0.6175 V |
| least headroom margin, five corners, 1.1 and 1.3 V | 13 mV (stage3.pair_a, fs, 1.1 V, 5.0 °C) |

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

One stage at the chosen sizes (N = 15, K = 4) runs as a follower, OUT on FB, with IN at 0.28 V and VDD at 1.2 V. Its bias is 50 nA a unit at 27 °C, so side A carries 200 nA on one unit and side B 3.3 nA a unit, and the unit current scales as (T/300.15 K)^law. Law 0 is a constant bias, law 1 a PTAT bias standing for a plain core, and law 2 the bias the chain is fitted with. The intercept is the least-squares line's value at 0 K, and the bow the largest signed distance from the end-to-end line.

| law | corner | offset at -40 / 27 / 125 °C (V) | slope (mV/K) | intercept at 0 K (mV) | bow (mV) |
|---|---|---|---|---|---|
| T^0 | tt | 0.1922 / 0.2153 / 0.2506 | 0.354 | 111.9 | -1.37 |
| T^0 | ss | 0.1904 / 0.2129 / 0.2484 | 0.351 | 110.0 | -1.63 |
| T^0 | ff | 0.1942 / 0.2180 / 0.2537 | 0.361 | 113.0 | -1.38 |
| T^1 | tt | 0.1891 / 0.2153 / 0.2564 | 0.408 | 94.8 | -1.55 |
| T^1 | ss | 0.1873 / 0.2129 / 0.2538 | 0.403 | 93.7 | -1.75 |
| T^1 | ff | 0.1910 / 0.2180 / 0.2599 | 0.418 | 95.0 | -1.59 |
| T^2 | tt | 0.1862 / 0.2153 / 0.2633 | 0.467 | 76.6 | -2.38 |
| T^2 | ss | 0.1844 / 0.2129 / 0.2602 | 0.460 | 76.2 | -2.44 |
| T^2 | ff | 0.1880 / 0.2180 / 0.2673 | 0.481 | 75.7 | -2.54 |

A steeper law gives a steeper offset and a deeper bow. Which law the chain needs is decided on the whole chain, where the PNP's own bow counts too (section "The native's place, the add/subtract bodies and the bias law"). The slope factor n(T) of one pair unit, diode connected with its body on its source, at the geometric mean of the two sides' unit currents (25.8 nA at 27 °C, scaled as T^2), from its own deck:

| corner | n at -40 °C | n at 27 °C | n at 125 °C |
|---|---|---|---|
| tt | 2.271 | 1.985 | 1.750 |
| ss | 2.259 | 1.973 | 1.764 |
| ff | 2.279 | 1.993 | 1.627 |

Made by `tclsh sizing/run.tcl` (decks `build/sizing/stage/stage_law*_*.sp` and `build/sizing/slope_factor/slope_factor_*.sp`). Not run here: sf and fs, other inputs than 0.28 V, and mismatch.

## N K, s and the subtraction points

Four equal stages and the add/subtract path run at schematic level from kit devices, one instance a unit, against one PNP unit. The core and the averaging are ideal: the PNP and the stage bias carry (T/300.15 K)^2 from ideal sources, and Vref = (VCTAT + VPTAT)/2 is a B source, so these figures are the chain's own. Every add/subtract device has its body on its source. All four stages share one N K. The fit runs at 1.2 V. It scans N from 6 to 22 at K = 3 with 4/4 um pair units for s = 1 and 3, and for s = 2 it scans K = 2 (N 10 to 34), 3 (N 6 to 22) and 4 (N 5 to 16) with pair units of 4/4 and 4/2 um, in each of the three placements. A candidate stays when its Vref at 27 °C lies in 0.54 to 0.66 V at tt, ss and ff and its saturated devices all keep 3 kT/q there. The 12 with the least worst-corner box drift then run at tt, ss, ff, sf and fs at 1.1 and 1.3 V, and the least drifting of those whose margins all hold is chosen.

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
| n28_k2_l4_after1-2 | 40.5 | 12 | stage3.cascode, sf, 1.1 V, 70.0 °C |
| n14_k4_l2_after1-2 | 43.3 | 10 | stage3.pair_a, fs, 1.1 V, 5.0 °C |
| n16_k4_l2_after1-3 | 43.6 | -16 | stage3.tail, sf, 1.1 V, -40.0 °C |
| n28_k2_l4_after1-3 | 43.9 | -14 | stage3.tail, sf, 1.1 V, -40.0 °C |

The chosen chain is N = 15 (side B has 15 units of side A's one, 4/2 um each), K = 4:1 and N K = 60, with s = 2 subtractions after stage 1 and 2. Its drift at each supply:

| VDD | drift tt (ppm/K) | drift ss (ppm/K) | drift ff (ppm/K) | Vref at 27 °C, tt (V) | Vref at 27 °C, ss (V) | Vref at 27 °C, ff (V) |
|---|---|---|---|---|---|---|
| 1.1 V | 23.4 | 32.4 | 37.4 | 0.6122 | 0.6083 | 0.6166 |
| 1.2 V | 23.6 | 31.6 | 38.1 | 0.6131 | 0.6092 | 0.6175 |
| 1.3 V | 23.6 | 30.7 | 38.9 | 0.6140 | 0.6101 | 0.6184 |

Each stage's offset at 27 °C and its end-to-end slope, tt, 1.2 V:

| stage | offset at 27 °C (V) | slope (mV/K) | bow (mV) |
|---|---|---|---|
| 1 | 0.2153 | 0.466 | -2.35 |
| 2 | 0.2153 | 0.468 | -2.32 |
| 3 | 0.2156 | 0.470 | -2.19 |
| 4 | 0.2153 | 0.466 | -2.25 |

The bias law sets the slope of every offset, so the core must hold it (a T^2 law is the chain's target). At the edges of a band of 0.15 either side, with the PNP on the same law:

| law | drift tt (ppm/K) | drift ss (ppm/K) | drift ff (ppm/K) |
|---|---|---|---|
| T^1.85 | 34.3 | 50.9 | 18.2 |
| T^2.15 | 45.0 | 37.0 | 72.0 |

Made by `tclsh sizing/run.tcl` (decks `build/sizing/chain/scan/*.sp`, `screen/*.sp` and `law*/*.sp`). Not run here: the sf and fs corners of the drift (the specification's drift row names tt, ss and ff), mismatch, a real core, real averaging OTAs and the buffer.

## Headroom

The chosen chain runs at tt, ss, ff, sf and fs at 1.1 and 1.3 V, from -40 to 125 °C in 5 °C steps, with the same ideal core and averaging as the fit. For each saturated device the table gives the least margin over the sweep, Vds less 3 kT/q in mV, and the temperature where it falls. Tail and load are the pfet current sources, pair A and B the two sides from the common source to their drains, mirror out the mirror's output (its drain is DA), amplifier the second stage's nfet (drain X) and cascode the native from OUT to X. A sink and a follower of the add/subtract path follow each subtraction.

The least margin of all is 13 mV (stage3.pair_a at fs, 1.1 V, 5.0 °C).

| device | tt/1.1 | ss/1.1 | ff/1.1 | sf/1.1 | fs/1.1 | tt/1.3 | ss/1.3 | ff/1.3 | sf/1.3 | fs/1.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| stage1.tail | 174 (-40) | 94 (-40) | 255 (-40) | 44 (-40) | 310 (-40) | 372 (-40) | 291 (-40) | 453 (-40) | 239 (-40) | 508 (-40) |
| stage1.pair_a | 245 (125) | 301 (125) | 191 (125) | 406 (125) | 91 (125) | 246 (125) | 303 (125) | 192 (125) | 408 (125) | 92 (125) |
| stage1.pair_b | 245 (125) | 302 (125) | 189 (125) | 405 (125) | 92 (125) | 246 (125) | 303 (125) | 190 (125) | 406 (125) | 93 (125) |
| stage1.mirror_out | 185 (125) | 208 (125) | 162 (125) | 152 (125) | 220 (125) | 185 (125) | 209 (125) | 163 (125) | 153 (125) | 221 (125) |
| stage1.amplifier | 81 (-40) | 49 (-40) | 113 (-40) | 131 (-40) | 30 (-40) | 80 (-40) | 48 (-40) | 113 (-40) | 131 (-40) | 29 (-40) |
| stage1.cascode | 150 (125) | 180 (125) | 122 (125) | 91 (125) | 223 (125) | 152 (125) | 182 (125) | 123 (125) | 92 (125) | 224 (125) |
| stage1.load | 427 (125) | 432 (125) | 420 (125) | 437 (125) | 405 (125) | 626 (125) | 631 (125) | 619 (125) | 636 (125) | 604 (125) |
| subtract1.sink | 132 (-40) | 130 (-40) | 134 (-40) | 128 (-40) | 136 (-40) | 134 (-40) | 132 (-40) | 136 (-40) | 131 (-40) | 137 (-40) |
| subtract1.follower | 729 (125) | 732 (125) | 725 (125) | 734 (125) | 718 (125) | 927 (125) | 930 (125) | 923 (125) | 932 (125) | 916 (125) |
| stage2.tail | 287 (-40) | 206 (-40) | 367 (-40) | 155 (-40) | 422 (-40) | 484 (-40) | 403 (-40) | 564 (-40) | 351 (-40) | 619 (-40) |
| stage2.pair_a | 207 (125) | 262 (125) | 153 (125) | 367 (125) | 57 (125) | 209 (125) | 265 (125) | 156 (125) | 369 (125) | 59 (125) |
| stage2.pair_b | 207 (125) | 263 (125) | 152 (125) | 366 (125) | 58 (125) | 209 (125) | 266 (125) | 154 (125) | 368 (125) | 60 (125) |
| stage2.mirror_out | 185 (125) | 208 (125) | 163 (125) | 152 (125) | 220 (125) | 186 (125) | 209 (125) | 163 (125) | 153 (125) | 221 (125) |
| stage2.amplifier | 73 (-40) | 42 (-40) | 105 (-40) | 123 (-40) | 23 (-40) | 73 (-40) | 42 (-40) | 105 (-40) | 122 (-40) | 23 (-40) |
| stage2.cascode | 115 (125) | 144 (125) | 88 (125) | 56 (125) | 190 (125) | 118 (125) | 147 (125) | 90 (125) | 58 (125) | 193 (125) |
| stage2.load | 466 (125) | 472 (125) | 458 (125) | 477 (125) | 440 (125) | 663 (125) | 669 (125) | 656 (125) | 674 (125) | 638 (125) |
| subtract2.sink | 20 (-40) | 18 (-40) | 22 (-40) | 16 (-40) | 23 (-40) | 23 (-40) | 21 (-40) | 25 (-40) | 20 (-40) | 26 (-40) |
| subtract2.follower | 767 (125) | 770 (125) | 763 (125) | 773 (125) | 752 (125) | 964 (125) | 967 (125) | 960 (125) | 970 (125) | 949 (125) |
| stage3.tail | 396 (-40) | 316 (-40) | 476 (-40) | 265 (-40) | 523 (-40) | 593 (-40) | 512 (-40) | 672 (-40) | 461 (-40) | 720 (-40) |
| stage3.pair_a | 165 (55) | 220 (60) | 110 (45) | 326 (70) | 13 (5) | 168 (55) | 224 (60) | 114 (45) | 329 (70) | 15 (5) |
| stage3.pair_b | 167 (75) | 223 (80) | 112 (65) | 326 (90) | 18 (30) | 170 (75) | 227 (80) | 115 (65) | 329 (90) | 20 (25) |
| stage3.mirror_out | 185 (125) | 208 (125) | 163 (125) | 152 (125) | 221 (125) | 186 (125) | 209 (125) | 163 (125) | 153 (125) | 221 (125) |
| stage3.amplifier | 63 (-40) | 33 (-40) | 94 (-40) | 111 (-40) | 15 (-40) | 63 (-40) | 33 (-40) | 94 (-40) | 111 (-40) | 15 (-40) |
| stage3.cascode | 76 (50) | 102 (40) | 50 (50) | 18 (65) | 143 (-15) | 79 (45) | 106 (40) | 53 (50) | 22 (65) | 146 (-15) |
| stage3.load | 503 (125) | 510 (125) | 494 (125) | 515 (125) | 470 (125) | 700 (125) | 707 (125) | 691 (125) | 712 (125) | 667 (125) |
| stage4.tail | 178 (125) | 104 (125) | 249 (125) | 59 (125) | 278 (125) | 373 (125) | 298 (125) | 445 (125) | 252 (125) | 474 (125) |
| stage4.pair_a | 357 (-40) | 412 (-40) | 301 (-40) | 517 (-40) | 197 (-40) | 360 (-40) | 416 (-40) | 305 (-40) | 522 (-40) | 200 (-40) |
| stage4.pair_b | 363 (-40) | 420 (-40) | 306 (-40) | 523 (-40) | 204 (-40) | 366 (-40) | 423 (-40) | 309 (-40) | 527 (-40) | 207 (-40) |
| stage4.mirror_out | 184 (125) | 207 (125) | 161 (125) | 151 (125) | 219 (125) | 185 (125) | 208 (125) | 162 (125) | 152 (125) | 220 (125) |
| stage4.amplifier | 78 (-40) | 46 (-40) | 111 (-40) | 128 (-40) | 28 (-40) | 78 (-40) | 46 (-40) | 110 (-40) | 128 (-40) | 28 (-40) |
| stage4.cascode | 254 (-40) | 280 (-40) | 227 (-40) | 193 (-40) | 321 (-40) | 257 (-40) | 283 (-40) | 231 (-40) | 197 (-40) | 323 (-40) |
| stage4.load | 241 (125) | 250 (125) | 228 (125) | 258 (125) | 199 (125) | 437 (125) | 446 (125) | 425 (125) | 454 (125) | 396 (125) |

Node voltages in volts (27 °C lies between sweep points and is interpolated):

| node at 1.1 V | tt -40 / 27 / 125 °C | ss -40 / 27 / 125 °C | ff -40 / 27 / 125 °C | sf -40 / 27 / 125 °C | fs -40 / 27 / 125 °C |
|---|---|---|---|---|---|
| vref | 0.614 / 0.612 / 0.614 | 0.611 / 0.608 / 0.610 | 0.617 / 0.617 / 0.620 | 0.607 / 0.604 / 0.605 | 0.623 / 0.626 / 0.635 |
| e | 0.775 / 0.656 / 0.472 | 0.776 / 0.656 / 0.473 | 0.775 / 0.655 / 0.472 | 0.773 / 0.654 / 0.471 | 0.776 / 0.656 / 0.473 |
| half | 0.307 / 0.306 / 0.307 | 0.306 / 0.304 / 0.305 | 0.308 / 0.308 / 0.310 | 0.304 / 0.302 / 0.302 | 0.311 / 0.313 / 0.318 |
| bias | 0.566 / 0.675 / 0.818 | 0.483 / 0.592 / 0.735 | 0.649 / 0.758 / 0.900 | 0.429 / 0.538 / 0.682 | 0.708 / 0.817 / 0.955 |
| i1 | 0.307 / 0.306 / 0.307 | 0.306 / 0.304 / 0.305 | 0.308 / 0.308 / 0.310 | 0.304 / 0.302 / 0.302 | 0.311 / 0.313 / 0.318 |
| xstage1.s | 0.866 / 0.765 / 0.636 | 0.946 / 0.845 / 0.715 | 0.785 / 0.685 / 0.559 | 0.996 / 0.896 / 0.764 | 0.730 / 0.634 / 0.517 |
| xstage1.da | 0.409 / 0.357 / 0.288 | 0.432 / 0.380 / 0.311 | 0.386 / 0.334 / 0.265 | 0.376 / 0.324 / 0.255 | 0.442 / 0.389 / 0.323 |
| xstage1.db | 0.403 / 0.353 / 0.288 | 0.424 / 0.375 / 0.310 | 0.381 / 0.332 / 0.267 | 0.370 / 0.321 / 0.256 | 0.435 / 0.385 / 0.322 |
| xstage1.x | 0.141 / 0.215 / 0.317 | 0.109 / 0.181 / 0.282 | 0.173 / 0.248 / 0.352 | 0.192 / 0.265 / 0.366 | 0.090 / 0.165 / 0.266 |
| o1 | 0.493 / 0.521 / 0.570 | 0.490 / 0.517 / 0.565 | 0.496 / 0.526 / 0.577 | 0.486 / 0.513 / 0.560 | 0.501 / 0.534 / 0.592 |
| i2 | 0.192 / 0.221 / 0.268 | 0.191 / 0.219 / 0.265 | 0.194 / 0.224 / 0.272 | 0.189 / 0.217 / 0.263 | 0.196 / 0.227 / 0.279 |
| xstage2.s | 0.753 / 0.682 / 0.598 | 0.834 / 0.761 / 0.676 | 0.673 / 0.603 / 0.522 | 0.885 / 0.812 / 0.725 | 0.618 / 0.551 / 0.484 |
| xstage2.da | 0.409 / 0.357 / 0.288 | 0.432 / 0.380 / 0.311 | 0.387 / 0.334 / 0.266 | 0.377 / 0.325 / 0.255 | 0.442 / 0.390 / 0.323 |
| xstage2.db | 0.403 / 0.354 / 0.288 | 0.425 / 0.375 / 0.310 | 0.382 / 0.332 / 0.267 | 0.371 / 0.322 / 0.256 | 0.435 / 0.385 / 0.322 |
| xstage2.x | 0.133 / 0.208 / 0.313 | 0.102 / 0.175 / 0.278 | 0.165 / 0.241 / 0.348 | 0.183 / 0.257 / 0.362 | 0.083 / 0.159 / 0.263 |
| o2 | 0.378 / 0.436 / 0.531 | 0.375 / 0.431 / 0.525 | 0.382 / 0.442 / 0.539 | 0.371 / 0.428 / 0.520 | 0.386 / 0.449 / 0.557 |
| i3 | 0.080 / 0.138 / 0.230 | 0.078 / 0.135 / 0.227 | 0.083 / 0.141 / 0.234 | 0.077 / 0.134 / 0.224 | 0.084 / 0.144 / 0.245 |
| xstage3.s | 0.643 / 0.601 / 0.561 | 0.724 / 0.679 / 0.638 | 0.564 / 0.523 / 0.486 | 0.775 / 0.730 / 0.687 | 0.517 / 0.481 / 0.455 |
| xstage3.da | 0.410 / 0.357 / 0.288 | 0.433 / 0.380 / 0.311 | 0.387 / 0.335 / 0.266 | 0.377 / 0.325 / 0.255 | 0.443 / 0.390 / 0.323 |
| xstage3.db | 0.404 / 0.354 / 0.288 | 0.425 / 0.376 / 0.310 | 0.382 / 0.332 / 0.267 | 0.372 / 0.322 / 0.257 | 0.435 / 0.386 / 0.323 |
| xstage3.x | 0.124 / 0.200 / 0.309 | 0.093 / 0.168 / 0.275 | 0.154 / 0.232 / 0.344 | 0.171 / 0.247 / 0.357 | 0.076 / 0.152 / 0.261 |
| o3 | 0.266 / 0.354 / 0.494 | 0.262 / 0.348 / 0.487 | 0.271 / 0.360 / 0.503 | 0.259 / 0.344 / 0.482 | 0.280 / 0.375 / 0.527 |
| i4 | 0.266 / 0.354 / 0.494 | 0.262 / 0.348 / 0.487 | 0.271 / 0.360 / 0.503 | 0.259 / 0.344 / 0.482 | 0.280 / 0.375 / 0.527 |
| xstage4.s | 0.826 / 0.812 / 0.819 | 0.904 / 0.888 / 0.893 | 0.748 / 0.737 / 0.748 | 0.954 / 0.937 / 0.938 | 0.699 / 0.694 / 0.719 |
| xstage4.da | 0.409 / 0.356 / 0.287 | 0.432 / 0.379 / 0.310 | 0.386 / 0.334 / 0.264 | 0.376 / 0.324 / 0.254 | 0.442 / 0.389 / 0.322 |
| xstage4.db | 0.403 / 0.353 / 0.287 | 0.424 / 0.375 / 0.309 | 0.382 / 0.332 / 0.266 | 0.371 / 0.321 / 0.254 | 0.435 / 0.385 / 0.322 |
| xstage4.x | 0.138 / 0.218 / 0.332 | 0.107 / 0.184 / 0.296 | 0.171 / 0.253 / 0.370 | 0.189 / 0.268 / 0.383 | 0.088 / 0.168 / 0.282 |
| o4 | 0.452 / 0.569 / 0.756 | 0.447 / 0.561 / 0.747 | 0.459 / 0.578 / 0.769 | 0.442 / 0.555 / 0.739 | 0.469 / 0.595 / 0.798 |

| node at 1.3 V | tt -40 / 27 / 125 °C | ss -40 / 27 / 125 °C | ff -40 / 27 / 125 °C | sf -40 / 27 / 125 °C | fs -40 / 27 / 125 °C |
|---|---|---|---|---|---|
| vref | 0.615 / 0.614 / 0.616 | 0.613 / 0.610 / 0.612 | 0.618 / 0.618 / 0.622 | 0.609 / 0.606 / 0.607 | 0.624 / 0.627 / 0.637 |
| e | 0.775 / 0.656 / 0.472 | 0.776 / 0.656 / 0.473 | 0.775 / 0.655 / 0.472 | 0.773 / 0.654 / 0.471 | 0.776 / 0.656 / 0.473 |
| half | 0.308 / 0.307 / 0.308 | 0.306 / 0.305 / 0.306 | 0.309 / 0.309 / 0.311 | 0.305 / 0.303 / 0.303 | 0.312 / 0.314 / 0.318 |
| bias | 0.766 / 0.875 / 1.018 | 0.683 / 0.792 / 0.935 | 0.849 / 0.958 / 1.100 | 0.629 / 0.738 / 0.882 | 0.908 / 1.017 / 1.155 |
| i1 | 0.308 / 0.307 / 0.308 | 0.306 / 0.305 / 0.306 | 0.309 / 0.309 / 0.311 | 0.305 / 0.303 / 0.303 | 0.312 / 0.314 / 0.318 |
| xstage1.s | 0.868 / 0.767 / 0.638 | 0.949 / 0.848 / 0.717 | 0.787 / 0.687 / 0.561 | 1.000 / 0.898 / 0.766 | 0.732 / 0.635 / 0.519 |
| xstage1.da | 0.409 / 0.357 / 0.288 | 0.432 / 0.380 / 0.312 | 0.387 / 0.334 / 0.266 | 0.377 / 0.325 / 0.256 | 0.442 / 0.390 / 0.324 |
| xstage1.db | 0.404 / 0.354 / 0.289 | 0.425 / 0.376 / 0.311 | 0.382 / 0.332 / 0.267 | 0.372 / 0.323 / 0.257 | 0.435 / 0.386 / 0.323 |
| xstage1.x | 0.141 / 0.214 / 0.317 | 0.109 / 0.181 / 0.282 | 0.173 / 0.248 / 0.352 | 0.191 / 0.264 / 0.366 | 0.090 / 0.164 / 0.266 |
| o1 | 0.494 / 0.522 / 0.571 | 0.491 / 0.518 / 0.566 | 0.497 / 0.527 / 0.578 | 0.488 / 0.514 / 0.561 | 0.502 / 0.535 / 0.593 |
| i2 | 0.194 / 0.223 / 0.270 | 0.193 / 0.221 / 0.267 | 0.196 / 0.226 / 0.274 | 0.191 / 0.219 / 0.265 | 0.198 / 0.229 / 0.281 |
| xstage2.s | 0.756 / 0.685 / 0.601 | 0.837 / 0.765 / 0.679 | 0.676 / 0.606 / 0.525 | 0.889 / 0.815 / 0.728 | 0.620 / 0.554 / 0.486 |
| xstage2.da | 0.410 / 0.358 / 0.289 | 0.433 / 0.381 / 0.312 | 0.387 / 0.335 / 0.266 | 0.377 / 0.325 / 0.256 | 0.443 / 0.390 / 0.324 |
| xstage2.db | 0.404 / 0.354 / 0.289 | 0.425 / 0.376 / 0.311 | 0.382 / 0.333 / 0.267 | 0.372 / 0.323 / 0.257 | 0.435 / 0.386 / 0.323 |
| xstage2.x | 0.133 / 0.208 / 0.313 | 0.102 / 0.175 / 0.278 | 0.165 / 0.241 / 0.348 | 0.183 / 0.257 / 0.362 | 0.083 / 0.158 / 0.263 |
| o2 | 0.380 / 0.439 / 0.534 | 0.377 / 0.434 / 0.528 | 0.384 / 0.444 / 0.541 | 0.374 / 0.430 / 0.523 | 0.388 / 0.451 / 0.559 |
| i3 | 0.083 / 0.141 / 0.233 | 0.081 / 0.138 / 0.230 | 0.085 / 0.144 / 0.237 | 0.080 / 0.137 / 0.227 | 0.086 / 0.147 / 0.248 |
| xstage3.s | 0.647 / 0.604 / 0.564 | 0.727 / 0.683 / 0.642 | 0.567 / 0.527 / 0.490 | 0.779 / 0.734 / 0.691 | 0.520 / 0.484 / 0.459 |
| xstage3.da | 0.410 / 0.358 / 0.289 | 0.433 / 0.381 / 0.312 | 0.388 / 0.335 / 0.266 | 0.378 / 0.325 / 0.256 | 0.444 / 0.391 / 0.324 |
| xstage3.db | 0.404 / 0.355 / 0.289 | 0.426 / 0.376 / 0.311 | 0.383 / 0.333 / 0.268 | 0.373 / 0.323 / 0.257 | 0.436 / 0.386 / 0.323 |
| xstage3.x | 0.124 / 0.200 / 0.309 | 0.093 / 0.168 / 0.275 | 0.154 / 0.232 / 0.344 | 0.171 / 0.247 / 0.357 | 0.075 / 0.152 / 0.261 |
| o3 | 0.269 / 0.357 / 0.497 | 0.265 / 0.351 / 0.490 | 0.273 / 0.363 / 0.506 | 0.263 / 0.348 / 0.485 | 0.282 / 0.377 / 0.530 |
| i4 | 0.269 / 0.357 / 0.497 | 0.265 / 0.351 / 0.490 | 0.273 / 0.363 / 0.506 | 0.263 / 0.348 / 0.485 | 0.282 / 0.377 / 0.530 |
| xstage4.s | 0.830 / 0.816 / 0.824 | 0.909 / 0.893 / 0.899 | 0.752 / 0.741 / 0.752 | 0.959 / 0.942 / 0.945 | 0.702 / 0.697 / 0.723 |
| xstage4.da | 0.410 / 0.357 / 0.288 | 0.433 / 0.380 / 0.311 | 0.387 / 0.334 / 0.265 | 0.377 / 0.325 / 0.255 | 0.443 / 0.390 / 0.323 |
| xstage4.db | 0.404 / 0.354 / 0.288 | 0.425 / 0.376 / 0.310 | 0.382 / 0.332 / 0.267 | 0.372 / 0.322 / 0.256 | 0.435 / 0.386 / 0.322 |
| xstage4.x | 0.138 / 0.218 / 0.332 | 0.106 / 0.184 / 0.296 | 0.171 / 0.252 / 0.370 | 0.188 / 0.268 / 0.383 | 0.088 / 0.168 / 0.281 |
| o4 | 0.455 / 0.572 / 0.760 | 0.450 / 0.564 / 0.751 | 0.462 / 0.582 / 0.772 | 0.446 / 0.559 / 0.743 | 0.472 / 0.598 / 0.801 |

Currents at ff, 125 °C, 1.3 V:

| block | current (uA) | budget (uA) |
|---|---|---|
| stage 1 (tail and load) | 0.555 | |
| stage 2 (tail and load) | 0.556 | |
| stage 3 (tail and load) | 0.557 | |
| stage 4 (tail and load) | 0.550 | |
| four stages | 2.218 | 2.5 |
| add/subtract (divider from VREF, followers from VDD) | 0.066 | 1.0 |
| bias diode of the stages (part of the core's budget) | 0.088 | |

The divider's devices sit at a fixed Vgs of Vref/2, so the add/subtract path is far below threshold when cold: it draws 0.17 nA in all at ss, -40 °C, 1.1 V. Its settling and leakage at that current are not studied here.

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
| tt, 1.1 V | -51 | stage4.cascode | 125 |
| ss, 1.1 V | -5 | stage4.cascode | 125 |
| ff, 1.1 V | -82 | stage4.cascode | 125 |
| sf, 1.1 V | -91 | stage4.cascode | 125 |
| fs, 1.1 V | -3 | stage3.mirror_out | -40 |
| tt, 1.3 V | -50 | stage4.cascode | 125 |
| ss, 1.3 V | -4 | stage4.cascode | 125 |
| ff, 1.3 V | -81 | stage4.cascode | 125 |
| sf, 1.3 V | -90 | stage4.cascode | 125 |
| fs, 1.3 V | -3 | stage3.mirror_out | -40 |

Fault 4 puts every add/subtract device in its own well with its body on its source. With the divider's top device and the followers' bodies at VSS instead, the same chain gives, at 1.2 V:

| corner | drift (ppm/K) | Vref at 27 °C (V) |
|---|---|---|
| tt | 139.4 | 0.5992 |
| ss | 163.2 | 0.5954 |
| ff | 98.8 | 0.6037 |

The law of the stage bias was fixed at T^2 for the fit. With the same K, pair unit and placement, N refitted from 10 to 40 for a constant bias and for a PTAT bias (the PNP on the same law) gives, at 1.2 V, the least worst-corner drift with Vref at 27 °C inside its window:

| law | N | worst drift (ppm/K) | Vref at 27 °C, tt / ss / ff (V) | least margin at 1.2 V (mV) |
|---|---|---|---|---|
| T^0 | 26 | 271.8 | 0.651 / 0.647 / 0.656 | 27 |
| T^1 | 26 | 76.1 | 0.651 / 0.647 / 0.656 | 32 |

These two were not screened at 1.1 and 1.3 V or at sf and fs.

Made by `tclsh sizing/run.tcl` (decks `build/sizing/variants/cascode/*.sp`, `body/*.sp`, `law0/*.sp` and `law1/*.sp`).

## Re-checks

Each check is a numpy script in `sizing/recheck/` run on the raw sweep of its step at tt (logs in `build/sizing/recheck/`).

| step | simulated | second figure | difference |
|---|---|---|---|
| PNP slope at 27 °C, 400n_t2 | -1.823 mV/K (numpy fit) | -1.886 mV/K (thesis section 1.3.1, eta 4, Vg0 1.17 V) | 0.063 mV/K |
| stage offset at 27 °C | 0.2153 V | 0.2102 V, n(T) (kT/q) ln(60) | largest over the sweep 17.5 mV |
| box drift of the chosen chain | 23.59 ppm/K (Tcl) | 23.59 ppm/K (numpy) | 0.000 ppm/K |

The thesis expression is steeper than the kit by a few percent because its constants (eta 4, Vg0 1.17 V) are not the kit's (xti 5, eg 1.125 eV). The stage offset sits above n VT ln(N K) because side A runs in moderate inversion, where the local n of the single device is not the whole story; a factor of 2 or a swapped sign would still stand out in both.
