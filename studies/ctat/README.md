# CTAT core studies

These decks look at the bias law of the CTAT core for the rows `ctat_law_cold` and
`ctat_law_hot` of `signoff/rk_blocks.toml`, and hold the three attempts that the rows name. They
use an ideal mirror and amplifier (one controlled current that feeds D1 and R1's top and holds
them equal), ideal copies of currents and, in attempt 5, an ideal divider and loop, so none of them
is a signed-off block. R1 has the design's sizes in every deck (`core_ideal.inc`, `replica.inc`).

    tclsh studies/ctat/run.tcl

runs every `attempt*.sp` at tt, ss and ff in `build/studies/ctat/` and prints the two exponents of
each, with d(ln I)/dVREF where a deck prints it. It took under a minute here. `-corners`, `-decks`
and `-kit` narrow or move the run. A missing kit, deck or corner, or a run that writes no sweep,
stops it with a message.

| deck | scheme | record |
|---|---|---|
| `attempt1_fixed_gate.sp` | native gate at a fixed 1.0 V | `attempt1.md` |
| `attempt2_native_sink.sp` | replica on a native sink with its gate on VREF | `attempt1.md` |
| `attempt3_lvt_sink.sp` | replica on an lvt sink with its gate on VREF | `attempt1.md` |
| `attempt4_self_biased.sp` | replica on 3/8 of the core current, the design's scheme | `attempt2.md` |
| `attempt5_generator.sp` | attempt 4 with a PNP term I3 + k Ic for the chain | `attempt3.md` |

`native_vth.sp` prints the native's threshold against L at VCTAT's cold level.
`hand_checks.tcl` compares the `ctat` and `startup` bench figures with second computations (numpy
fits and separate operating points); its results are in `doc/ctat.md`. `recheck_law.py` is the
numpy fit that it calls.
