** Test input for the netlist check: the .subckt holds no instance
.subckt rk_mirror_k2 IN OUT S B
*.PININFO IN:B OUT:B S:B B:B
.ends
