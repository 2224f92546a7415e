* Offset of the 1:50 pfet_01v8_lvt pair against its well-to-source bias
* Adapted from the planning deck pair_offset_tempco.sp: the common source is held at 0.8 V and the
* well is swept above it, as in a follower whose well sits at VDD. Run: ngspice -b well_bias.sp
.options reltol=1e-6 seed=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param nk=50 i27=200n ex=2
Vsource s 0 0.8
Vwell b s 0
Bsmall small 0 I = i27*pwr((temper+273.15)/300.15, ex)
Bbig big 0 I = i27*pwr((temper+273.15)/300.15, ex)
Xsmall small small s b sky130_fd_pr__pfet_01v8_lvt w=4 l=4
Xbig big big s b sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m={nk}

.control
set num_threads=1
foreach temperature -40 27 125
  set temp = $temperature
  dc Vwell 0 0.5 0.1
  let offset = v(big) - v(small)
  meas dc at0 find offset at=0
  meas dc at3 find offset at=0.3
  meas dc at5 find offset at=0.5
  let sens_mv_per_v = (at5 - at3) / 0.2 * 1000
  let sens0_mv_per_v = (at3 - at0) / 0.3 * 1000
  echo "temp = $temperature  offset at vbs 0, 0.3, 0.5 V = $&at0 $&at3 $&at5  d(offset)/d(vbs) 0.3-0.5 V = $&sens_mv_per_v mV/V  0-0.3 V = $&sens0_mv_per_v mV/V"
end
.endc
.end
