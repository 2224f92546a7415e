* Branch current of a PNP 1:8 core whose R1 is the n/p triode stack at the emitter level
* The pfet mirror and the error amplifier are ideal: one controlled current feeds D1 and R1 and
* holds their tops equal (a 1 nA floor under it avoids the zero state). The native's gate sits at
* the Vgs of a saturated replica on the same node fed by ib (constant unless exib is set), which
* stands in for the Vref-derived current. The p half has its gate at VSS and its well on its source.
* Corner on the .lib line. Run: ngspice -b core_bias.sp
.options reltol=1e-6 seed=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_parts.inc

* whole stack
Xcore_s top_s e2_s core
Vsense_s top_s r_s 0
Xp_s r_s mid_s phalf
Xn_s mid_s e2_s nhalf

* n half alone
Xcore_n top_n e2_n core
Vsense_n top_n r_n 0
Xn_n r_n e2_n nhalf

* p half alone
Xcore_p top_p e2_p core
Vsense_p top_p r_p 0
Xp_p r_p e2_p phalf

.control
set num_threads=1
foreach law 0 1 2
  alterparam exib = $law
  reset
  dc temp -40 125 5
  let stack = i(vsense_s)
  let nonly = i(vsense_n)
  let ponly = i(vsense_p)
  foreach branch stack nonly ponly
    meas dc cold find $branch at=-40
    meas dc room find $branch at=27
    meas dc hot find $branch at=125
    let ratio = hot / cold
    echo "exib = $law  $branch  current at -40, 27, 125 degC (A) = $&cold $&room $&hot  ratio 125/-40 = $&ratio"
  end
end
meas dc dveb_cold find v(xcore_s.e1) at=-40
meas dc vr_cold find v(r_s) at=-40
meas dc ve2_cold find v(e2_s) at=-40
meas dc vr_hot find v(r_s) at=125
meas dc ve2_hot find v(e2_s) at=125
echo "stack top at -40, 125 degC = $&vr_cold $&vr_hot  bottom = $&ve2_cold $&ve2_hot"
.endc
.end
