# Triode stack at ss_cold and sf

R1 of the CTAT core is `renkit::triode_stack`, a string of native nfet_03v3_nvt units in series
with a string of pfet_01v8_lvt units whose gate is at VSS. At ss_cold and sf the rows
`triode_*_r_low` and `triode_*_in_triode` fail, because the pfet's source sits near the common mode
and at 0.45 V it is at or below threshold. These decks are three attempts to meet those rows under
the unchanged bench law, with kit devices in plain ngspice and no layout. None of them meets the
rows at ss_cold, so the rows stay unmet.

## Running

    PDK_ROOT=/opt/pdk studies/triode/run.sh

runs the VTH scan at ss, -40 °C and sf, 27 °C, then each attempt deck at the five locked corners
(tt, ss_cold, ff_hot, sf, fs, with the process, VDD and temperature of `signoff/renkit.limits.toml`)
in both pfet forms described below. It keeps two ngspice running at a time, one thread each, writes
decks and logs to `build/triode_study/` and prints the scan and one line per attempt, cell, form and
corner with the rows that line misses. It took 183 s here. The script exits non-zero when a figure
is missing from a log. A deck also runs alone with `ngspice -b` (tt, 27 °C, fingers form).

## The decks

Each attempt deck is a copy of `benches/renkit/triode_50k.spice` or `triode_200k.spice` with the
cell replaced by a subcircuit of kit devices. The sweep, the native's gate 0.3 V above its source,
the pfet's gate at VSS, the well on the pfet's source and the hand value are the bench's. Only the
cards that u0 and ute are binned from follow the new sizes (ntvnative_model.8 and plowvt_model.42
throughout, since every pfet finger is 0.42 um wide).

| deck | native string | pfet string | order | R at tt, 0.6 V |
|---|---|---|---|---|
| `attempt1_50k.sp` | 2 of 0.6/0.55 um | 6 of 6.72/0.35 um, 16 fingers | P, native, M, pfet, N | 53.3 kohm |
| `attempt1_200k.sp` | 3 of 0.42/0.55 um | 31 of 6.72/0.35 um, 16 fingers | P, native, M, pfet, N | 198.6 kohm |
| `attempt2_50k.sp` | 4 of 0.6/0.55 um | 1 of 26.88/0.35 um, 64 fingers | P, native, M, pfet, N | 51.3 kohm |
| `attempt2_200k.sp` | 16 of 0.6/0.55 um | 1 of 26.88/0.35 um, 64 fingers | P, native, M, pfet, N | 201.1 kohm |
| `attempt3_50k.sp` | 4 of 0.6/0.55 um | 2 of 6.72/0.35 um, 16 fingers | P, pfet, M, native, N | 57.9 kohm |
| `attempt3_200k.sp` | 14 of 0.6/0.55 um | 6 of 6.72/0.35 um, 16 fingers | P, pfet, M, native, N | 198.2 kohm |

In attempt 3 the pfet's source and well are on P and the native's gate is 0.3 V above N, its own
source. The reference devices that give VTH are moved to those source ends.

The fingers need care. The decks set `wnflag=1`, so ngspice bins a device by W/nf as the kit's own
test benches do. Without it the bin is picked by total W and then evaluated at W/nf (1.68 um in
four fingers stopped the run with a negative Delta). The kit's wrapper scales the corner shift of
VTH (delvto) with the device's total W and L, so at ss and sf a wide multi-finger pfet reads a
lower |VTH| than one of its fingers alone. Magic's extraction writes one device per finger, as in
the extracted rk_pair_n8, so `run.sh` also runs every deck with `split=1`, where each pfet becomes
separate 0.42 um devices. The fingers form is the most favourable reading of the models, and the
split form is what sign-off would simulate for a drawn cell. At tt, where delvto is zero, the two
forms read the same.

## VTH scan

`vth_scan.sp` holds the pfet's source at 0.45 V, gate and drain at 0 V and the well on the source.
A selection of its 45 points:

| W (um) | nf | L (um) | \|VTH\| ss, -40 °C (V) | \|VTH\| sf, 27 °C (V) |
|---|---|---|---|---|
| 0.42 | 1 | 0.35 | 0.5098 | 0.4692 |
| 1 | 1 | 0.35 | 0.5432 | 0.4723 |
| 3 | 1 | 0.35 | 0.5527 | 0.4660 |
| 7 | 1 | 0.35 | 0.5970 | 0.5165 |
| 1.68 | 4 | 0.35 | 0.4800 | 0.4199 |
| 6.72 | 16 | 0.35 | 0.4731 | 0.4084 |
| 7 | 4 | 0.35 | 0.5422 | 0.4572 |
| 7 | 16 | 0.35 | 0.4821 | 0.4158 |
| 6.72 | 16 | 0.4 | 0.5183 | 0.4580 |
| 6.72 | 16 | 0.5 | 0.5738 | 0.5180 |
| 6.72 | 16 | 1 | 0.6495 | 0.5710 |
| 6.72 | 16 | 4 | 0.6511 | 0.5666 |

A single device has its least |VTH| at 0.42 um (ss) and 3 um (sf). Fingers of 0.42 um lower it
further as their count grows, and 6.72 um in 16 fingers is the least at both corners, so attempt 1
uses it. |VTH| rises from L = 0.35 um to 1 um and is flat above, for 6.72 um in 16 fingers and for
one 0.42 um finger alike. There is no reverse short-channel dip, and the best L is the least,
0.35 um.

The scan reads the right figure. By hand from plowvt_model.42 for one 0.42/0.35 um device at ss,
-40 °C (Leff = 0.3554 um, Weff = 0.3600 um, tnom = 30 °C, phi = 0.4 + VT ln(ndep/ni) at tnom):

| term | V |
|---|---|
| vth0 + lvth0/Leff + wvth0/Weff + pvth0/(Leff Weff) | -0.3004 |
| delvto at ss, -0.09 x 1.1093 x 1.1253 x 1.2280 | -0.1380 |
| temperature, binned kt1 -0.6297 x (233.15/303.15 - 1) | +0.1454 |
| narrow width, k3 toxe phi / (Weff + w0) with phi = 0.819 V | +0.0317 |
| short channel, dvt0 theta (Vbi - phi) with theta = 0.2333, Vbi = 1.004 V | -0.1056 |
| \|VTH\| by hand | 0.5099 |
| \|VTH\| simulated | 0.5098 |

For 6.72 um in 16 fingers only delvto changes, to -0.1012 V, which gives 0.4731 V by hand and
0.4731 V simulated. With W made infinite, delvto tends to -0.0990 V and |VTH| to 0.4709 V.

## Figures

The VTH scan above and the figures below were made in ngspice's own mode, before the study runners
copied the kit's spinit, and they were not rerun in the kit's mode.

Fingers form, from `run.sh`:

| attempt | cell | corner | r_ratio_min | r_ratio_max | vds_vov_max | vov_p_min (V) | misses |
|---|---|---|---|---|---|---|---|
| 1 | 50k | tt | 0.869 | 1.023 | 0.178 | 0.2217 | |
| 1 | 50k | ss_cold | 0 | 1.198 | 1000 | -0.0036 | r_low, in_triode |
| 1 | 50k | ff_hot | 0.832 | 0.898 | 0.095 | 0.5168 | |
| 1 | 50k | sf | 0.758 | 1.021 | 0.771 | 0.0645 | in_triode |
| 1 | 50k | fs | 1.018 | 1.054 | 0.165 | 0.3848 | |
| 1 | 200k | tt | 0.769 | 1.034 | 0.204 | 0.2291 | |
| 1 | 200k | ss_cold | 0 | 1.241 | 1000 | -0.0028 | r_low, in_triode |
| 1 | 200k | ff_hot | 0.767 | 0.898 | 0.101 | 0.5313 | |
| 1 | 200k | sf | 0.685 | 1.064 | 0.780 | 0.0668 | r_low, in_triode |
| 1 | 200k | fs | 0.922 | 1.030 | 0.125 | 0.3956 | |
| 2 | 50k | tt | 1.099 | 1.139 | 0.162 | 0.1854 | |
| 2 | 50k | ss_cold | 0 | 1.382 | 1000 | -0.0255 | r_low, r_high, in_triode |
| 2 | 50k | ff_hot | 0.926 | 0.948 | 0.141 | 0.4777 | |
| 2 | 50k | sf | 0.870 | 1.061 | 0.408 | 0.0296 | |
| 2 | 50k | fs | 1.205 | 1.281 | 0.217 | 0.3550 | |
| 2 | 200k | tt | 1.108 | 1.146 | 0.163 | 0.1831 | |
| 2 | 200k | ss_cold | 0 | 1.404 | 1000 | -0.0357 | r_low, r_high, in_triode |
| 2 | 200k | ff_hot | 0.924 | 0.948 | 0.142 | 0.4763 | |
| 2 | 200k | sf | 0.950 | 1.072 | 0.181 | 0.0214 | |
| 2 | 200k | fs | 1.214 | 1.293 | 0.218 | 0.3541 | |
| 3 | 50k | tt | 1.027 | 1.067 | 0.151 | 0.2361 | |
| 3 | 50k | ss_cold | 0 | 1.241 | 1000 | -0.0022 | r_low, in_triode |
| 3 | 50k | ff_hot | 0.905 | 0.918 | 0.132 | 0.5489 | |
| 3 | 50k | sf | 0.930 | 0.959 | 0.494 | 0.0685 | |
| 3 | 50k | fs | 1.148 | 1.227 | 0.208 | 0.4105 | |
| 3 | 200k | tt | 1.035 | 1.076 | 0.152 | 0.2361 | |
| 3 | 200k | ss_cold | 0 | 1.263 | 1000 | -0.0022 | r_low, in_triode |
| 3 | 200k | ff_hot | 0.905 | 0.920 | 0.134 | 0.5489 | |
| 3 | 200k | sf | 0.941 | 0.970 | 0.468 | 0.0685 | |
| 3 | 200k | fs | 1.157 | 1.240 | 0.209 | 0.4105 | |

Split form at ss_cold and sf (tt, ff_hot and fs are met in this form too):

| attempt | cell | corner | r_ratio_min | r_ratio_max | vds_vov_max | vov_p_min (V) |
|---|---|---|---|---|---|---|
| 1 | 50k | ss_cold | 0 | 1.162 | 1000 | -0.0396 |
| 1 | 50k | sf | 0.197 | 0.948 | 9.060 | 0.0057 |
| 1 | 200k | ss_cold | 0 | 1.209 | 1000 | -0.0392 |
| 1 | 200k | sf | 0.238 | 0.974 | 7.665 | 0.0069 |
| 2 | 50k | ss_cold | 0 | 1.378 | 1000 | -0.0576 |
| 2 | 50k | sf | 0 | 1.057 | 1000 | -0.0254 |
| 2 | 200k | ss_cold | 0 | 1.403 | 1000 | -0.0697 |
| 2 | 200k | sf | 0 | 1.071 | 1000 | -0.0380 |
| 3 | 50k | ss_cold | 0 | 1.225 | 1000 | -0.0389 |
| 3 | 50k | sf | 0.266 | 0.942 | 5.500 | 0.0077 |
| 3 | 200k | ss_cold | 0 | 1.248 | 1000 | -0.0389 |
| 3 | 200k | sf | 0.281 | 0.954 | 5.360 | 0.0077 |

## What the attempts show

At ss_cold no pfet_01v8_lvt can be above threshold at 0.45 V under this law. Its source is never
higher than P, which is 0.45 V + VT ln 8 / 2 = 0.4709 V at -40 °C, and its gate is at 0 V. The
least |VTH| found is 0.4731 V, and even an infinitely wide multi-finger device would only reach
0.4709 V. Being at threshold would not be enough either, because in_triode needs an overdrive of at
least twice the pfet's Vds. Every attempt therefore reads r_ratio_min 0 and vds_vov_max 1000 at
ss_cold, the bench's values for a half below threshold. Attempt 3 comes closest. Its pfet is 2.2 mV
below threshold at 0.45 V, it reads Vds/Vov 0.547 (rk_triode_50k) and 0.519 (rk_triode_200k) at
0.50 V, and it meets all three rows from 0.55 to 0.80 V. The committed cells meet them from 0.60 V.
Attempt 2's rk_triode_200k reads Vds/Vov 0.276 at 0.50 V, but it is over r_high from 0.55 V up.

At sf the fingers form of attempts 2 and 3 meets all three rows for both cells, with tt, ff_hot and
fs still met. Attempt 2 gets there by leaving the pfet 2.5 % of R1 at tt (0.6 % in
rk_triode_200k), which also lifts rk_triode_200k's reading at 0.75 and 0.80 V from 0.694 and 0.667
to 1.068 and 1.072. Such a stack is nearly all native, though, and at ss_cold it reads 1.38 and
1.40 of its hand value at 0.80 V, over r_high's 1.3, which the committed cells meet. Attempt 3
keeps the pfet at 13 to 15 % of R1 and meets sf with vds_vov_max 0.494 and 0.468, but
rk_triode_50k comes out at 57.9 kohm at tt. In the split form every attempt fails sf again,
because one 0.42 um finger has |VTH| 0.469 V there. The sf results therefore hold only if the
simulated netlist keeps the pfet as one multi-finger device.

## Conclusion

The four rows stay unmet. Their best figures over the three attempts are below, with the sf
figures from the fingers form. The split form misses sf in every attempt. Each attempt has a
record of its own (`attempt1.md` to `attempt3.md` here), and each of the four rows in
`signoff/renkit.toml` names the three records as `out_of_reach`, which signoff reports as
unmet and out of reach.

| row | ss_cold | closest at ss_cold | sf |
|---|---|---|---|
| triode_50k_r_low | 0 | attempt 3, pfet 2.2 mV below threshold at 0.45 V | 0.930 (attempt 3) |
| triode_50k_in_triode | 1000 | attempts 2 and 3, 0.545 and 0.547 at 0.50 V and met from 0.55 V | 0.408 (attempt 2) |
| triode_200k_r_low | 0 | attempt 3, pfet 2.2 mV below threshold at 0.45 V | 0.950 (attempt 2) |
| triode_200k_in_triode | 1000 | attempt 2, met from 0.50 V (0.276 there) | 0.181 (attempt 2) |
