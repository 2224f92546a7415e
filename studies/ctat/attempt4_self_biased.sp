* Attempt 4: branch A reaches D1 through the replica, so it carries the core current (the design's scheme)
.options reltol=1e-6 seed=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_ideal.inc
.include replica.inc
* branch A reaches D1 through the replica
Va a g 0
.nodeset v(e1)=0.7 v(top)=0.7 v(r)=0.7 v(e2)=0.65 v(m)=0.66 v(g)=0.9
.control
set num_threads=1
set wr_singlescale
dc temp -40 125 5
wrdata sweep.txt i(vsense)
.endc
.end
