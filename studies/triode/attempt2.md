# Triode rows, attempt 2: the pfet's share of R1 cut

The pfet half is one 26.88 um device in 64 fingers at L 0.35 um, so it is 2.5 % of R1 in
rk_triode_50k and 0.6 % in rk_triode_200k at tt, and the native string (4 and 16 units of
0.6/0.55 um) takes the rest. Lengths from 0.35 to 4 um were scanned first; |VTH| only rises above
0.35 um. Decks `attempt2_50k.sp` and `attempt2_200k.sp`, run by
`PDK_ROOT=/opt/pdk studies/triode/run.sh`; figures in this folder's README ("Figures"). The runs
were made in ngspice's own mode, before the study runners copied the kit's spinit, and they were not
rerun in the kit's mode.

| row | ss_cold | sf (fingers form) | sf (split form) |
|---|---|---|---|
| triode_50k_r_low | 0, the pfet 26 mV below threshold at 0.45 V | 0.870 | 0 |
| triode_50k_in_triode | 1000 (pfet off at 0.45 V, 0.545 at 0.50 V) | 0.408 | 1000 |
| triode_200k_r_low | 0 (pfet off at 0.45 V) | 0.950 | 0 |
| triode_200k_in_triode | 1000 (pfet off at 0.45 V, 0.276 at 0.50 V) | 0.181 | 1000 |

Not met at ss_cold. With so little pfet the stack is nearly all native, and at ss_cold it reads
r_ratio_max 1.38 (rk_triode_50k) and 1.40 (rk_triode_200k) at 0.80 V, over the 1.3 that the
committed cells meet.
