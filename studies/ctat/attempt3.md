# Law attempt 3: a bias generator for the chain

Run: `tclsh studies/ctat/run.tcl` (deck `attempt5_generator.sp`), ideal parts. The chain's bias is
I3 + k Ic, where I3 flows in a PNP unit whose base sits at VREF/nx while a loop holds its emitter
at D1's, so I3 = Ic exp(-VREF/(nx VT)). The sum of a copy of the core current and this Arrhenius
term straightens a law that a single power can't, and it depends only on a PNP, a mirror ratio and
a fraction of VREF. The runs were made in ngspice's own mode, before the study runners copied the
kit's spinit, and they were not rerun in the kit's mode.

| core under the generator | nx, k | tt cold / hot | ss cold / hot | ff cold / hot |
|---|---|---|---|---|
| the design's (attempt 2, ideal mirror and amplifier) | 35, 0.003 | 2.084 / 2.026 | 1.756 / 2.035 | 2.200 / 1.891 |

nx and k were chosen by a least-worst search over the three corners' sweeps of attempt 2's ideal
core. The generator multiplies the core current by a factor that is the same at every corner, so
it can't remove the core's spread between ss and ff, and the worst half stays 0.24 from 2. The
route only pays on a core whose law holds over the corners, and it then needs a fraction of VREF
of a few tens of millivolts that can sink the PNP's base current. No such divider is built here.
A stack of source-tied pfets that divides VREF that finely sits in deep subthreshold, where it
carries picoamperes at -40 °C.
