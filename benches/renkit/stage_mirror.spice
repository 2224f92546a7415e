stage_mirror: current ratio of rk_stage_mirror against K = 2 at matched drain voltages
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/rk_stage_mirror.spice

* 50 nA is the diode current of a PTAT stage at 27 C in the sizing study, and the output
* carries twice that (the sizes of sizing/sizes.tcl).
.param k=2
.param iin=50n

Vdd vdd 0 {vdd}

* nfet mirror, OUT held at V(IN)
Iin vdd in {iin}
Xdut in out 0 0 rk_stage_mirror
Eout hold 0 in 0 1
Vout hold out 0

* The sweep only gives .meas a point to read, so the ratio is taken at its middle.
.dc Iin {0.99*iin} {1.01*iin} {0.01*iin}

.meas dc iout find i(vout) at={iin}
.meas dc vin find v(in) at={iin}
.meas dc ratio param='iout/iin'
.meas dc ratio_error_pct param='100*abs(ratio/k-1)'

.control
set num_threads=1
.endc
.end
