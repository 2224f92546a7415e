# Law attempt 2: the replica on a copy of the core's own current

Run: `tclsh studies/ctat/run.tcl` (deck `attempt4_self_biased.sp`, ideal mirror and amplifier),
and `signoff run signoff/rk_blocks.toml` for the schematic of `rk_ctat` (rows `ctat_law_cold` and
`ctat_law_hot`). The replica of the native half carries 3/8 of the core current, which is the
design's scheme.

| run | tt cold / hot | ss cold / hot | ff cold / hot |
|---|---|---|---|
| ideal mirror and amplifier | 1.892 / 1.746 | 1.435 / 1.909 | 1.835 / 1.492 |
| `rk_ctat` schematic with `rk_startup` (signoff, 1.2 V) | 1.977 / 1.768 | 1.579 / 1.957 | 1.869 / 1.499 |

Before the sizes were fixed, the native string, the replica string and the replica's share were
swept with exploratory decks that are not kept. They showed the trade that these two rows record:
deep inversion gives a law well under 1 that barely moves over the corners, and weaker inversion
brings the law near 2 but spreads it between ss and ff, as in the table. The headroom of the
replica's gate at 1.1 V and -40 °C limits how strong the inversion can be, because the gate sits
about 0.2 V above VCTAT and must stay below VDD by a mirror unit's saturation voltage. The chosen
sizes meet the law at tt only.
