* PNP 1:8 with an ideal mirror and amplifier, and R1 at the design's sizes; shared by the attempt decks
* One controlled current feeds node A (branch A, which a deck joins to D1's emitter E1 directly or
* through the replica) and R1's top, and holds E1 and R1's top equal, with a 1 nA floor against the
* zero state. R1 is six native units of 0.42/0.5 um from R to M and four lvt units of 4/0.35 um
* from M to E2 in a well on M, gate at VSS.
.param gain=0.1

Xd1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2a 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2b 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2c 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2d 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2e 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2f 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2g 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2h 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Bdrive 0 a I = max(gain * (v(e1) - v(r)), 0) + 1n
Bcopy 0 top I = max(gain * (v(e1) - v(r)), 0) + 1n
Vsense top r 0

Xn1 r g n1 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5
Xn2 n1 g n2 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5
Xn3 n2 g n3 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5
Xn4 n3 g n4 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5
Xn5 n4 g n5 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5
Xn6 n5 g m 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5
Xp1 e2 0 m m sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xp2 e2 0 m m sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xp3 e2 0 m m sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xp4 e2 0 m m sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
