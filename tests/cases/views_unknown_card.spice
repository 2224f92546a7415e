** Test input for the netlist check: an unknown control line
.subckt rk_mirror_k2 IN OUT S B
XMD1 B B B B sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XM0 OUT IN S B sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XM1 IN IN S B sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XM2 OUT IN S B sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XMD2 B B B B sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
.foo bar
.ends
