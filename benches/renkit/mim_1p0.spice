mim_1p0: capacitance of rk_mim_1p0 between TOP and BOT from an AC run
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/rk_mim_1p0.spice

* Hand value from the plan: 4 plates of 11.03 um, 2 fF/um2 times (w + dw)(l + dw)
* for each plate, dw = 0.15 um
.param plates=4
.param side=11.03
.param ca=2e-15
.param dw=0.15
.param freq=100k

* We drive TOP and read the current in the source that holds BOT. The extracted wiring's
* capacitance to the substrate returns through ground and not through Vbot, so the figure is the
* capacitance from TOP to BOT alone, the met4 over the met3 sheet included.
Vtop top 0 dc {vdd} ac 1
Vbot bot 0 dc 0
Xdut top bot rk_mim_1p0

* Vbot's current as a voltage, because .meas reads the imaginary part of a node voltage only.
* ngspice warns that it cannot parse vi() while it builds the save list, so we save sense ourselves.
Hsense sense 0 Vbot 1
.save v(sense)

.ac dec 10 {freq/10} {freq*10}

.meas ac i_imag find vi(sense) at={freq}
.meas ac c_pf param='i_imag/(2*3.141592653589793*freq)*1e12'
.meas ac c_hand_pf param='plates*ca*(side+dw)*(side+dw)*1e12'
.meas ac c_ratio param='c_pf/c_hand_pf'

.control
set num_threads=1
.endc
.end
