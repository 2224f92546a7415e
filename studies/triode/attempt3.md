# Triode rows, attempt 3: the two strings swapped

The pfet string runs from P to M with its source and well on P, where the stack is highest, and
the native string from M to N with its gate 0.3 V above N. The pfet is 6.72 um in 16 fingers at
L 0.35 um (2 strings in rk_triode_50k, 6 in rk_triode_200k). Decks `attempt3_50k.sp` and
`attempt3_200k.sp`, run by `PDK_ROOT=/opt/pdk studies/triode/run.sh`; figures in this folder's
README ("Figures"). The runs were made in ngspice's own mode, before the study runners copied the
kit's spinit, and they were not rerun in the kit's mode.

| row | ss_cold | sf (fingers form) | sf (split form) |
|---|---|---|---|
| triode_50k_r_low | 0, the pfet 2.2 mV below threshold at 0.45 V, met from 0.55 V | 0.930 | 0.266 |
| triode_50k_in_triode | 1000 (pfet off at 0.45 V, 0.547 at 0.50 V), met from 0.55 V | 0.494 | 5.500 |
| triode_200k_r_low | 0, the pfet 2.2 mV below threshold at 0.45 V, met from 0.55 V | 0.941 | 0.281 |
| triode_200k_in_triode | 1000 (pfet off at 0.45 V, 0.519 at 0.50 V), met from 0.55 V | 0.468 | 5.360 |

Closest of the three at ss_cold, and still not met at 0.45 and 0.50 V. rk_triode_50k comes out
at 57.9 kohm at tt in this form.
