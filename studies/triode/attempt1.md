# Triode rows, attempt 1: the widest multi-finger pfet at the least length

The pfet half of R1 is 6.72 um in 16 fingers of 0.42 um at L 0.35 um, the least |VTH| of the VTH
scan (0.4731 V at ss, -40 °C, against 0.5098 V for one 0.42 um finger). The native string is the
committed cell's. Decks `attempt1_50k.sp` and `attempt1_200k.sp`, run by
`PDK_ROOT=/opt/pdk studies/triode/run.sh` at the five locked corners; the figures and the method are
in this folder's README ("Figures"). The runs were made in ngspice's own mode, before the study
runners copied the kit's spinit, and they were not rerun in the kit's mode.

| row | ss_cold | sf (fingers form) | sf (split form) |
|---|---|---|---|
| triode_50k_r_low | 0, the pfet 3.6 mV below threshold at 0.45 V | 0.758 | 0.197 |
| triode_50k_in_triode | 1000 (pfet off at 0.45 V, 0.865 at 0.50 V) | 0.771 | 9.060 |
| triode_200k_r_low | 0, the pfet 2.8 mV below threshold at 0.45 V | 0.685 | 0.238 |
| triode_200k_in_triode | 1000 (pfet off at 0.45 V, 0.870 at 0.50 V) | 0.780 | 7.665 |

Not met. The pfet's source can't rise above 0.4709 V at a 0.45 V common mode, and no width or
finger count brings |VTH| under that.
