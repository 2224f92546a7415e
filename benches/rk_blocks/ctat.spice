ctat: bias law, VREF sensitivity, balance, line and supply current of rk_ctat with rk_startup
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/rk_ctat.spice
.include cells/rk_startup.spice
.include cells/rk_pnp_1x8.spice
.include cells/rk_mim_0p5.spice

* The core and its start-up share Vdd, so idd_ua counts both. The chain unit on BIAS has its own
* copy of the supply and its drain held at branch A's drain G, so it carries exactly a mirror
* unit's share of branch A and its current is not counted.
.param vref=0.6
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Xctat vdd 0 vref vctat bias rk_ctat
Xstartup vdd 0 bias rk_startup

* chain unit
Eunit supply 0 vdd 0 1
Edrain drain 0 xctat.g 0 1
Vunit unit drain 0
Xunit unit bias supply supply sky130_fd_pr__pfet_01v8_lvt L=6 W=12 nf=1

.control
set num_threads=1
set wr_singlescale
op
let idd_ua = -i(vdd) * 1e6
let balance_mv = abs(v(vctat) - v(xctat.r)) * 1000
echo "idd_ua = $&idd_ua"
echo "balance_mv = $&balance_mv"

* core current at both supply ends
dc vdd 1.1 1.3 0.2
wrdata ctat_line.txt i(vunit)

* chain bias against VREF
dc vref 0.57 0.63 0.06
wrdata ctat_vref.txt i(vunit)

* chain bias over temperature
dc temp -40 125 5
wrdata ctat_law.txt i(vunit)
.endc
.end
