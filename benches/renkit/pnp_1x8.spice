pnp_1x8: VEB difference of rk_pnp_1x8 at equal emitter currents against VT ln 8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/rk_pnp_1x8.spice

* D1 is one unit at ibias and each of the eight D2 units carries ibias/8. 400 nA is the core's
* planned D1 current at 27 C, near the bottom of the ratio's curve against current. The row takes
* dVEB over VT ln 8. The slope factor n of one kit unit, from VEB against ln I at the geometric
* mean of the two unit currents, is printed beside it.
.param ibias=400n
.param imid={ibias/sqrt(8)}
.param ilow={0.95*imid} ihigh={1.05*imid}

Vdd vdd 0 {vdd}
Bvt vt 0 V='8.617333262e-5*(temper+273.15)'

* base and collector at ground, as in the bandgap core
Xdut e1 e2 0 0 rk_pnp_1x8
Ie1 vdd e1 {ibias}
Ie2 vdd e2 {ibias}

* single unit for the slope
Xunit 0 0 eu sky130_fd_pr__pnp_05v5_W3p40L3p40
Iunit vdd eu {imid}

.dc Iunit {0.9*imid} {1.1*imid} {0.05*imid}

.meas dc veb1 find v(e1) at={imid}
.meas dc veb2 find v(e2) at={imid}
.meas dc veb_low find v(eu) at={ilow}
.meas dc veb_high find v(eu) at={ihigh}
.meas dc vt_mv find par('1000*v(vt)') at={imid}
.meas dc veb1_mv param='1000*veb1'
.meas dc dveb_mv param='1000*(veb1-veb2)'
.meas dc vt_ln8_mv param='vt_mv*log(8)'
.meas dc dveb_ratio param='dveb_mv/vt_ln8_mv'
.meas dc n_slope param='1000*(veb_high-veb_low)/(vt_mv*log(ihigh/ilow))'
.meas dc dveb_n_ratio param='dveb_mv/(n_slope*vt_ln8_mv)'

.control
set num_threads=1
.endc
.end
