** Test input for the netlist check: a diffpair cell with the mirror symbol's pins
.subckt rk_pair_n8 IN OUT S B
XM0 OUT IN S B sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 m=1
.ends
