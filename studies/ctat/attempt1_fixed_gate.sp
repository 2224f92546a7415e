* Attempt 1: R1's native gate at a fixed voltage derived from VREF (1.0 V, ideal), no replica current
.options reltol=1e-6 seed=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_ideal.inc
Va a e1 0
Vgate g 0 1.0
.nodeset v(e1)=0.7 v(top)=0.7 v(r)=0.7 v(e2)=0.65 v(m)=0.66
.control
set num_threads=1
set wr_singlescale
dc temp -40 125 5
wrdata sweep.txt i(vsense)
.endc
.end
