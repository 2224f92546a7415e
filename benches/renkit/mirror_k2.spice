mirror_k2: current ratio of rk_mirror_k2 against K = 2 at matched drain voltages
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/rk_mirror_k2.spice

* pfet_01v8 has the highest threshold of the mirror devices. At 20 nA its diode input sits at a
* VSG of 1.0 V at ss, -40 C, which leaves 0.1 V of the 1.1 V supply for the input current source.
.param k=2
.param iin=20n

Vdd vdd 0 {vdd}

* pfet mirror, OUT held at V(IN)
Iin in 0 {iin}
Xdut in out vdd vdd rk_mirror_k2
Eout hold 0 in 0 1
Vout out hold 0

* The sweep only gives .meas a point to read, so the ratio is taken at its middle.
.dc Iin {0.99*iin} {1.01*iin} {0.01*iin}

.meas dc iout find i(vout) at={iin}
.meas dc vsg find par('v(vdd)-v(in)') at={iin}
.meas dc ratio param='iout/iin'
.meas dc ratio_error_pct param='100*abs(ratio/k-1)'

.control
set num_threads=1
.endc
.end
