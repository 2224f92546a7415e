* Attempt 3: the replica carries a copy of an nfet_01v8_lvt sink of 0.42/8 um with its gate on VREF (0.6 V)
* The sink is near threshold, so its current, and with it the core's, rises steeply with VREF.
* The same deck runs at VREF 0.57 and 0.63 V for d(ln I)/dVREF.
.options reltol=1e-6 seed=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_ideal.inc
Va a e1 0
.include replica.inc
.param vref=0.6
Vref vref 0 {vref}
Vsink sd 0 0.6
Xsink sd vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
Brep 0 g I = -i(vsink) + 1n
.nodeset v(e1)=0.7 v(top)=0.7 v(r)=0.7 v(e2)=0.65 v(m)=0.66 v(g)=0.9
.control
set num_threads=1
set wr_singlescale
dc temp -40 125 5
wrdata sweep.txt i(vsense)
op
let low = i(vsense)
alterparam vref=0.63
reset
op
let sens = ln(i(vsense) / op1.low) / 0.06
echo "sens_27 = $&sens"
.endc
.end
