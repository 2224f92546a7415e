# CTAT core and start-up

`rk_ctat` makes VCTAT and the bias current of the PTAT chain. D1 (one pnp_05v5 unit) and D2 (eight
units) come from the `rk_pnp_1x8` array. A pfet_01v8_lvt mirror feeds two equal branches, and an
error amplifier drives the mirror's gate line until D1's emitter and R1's top are equal. R1 then
carries VT ln 8, so the branch current is set by R1's conductance. The chain's tails are extra
units of the same mirror, so the gate line is the block's BIAS port. `rk_startup` watches a copy
of the core current and pulls BIAS down while that copy is missing.

| port | cell | direction | job |
|---|---|---|---|
| VDD, VSS | both | supply | 1.1 to 1.3 V |
| VREF | rk_ctat | input | the reference from the buffer (no device of this design is connected to it) |
| VCTAT | rk_ctat | output | D1's emitter, 0.779 V at -40 °C and 0.468 V at 125 °C (tt, 1.2 V) |
| BIAS | both | output | the mirror's gate line: every 12/6 um unit on it carries 1/8 of the core current |

## How it works

R1 is the n/p triode stack at the emitter level: six native nfet_03v3_nvt units of 0.42/0.5 um
in series from R1's top to M, and four pfet_01v8_lvt units of 4/0.35 um in parallel from M to
D2's emitter, with their well on M and their gate at VSS. The native half sets most of R1. Its
gate G is the top of a replica, six native units of the same size in series and diode connected,
through which branch A reaches D1. The replica therefore carries the core current itself, and in
strong inversion it gives the native half an overdrive that grows as the square root of that
current, which fixes the current as in a beta multiplier. Branch B reaches R1's top through an
equal string (its top is GB), so both mirror outputs sit at the same drain voltage and their ratio
does not move with VDD. We use natives of 0.5 um because their threshold there is about 0.25 V
lower than at 0.7 um or longer (-0.03 V against 0.22 V at 0.9 um with the source at 0.75 V, tt,
-40 °C, from `studies/ctat/native_vth.sp`), which keeps G under 1.0 V at 1.1 V and -40 °C.

The amplifier is a five-transistor OTA with an nfet_01v8_lvt input pair (4/2 um) on a tail of two
mirror units, and pfet loads of the mirror's own unit, so the OTA's two drains run at the gate
line's current density and level. The pair is low-threshold rather than native because a native
pair leaves its output device no drain voltage at -40 °C and 1.1 V, where VCTAT is 0.78 V and the
gate line about 0.5 V. The pair's width sets where its common source sits, and 4/2 um keeps both
the tail at 125 °C and the output device at -40 °C above 3 kT/q (1/2 um, commit 14fbd33, left the tail 28 mV short
at fs, 1.1 V, 125 °C). A 0.5 pF `rk_mim_0p5` from BIAS to VDD adds to the mirror's gates on the
gate line. The loop gain of the core is not run yet; the start-up transients come within 0.012 %
of the operating point by 100 us at every corner, temperature and supply of the `startup` rows.
Sizes live in `sizing/ctat_sizes.tcl`, which `xschem/write_ctat.tcl` turns into both schematics.

The mirror unit is 12/6 um. Wider units leak at fs and 125 °C, where the gate line would have to
rise above VDD to hold the current, and narrower or shorter ones leave the OTA short of drain
voltage at sf and -40 °C or move the balance with VDD. The tail needs two units, because the gate
line carries the gates of thirty 12/6 um units (branches, tail and the start-up's copy) and the
MIM, and with one unit (the `startup` bench with `tail 1` in the sizes) the start-up at fs,
-40 °C, 1.1 V was still 2.7 % away at 100 us.

The amplifier's tail devices and the start-up's sense diode and its copies are 1.1/4 um, and the
kick device 1.1/1.1 um. At 1 um of width or length they sat on edges of the kit's model bins,
where the two bins disagree by more than 1 % (sizing report, section "Model bins"). Every other
size of the core sits inside a bin or at the kit's smallest W or L.

The start-up circuit copies the core current through twelve mirror units in series into an nfet
diode, and sixteen copies of that diode hold SU low. With no core current a string of 32 long
pfets (0.42/8 um each, gate at VSS) lifts SU, and a 1.1/1.1 um nfet pulls BIAS down. Once the core
runs SU sits within a few millivolts of VSS, so the kick device has no gate voltage even at
125 °C.

## Why the gate follows the core current

The plan derives the native's gate from VREF. We tried three ways with an ideal mirror and
amplifier (`studies/ctat`, attempt 1): a fixed gate, a replica on a native sink with its gate on
VREF, and a replica on an lvt sink. None gave the chain's T² law in both halves at all three
corners, and the native sink needs 60 units in series. The lvt sink comes closest, but its
d(ln I)/dVREF reaches 2.83 per volt at ss and 27 °C, near the row's 3, and a replica fed from a
separate current has its own drain voltage, which the first version of this core showed to move
the core current 51 %/V at fs and -40 °C. The replica on branch A keeps the loop through VREF at
zero gain, which suits the design review's fault 15, and it is not fed from VDD. Its price is a
second stable state at zero current, which `rk_startup` removes.

## Results on the schematic

`signoff run signoff/rk_blocks.toml` runs the `ctat` and `startup` benches of `benches/rk_blocks`
on the exported netlists. The worst value of each row over its corners, from issue 22's run in the
kit's simulator mode at the sizes above. Against the CI run of commit ecf33ed, which ran in
ngspice's own mode, the law figures moved by at most 0.005 and the balance from 0.63 to 0.65 mV:

| row | limit | worst | where | met |
|---|---|---|---|---|
| `ctat_law_cold` | 1.85 to 2.15 | 1.019 | ss, 1.2 V (tt 1.344, ff 1.458) | no |
| `ctat_law_hot` | 1.85 to 2.15 | 1.327 | ff, 1.2 V (tt 1.462, ss 1.472) | no |
| `ctat_vref_gain` | at most 3 /V | 0 /V | every point | yes |
| `ctat_balance` | at most 1 mV | 0.65 mV | fs, 125 °C, 1.3 V | yes |
| `ctat_line` | at most 2 %/V | 0.94 %/V | fs, 125 °C | yes |
| `ctat_idd` | at most 2.6 uA | 2.11 uA | ff, 125 °C, 1.3 V | yes |
| `startup_started` | at most 2 % | 0.012 % | fs, -40 °C, 1.1 V | yes |
| `startup_quiet` | at most 50 nA | 47.5 nA | ff, 125 °C, 1.3 V | yes |

The core current is about 405 nA a branch at 27 °C and tt. The sizing report's section "Headroom
of the CTAT core" gives every node and margin at five corners and both supplies. The amplifier's
pfet loads are the one shortfall there: at fs and 125 °C the mirror needs only about 85 mV of
gate voltage, so the loads, whose Vsd equals it, sit below 3 kT/q while the rows still hold. The law rows are out of reach with
three recorded attempts (`studies/ctat/attempt1.md` to `attempt3.md`). A law of 1.0 to 1.5 is
nearer PTAT than T². For a PTAT bias with N refitted, the sizing report's table of laws (section
"The native's place, the add/subtract bodies and the bias law") gives 134.0 ppm/K at N = 40, the
edge of its scan, so the chain must be refitted to this core's law, or a generator that holds T²
over the corners must be found.

The start-up bench integrates with Gear's method. With the trapezoidal rule the current into the
bench's chain unit rings by a third of its value long after the start, while the device current
itself is steady.

## Second figures

`tclsh studies/ctat/hand_checks.tcl` runs the benches at tt, 1.2 V, 27 °C and at ss, 1.1 V,
-40 °C and compares each kind of figure with a second computation:

| figure | tt, 1.2 V, 27 °C | ss, 1.1 V, -40 °C |
|---|---|---|
| law cold, Tcl fit and numpy fit of the same sweep | 1.3411 and 1.3411 | 1.0153 and 1.0153 |
| law hot, Tcl fit and numpy fit | 1.4633 and 1.4633 | 1.4735 and 1.4735 |
| line, bench and two separate operating points | 0.1166 and 0.1164 %/V | 0.3191 and 0.3192 %/V |
| VREF sensitivity, bench and two separate operating points | 0 and 0 /V | 0 and 0 /V |
| start-up error, bench and the transient against a separate operating point | 5.4e-7 and 3.9e-5 % | 0.0043 and 0.0042 % |

Note that the VREF check compares zero with zero, because no device of this core sees VREF. The
sensitivity function itself is held to hand values in `tests/t_law.tcl`, and attempt 3 of
`studies/ctat` prints a non-zero one from two operating points.

## Not done yet

Layout of both cells, mismatch, the loop gain of the core's own loop and its step response, and
the chain on this BIAS line are not run. The `ctat` bench reads the inner nets R and G (the
balance and the chain unit's drain), so both must be labelled in the layout's top cell before the
rows can run on the extracted netlist. Swapping the capacitor corners in the start-up bench
changed no figure, so whether that swap reaches cap_mim_m3_1 is unchecked. The chain was sized
with 4/4 um tail units at 50 nA, and the core's mirror unit is 12/6 um at about 51 nA, so the
stage's tail unit must follow the core's before the chain is hung on BIAS.
