* Attempt 5: the self-biased core of attempt 4 with a chain bias generator, I3 + k Ic, ideal parts
* D3 is one PNP unit with its base at VREF/nx and its emitter held at D1's by an ideal loop, so
* I3 = Ic exp(-VREF/(nx VT)). The chain bias adds k Ic. VREF/nx has no circuit in the design yet.
.options reltol=1e-6 seed=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_ideal.inc
.include replica.inc
* branch A reaches D1 through the replica
Va a g 0
.param nx=35 k=0.003
Vref vref 0 0.6
Bx bx 0 V = v(vref) / nx
Xd3 0 bx e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
Bloop 0 e3x I = max(gain * (v(e1) - v(e3)), 0) + 1p
Vloop e3x e3 0
Vout out 0 0
Bout 0 out I = i(vloop) + k * i(vsense)
.nodeset v(e1)=0.7 v(top)=0.7 v(r)=0.7 v(e2)=0.65 v(m)=0.66 v(g)=0.9 v(e3)=0.7
.control
set num_threads=1
set wr_singlescale
dc temp -40 125 5
let chain = -i(vout)
wrdata sweep.txt chain
.endc
.end
