** Test input for the netlist check: M = 2 on an instance of a subcircuit that is not in the kit
.subckt rk_mirror_k2 IN OUT S B
XU1 OUT IN S B rk_unit M = 2
XMD1 B B B B sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XM0 OUT IN S B sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XM1 IN IN S B sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XM2 OUT IN S B sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XMD2 B B B B sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
.ends
