pnp_1x8_small: VEB difference of rk_pnp_1x8_small at equal emitter currents against n VT ln 8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/rk_pnp_1x8_small.spice

* D1 is one unit at ibias and each of the eight D2 units carries ibias/8. The 0.68 um model has
* an emission coefficient of 1.028, so dVEB is compared with n VT ln 8, where n comes from one
* kit unit's slope of VEB against ln I at the geometric mean of the two unit currents.
.param ibias=100n
.param imid={ibias/sqrt(8)}
.param ilow={0.95*imid} ihigh={1.05*imid}

Vdd vdd 0 {vdd}
Bvt vt 0 V='8.617333262e-5*(temper+273.15)'

* base and collector at ground, as in the bandgap core
Xdut e1 e2 0 0 rk_pnp_1x8_small
Ie1 vdd e1 {ibias}
Ie2 vdd e2 {ibias}

* single unit for the slope
Xunit 0 0 eu sky130_fd_pr__pnp_05v5_W0p68L0p68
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
