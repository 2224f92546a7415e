# Law attempt 2: the replica on the core's own current

Runs: `tclsh studies/ctat/run.tcl` (deck `attempt4_self_biased.sp`, ideal mirror and amplifier),
and `signoff run signoff/rk_blocks.toml` for the schematic of `rk_ctat` (rows `ctat_law_cold` and
`ctat_law_hot`), once on the first version of the core (commit 4d87b40) and once on the design.
The `run.tcl` runs were made in ngspice's own mode, before the study runners copied the kit's
spinit, and they were not rerun in the kit's mode.

| core | tt cold / hot | ss cold / hot | ff cold / hot |
|---|---|---|---|
| first version: replica on E1 fed with 3/8 of the core current, nine units (schematic, 1.2 V) | 1.977 / 1.768 | 1.579 / 1.957 | 1.869 / 1.499 |
| design: branch A reaches D1 through the replica, six units (ideal mirror and amplifier) | 1.343 / 1.461 | 1.042 / 1.568 | 1.458 / 1.325 |
| design (schematic, 1.2 V) | 1.344 / 1.462 | 1.019 / 1.472 | 1.458 / 1.327 |

The first version met the law at tt, but its replica was fed by a mirror unit of its own, whose
drain sat 0.15 V above the branches'. At -40 °C its natives drop towards weak inversion, where the
self-biased loop's gain nears one, and the 1 % change of that feed with VDD became 51 %/V of core
current at fs (row `ctat_line`), with 2.26 mV of imbalance at fs, -40 °C, 1.3 V. Putting the
replica in series with branch A, and an equal string in branch B, holds both mirror outputs at one
drain voltage and meets those rows at every corner, but the stronger inversion that the change
brings lowers the law to 1.0 to 1.5. Before the sizes were fixed, the native and replica strings
and the replica's share were swept with exploratory decks that are not kept. They showed the same
trade: deep inversion gives a law well under 2 that moves little over the corners, and weaker
inversion brings it near 2 but spreads it between ss and ff and brings back the loop's gain near
one. The headroom of G at 1.1 V and -40 °C bounds the inversion from above, because G sits about
0.1 to 0.2 V above VCTAT and must stay below VDD by a mirror unit's saturation voltage.
