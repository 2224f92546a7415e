startup: rk_ctat and rk_startup from a 10 us supply ramp, core error at 100 us and start-up current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/rk_ctat.spice
.include cells/rk_startup.spice
.include cells/rk_pnp_1x8.spice
.include cells/rk_mim_0p5.spice

* Vdd feeds the core and the chain unit, Vstart the start-up circuit alone. The operating point
* takes the sources' DC values, the transient their ramps.
.param vref=0.6
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vstart vstart 0 dc {vdd} pwl(0 0 10u {vdd})
Vref vref 0 {vref}
Xctat vdd 0 vref vctat bias rk_ctat
Xstartup vstart 0 bias rk_startup

* chain unit with its drain at branch A's, as in the ctat bench
Edrain drain 0 xctat.g 0 1
Vunit unit drain 0
Xunit unit bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=12 nf=1

* Gear integration: with the trapezoidal rule the current into the chain unit rings by a third
* of its value long after the start, while the device current itself is steady.
.options method=gear

.control
set num_threads=1
op
let core_op = i(vunit)
tran 0.1u 110u
meas tran core_100 find i(vunit) at=100u
meas tran start_100 find i(vstart) at=100u
let core_error_pct = 100 * abs(core_100 - op1.core_op) / abs(op1.core_op)
let iq_na = -start_100 * 1e9
echo "core_error_pct = $&core_error_pct"
echo "iq_na = $&iq_na"
.endc
.end
