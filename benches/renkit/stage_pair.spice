stage_pair: subthreshold gate offset of rk_stage_pair against n VT ln 28
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/rk_stage_pair.spice

* Side A is one unit at ibias, and each of the 28 side B units carries ibias/28 (the sizes of
* sizing/sizes.tcl). The slope run sits at the geometric mean of the two, ibias sqrt(1/28), the
* middle of the offset's span in ln I.
.param ratio=28 unita=1 unitb={1/28}
.param ibias=5n
.param imid={ibias*sqrt(unita*unitb)}
.param ilow={0.95*imid} ihigh={1.05*imid}

Vdd vdd 0 {vdd}
Vdrain dref 0 {vdd/2}
Bvt vt 0 V='8.617333262e-5*(temper+273.15)'

* pair, both sides at ibias
* The drains are held at vdd/2 by the gate loops, not diode connected. A diode-connected side B
* sits at a VSG of a few mV at ff 125 C, where the drain term of the subthreshold law still
* bends the curve, so the drains get a fixed VSD that is many VT wide at every corner.
Xdut ga gb da db vdd vdd rk_stage_pair
Ia da 0 {ibias}
Ib db 0 {ibias}
Ea ga 0 da dref 1e4
Eb gb 0 db dref 1e4

* single unit for the slope
Xunit du gu vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 m=1
Iunit du 0 {imid}
Eunit gu 0 du dref 1e4

.nodeset v(ga)={vdd-0.3} v(gb)={vdd-0.1} v(gu)={vdd-0.2}
.dc Iunit {0.9*imid} {1.1*imid} {0.05*imid}

.meas dc offset_v find par('v(gb)-v(ga)') at={imid}
.meas dc vsg_a find par('v(vdd)-v(ga)') at={imid}
.meas dc vsg_b find par('v(vdd)-v(gb)') at={imid}
.meas dc vsg_low find par('v(vdd)-v(gu)') at={ilow}
.meas dc vsg_high find par('v(vdd)-v(gu)') at={ihigh}
.meas dc vt_mv find par('1000*v(vt)') at={imid}
.meas dc offset_mv param='1000*offset_v'
.meas dc n_slope param='1000*(vsg_high-vsg_low)/(vt_mv*log(ihigh/ilow))'
.meas dc offset_ratio param='1000*offset_v/(n_slope*vt_mv*log(ratio))'

.control
set num_threads=1
.endc
.end
