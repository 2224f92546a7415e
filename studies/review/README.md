# Second review of the plan: simulations

These decks test the four cases of the second design review (issue 7) with the shortest
simulation we could find for each, using kit devices and one block at one corner. None of them
is a signed-off block. The benches use ideal sources, controlled sources and current sources
where the real block is not designed yet, and each deck's first lines say which. The findings
and the rules they lead to are in "Design review of the rk_bgr plan", section "Cases of the
second review".

Every deck runs one thread, sets `seed=1` and tightens `reltol` to 1e-6. With the default
tolerance the planning deck's pair offsets come out up to 0.65 mV off (its 4/4, 200 nA row reads
a bow of -0.36 mV, and +0.11 mV with the tighter setting), which is as large as the bows we
compare.

    PDK_ROOT=/opt/pdk studies/review/run.sh

runs every deck one at a time, writes the logs to `build/review/` and prints the result lines.
Each deck also runs alone with `ngspice -b DECK` from this directory. The figures below are from
that command, run for this page. Those runs were made in ngspice's own mode, before the study
runners copied the kit's spinit, and they were not rerun in the kit's mode.

| deck | case | what it holds |
|---|---|---|
| `averaging.sp` | 1 | two five-transistor OTAs on one node, tails 2 % apart, -40 °C, 1.1 V, tt |
| `core_bias.sp`, `core_parts.inc` | 2 | PNP 1:8 core with ideal mirror and amplifier, R1 as the n/p triode stack, tt (ss and ff by `run.sh`) |
| `chain_bias.sp` | 2 | the 1:50 pair biased by that core's current, by T² and by T |
| `well_bias.sp` | 3 | the 1:50 pair with its well above its common source, tt |
| `vref_load.sp` | 4 | a class-A buffer on 1.0 uA with a DC load on VREF, 27 °C, 1.1 V, tt |

`well_bias.sp` and `chain_bias.sp` were adapted from the planning deck `pair_offset_tempco.sp`
(4/4 um unit, 1:50, 200 nA at 27 °C). At zero well bias both give the planning deck's offsets
(0.1855, 0.2202 and 0.2706 V at -40, 27 and 125 °C) once its tolerance is tightened the same way.

## Case 1: averaging OTAs

The inputs are 0.6 V plus and minus a half-difference. We list the node's shift caused by the
tail mismatch (the run with e minus the matched run), and the linear figure e (VCTAT - VPTAT)/4.

| devices | gm/id at balance | output conductance per OTA | half-difference | shift, e = +2 % | shift, e = -2 % | linear |
|---|---|---|---|---|---|---|
| pair L 1 um, load L 0.5 um | 28.4 /V | 0.49 uS | 0.05 V | +0.55 mV | -0.55 mV | 0.5 mV |
| | | | 0.10 V | +2.3 mV | -2.3 mV | 1.0 mV |
| | | | 0.20 V | +14.6 mV | -14.9 mV | 2.0 mV |
| pair and load L 4 um | 24.8 /V | 0.079 uS | 0.20 V | +41.6 mV | -26.5 mV | 2.0 mV |

The matched short-L pair itself moved from 2.5 mV to 6.7 mV between 0.05 and 0.2 V. The pair
is in weak inversion, and the saturated OTAs settle the imbalance partly through their output
conductance, so the shift grows as the output resistance rises. In the 4 um run the low OTA's
tail node fell to 26 to 83 mV, where a real tail mirror would not stay in saturation, so that
row is a rough upper figure.

## Case 2: bias from the triode R1

The native half has W/L 4/0.9 um and a 0.42/0.9 um replica on 100 nA (exib sets the replica
current as T^exib). The p half is a 1/1 um pfet_01v8_lvt with its gate at VSS. At these sizes
the p half sets most of R1. Currents at -40, 27 and 125 °C:

| corner | R1 | -40 °C | 27 °C | 125 °C | 125/-40 |
|---|---|---|---|---|---|
| tt | stack | 442 nA | 407 nA | 342 nA | 0.77 |
| tt | n half alone | 1.93 uA | 1.65 uA | 1.38 uA | 0.72 |
| tt | p half alone | 540 nA | 500 nA | 417 nA | 0.77 |
| tt | n half alone, replica current as T² | 1.32 uA | 1.65 uA | 2.19 uA | 1.67 |
| ss | stack | 268 nA | 244 nA | 181 nA | 0.68 |
| ff | stack | 466 nA | 442 nA | 398 nA | 0.85 |

A T² law gives 2.92 over this range and a PTAT law 1.71. The 1:50 pair biased by the tt stack
current (scaled to 200 nA at 27 °C):

| bias | offset at 27 °C | swing -40 to 125 °C | slope | bow at 27 °C |
|---|---|---|---|---|
| core stack current | 0.2202 V | 50.1 mV | 0.30 mV/K | 5.5 mV |
| T² | 0.2202 V | 85.2 mV | 0.52 mV/K | 0.1 mV |
| T | 0.2202 V | 70.7 mV | 0.43 mV/K | 2.6 mV |

## Case 3: pair well above its source

Common source at 0.8 V, well 0 to 0.5 V above it.

| temperature | offset, well on source | well 0.3 V above | well 0.5 V above | slope from 0.3 to 0.5 V |
|---|---|---|---|---|
| -40 °C | 0.1855 V | 0.1805 V | 0.1781 V | -12.3 mV/V |
| 27 °C | 0.2202 V | 0.2142 V | 0.2111 V | -15.4 mV/V |
| 125 °C | 0.2706 V | 0.2637 V | 0.2596 V | -20.5 mV/V |

Four stages over 2.5 make that 19.7 to 32.8 mV/V at Vref, a PSRR of 34 to 30 dB.

## Case 4: DC load on VREF

The stand-in buffer is not `rk_buffer`. It shows what a 1.0 uA class-A output can do.

| load current out of VREF | VREF error | buffer supply current |
|---|---|---|
| -0.5 uA (sunk) | +500 mV, at the rail | 0.5 uA |
| -0.25 uA | +4.1 mV | 0.75 uA |
| 0 | +1.6 mV | 1.0 uA |
| 1 uA | -2.5 mV | 2.0 uA |
| 6 uA (100 kohm at 0.6 V) | -8.3 mV | 7.0 uA |

We did not run the capacitance range, because a stand-in's stability says nothing about the
real buffer.
