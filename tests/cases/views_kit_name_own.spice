** Test input for the netlist check: m=1 on a local subcircuit that borrows a kit device name
.subckt rk_mirror_k2 IN OUT S B
XU1 OUT IN S B sky130_fd_pr__pfet_01v8 m=1
.ends
.subckt sky130_fd_pr__pfet_01v8 D G S B
.ends
