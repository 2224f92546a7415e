# CTAT core and start-up

`rk_ctat` makes VCTAT and the bias current of the PTAT chain. D1 (one pnp_05v5 unit) and D2 (eight
units) come from the `rk_pnp_1x8` array. A pfet_01v8_lvt mirror feeds equal currents into D1's
emitter and into R1's top, and an error amplifier drives the mirror's gate line until the two
nodes are equal. R1 then carries VT ln(8 (1 + m)), so the branch current is set by R1's
conductance. The chain's tails are extra units of the same mirror, so the gate line is the block's
BIAS port. `rk_startup` watches a copy of the core current and pulls BIAS down while that copy is
missing.

| port | cell | direction | job |
|---|---|---|---|
| VDD, VSS | both | supply | 1.1 to 1.3 V |
| VREF | rk_ctat | input | the reference from the buffer (no device of this design is connected to it) |
| VCTAT | rk_ctat | output | D1's emitter, about 0.78 V at -40 °C and 0.42 V at 125 °C |
| BIAS | both | output | the mirror's gate line: every unit on it carries 1/8 of the core current |

## How it works

R1 is the n/p triode stack at the emitter level: six native nfet_03v3_nvt units of 0.42/0.5 um
in series from R1's top to M, and four pfet_01v8_lvt units of 4/0.35 um in parallel from M to
D2's emitter, with their well on M and their gate at VSS. The native half sets most of R1. Its
gate comes from a replica: nine native units of the same size in series, diode connected, with
their source on D1's emitter and 3 of the mirror's units as their current (m = 3/8). In strong
inversion the replica gives the native half an overdrive that grows as the square root of the core
current, which fixes the core current as in a beta multiplier. We use natives of 0.5 um because
their threshold there is about 0.25 V lower than at 0.7 um or longer (-0.03 V against 0.22 V at
0.9 um with the source at 0.75 V, tt, -40 °C, from `studies/ctat/native_vth.sp`), which keeps the
replica's gate under 1.0 V at 1.1 V and -40 °C.

The amplifier is a five-transistor OTA with an nfet_01v8_lvt input pair (8/2 um) on a tail of one
mirror unit, and pfet loads of 4/4 um, which run at the same current density as the mirror's
units so that the OTA's two drains sit at the gate line's level. The pair is low-threshold rather
than native because a native pair leaves its output device no drain voltage at -40 °C and 1.1 V,
where VCTAT is 0.78 V and the gate line 0.52 V. A 0.5 pF `rk_mim_0p5` from BIAS to VDD slows the
gate line. The loop gain of the core is not run yet; the start-up transients come within 0.2 % of
the operating point by 100 us at every corner, temperature and supply of the `startup` rows.
Sizes live in `sizing/ctat_sizes.tcl`, which `xschem/write_ctat.tcl` turns into both schematics.

The start-up circuit copies the core current through twelve mirror units in series into an nfet
diode, and sixteen copies of that diode hold SU low. With no core current a string of 32 long
pfets (0.42/8 um each, gate at VSS) lifts SU, and a 1/1 um nfet pulls BIAS down. Once the core
runs SU sits within a few millivolts of VSS, so the kick device has no gate voltage even at
125 °C.

## Why the gate follows the core current

The plan derives the native's gate from VREF. We tried three ways with an ideal mirror and
amplifier (`studies/ctat`, attempt 1): a fixed gate, a replica on a native sink with its gate on
VREF, and a replica on an lvt sink. None gave the chain's T² law in both halves, and the native
sink needs 60 units in series. The replica on a copy of the core current keeps the loop through
VREF at zero gain, which suits the design review's fault 15, and it is not fed from VDD. Its price
is a second stable state at zero current, which `rk_startup` removes, and a loop that nears weak
inversion at -40 °C in the fast-n corners.

## Results on the schematic

`signoff run signoff/rk_blocks.toml` runs the `ctat` and `startup` benches of `benches/rk_blocks`
on the exported netlists. The worst value of each row over its corners:

| row | limit | worst | where | met |
|---|---|---|---|---|
| `ctat_law_cold` | 1.85 to 2.15 | 1.579 | ss, 1.2 V (tt 1.977, ff 1.869) | no |
| `ctat_law_hot` | 1.85 to 2.15 | 1.499 | ff, 1.2 V (tt 1.768, ss 1.957) | no |
| `ctat_vref_gain` | at most 3 /V | 0 | every corner | yes |
| `ctat_balance` | at most 1 mV | 2.26 mV | fs, -40 °C, 1.3 V (next 0.98 mV at sf, -40 °C, 1.1 V) | no |
| `ctat_line` | at most 2 %/V | 51 %/V | fs, -40 °C (sf 9.4, ss 5.5, tt 2.6; 1.3 %/V or less elsewhere) | no |
| `ctat_idd` | at most 2.6 uA | 2.38 uA | ff, 125 °C, 1.3 V | yes |
| `startup_started` | at most 2 % | 0.16 % | fs, -40 °C, 1.3 V | yes |
| `startup_quiet` | at most 50 nA | 47.5 nA | ff, 125 °C, 1.3 V | yes |

The core current is about 390 nA a branch at 27 °C and tt. The law rows are out of reach with
three recorded attempts (`studies/ctat/attempt1.md` to `attempt3.md`). The line and balance misses
share one cause: in the fast-n corners at -40 °C the natives of R1 and the replica drop towards
weak inversion, where the replica loop's gain nears one, so the 1 % change of the replica's
mirror unit with VDD grows to 10 % of the core current at fs. Stronger inversion there needs more
gate voltage than 1.1 V leaves.

The start-up bench integrates with Gear's method. With the trapezoidal rule the current into the
bench's chain unit rings by a third of its value long after the start, while the device current
itself is steady.

## Second figures

`tclsh studies/ctat/hand_checks.tcl` runs the benches at tt, 1.2 V, 27 °C and at ss, 1.1 V,
-40 °C and compares each kind of figure with a second computation:

| figure | tt, 1.2 V, 27 °C | ss, 1.1 V, -40 °C |
|---|---|---|
| law cold, Tcl fit and numpy fit of the same sweep | 1.9739 and 1.9739 | 1.6010 and 1.6010 |
| law hot, Tcl fit and numpy fit | 1.7691 and 1.7691 | 1.9605 and 1.9605 |
| line, bench and two separate operating points | 0.4901 and 0.4899 %/V | 5.4853 and 5.4849 %/V |
| VREF sensitivity, bench and two separate operating points | 0 and 0 /V | 0 and 0 /V |
| start-up error, bench and the transient against a separate operating point | 3.2e-6 and 6.1e-5 % | 0.0036 and 0.0035 % |

Note that the VREF check compares zero with zero, because no device of this core sees VREF. The
sensitivity function itself is held to hand values in `tests/t_law.tcl`.

## Not done yet

Layout of both cells, mismatch, the loop gain of the core's own loop and its step response, the
capacitor corners, and the chain on this BIAS line are not run. The chain was sized with 4/4 um
tail units at 50 nA, and the core's mirror unit is 8/4 um at about 49 nA, so the stage's tail unit
must follow the core's before the chain is hung on BIAS.
