# Law attempt 1: R1's native gate derived from VREF

Run: `tclsh studies/ctat/run.tcl` (decks `attempt1_fixed_gate.sp`, `attempt2_native_sink.sp` and
`attempt3_lvt_sink.sp`), on the design's R1 (six native units of 0.42/0.5 um and four lvt units of
4/0.35 um) with an ideal mirror and amplifier. In the second and third deck the replica (six
native units) takes its current from a sink on VREF and puts it into D1's emitter. The exponent x
of I proportional to T^x is fitted from -40 to 27 °C (cold) and from 27 to 125 °C (hot). The band
is 1.85 to 2.15. The runs were made in ngspice's own mode, before the study runners copied the kit's
spinit, and they were not rerun in the kit's mode.

| gate scheme | tt cold / hot | ss cold / hot | ff cold / hot |
|---|---|---|---|
| fixed 1.0 V gate | 1.751 / 1.149 | 2.173 / 1.271 | 1.445 / 1.039 |
| replica on a native sink with its gate on VREF | 0.653 / 1.322 | 0.419 / 1.380 | 0.835 / 1.172 |
| replica on an lvt sink (0.42/8 um) with its gate on VREF | 1.945 / 1.781 | 1.980 / 2.049 | 1.759 / 1.488 |

A fixed gate leaves the native near threshold when cold and deep in inversion when hot, so the
law flattens as it warms (the design review's fault 14). A replica at a fixed overdrive gives a
current that barely rises, because the native's mobility falls steeply with temperature, and the
native sink needs 60 units of 0.42/0.9 um in series to stay near the core's current. The lvt sink
comes closest, but it spreads by 0.56 between ss and ff when hot, and its d(ln I)/dVREF at 27 °C
is 1.98, 2.83 and 1.35 per volt at tt, ss and ff, close to the 3 per volt of `ctat_vref_gain`.
None holds both halves inside the band at all three corners.
