# The native cascode against its model bins

The stage's cascode and the subtract followers' cascodes are nfet_03v3_nvt with their gates at
VSS or on the follower's gate. The kit's native has L bins of 0.5 to 0.6 and 0.6 to 0.908 um,
and at 0.6 um the kit's simulator mode takes the upper bin, where the device carries about a
third less current than just below the edge. The first sizing ran in ngspice's own mode, which
put 0.6 um in the lower bin, so its headroom rested on the stronger device.

`tclsh studies/native_bin/scan.tcl [WORKERS]` runs the chain of `sizing/sizes.tcl` in the kit's
mode with every native at each size below, at tt, ss, ff, sf and fs, 1.1 and 1.3 V, from 125 °C
down to -40 °C, and writes `results.md`. The margin is Vds less 3 kT/q, the least over the four
stages. The run of issue 22 gave:

| native W/L (um) | least amplifier margin (mV) | where | least cascode margin (mV) | where |
|---|---|---|---|---|
| 4/0.55 | 51 | stage3.amplifier, fs, 1.3 V, -40 °C | -39 | stage3.cascode, sf, 1.1 V, 125 °C |
| 4/0.58 | 28 | stage3.amplifier, fs, 1.3 V, -40 °C | -9 | stage3.cascode, sf, 1.1 V, 90 °C |
| 4/0.59 | 21 | stage3.amplifier, fs, 1.3 V, -40 °C | 0 | stage3.cascode, sf, 1.1 V, 75 °C |
| 3/0.59 (chosen) | 14 | stage3.amplifier, fs, 1.3 V, -40 °C | 7 | stage3.cascode, sf, 1.1 V, 60 °C |
| 4/0.62 | -34 | stage3.amplifier, fs, 1.3 V, -40 °C | 66 | stage3.cascode, sf, 1.1 V, -15 °C |
| 4/0.65 | -37 | stage3.amplifier, fs, 1.3 V, -40 °C | 68 | stage3.cascode, sf, 1.1 V, -20 °C |

A stronger native lifts the amplifier's drain and takes the room from the cascode when hot at
sf; a weaker one does the opposite when cold at fs. The two upper-bin sizes tried leave the
amplifier more than 30 mV short, so the natives stay in the lower bin, 10 nm inside its edge,
and a 3 um width weakens them enough to give the cascode its margin. Other widths were not
tried in the upper bin.
