* PNP 1:8 core with ideal mirror and amplifier, and the two triode halves of R1
* Shared by core_bias.sp and chain_bias.sp.
.param ib=100n exib=0 gain=0.1 wnative=4 lnative=0.9 wlvt=1 llvt=1

* D1 and the eight D2 units, with the ideal mirror and amplifier
.subckt core r e2
Xd1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2a 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2b 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2c 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2d 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2e 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2f 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2g 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2h 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Bdrive 0 e1 I = max(gain * (v(e1) - v(r)), 0) + 1n
Bcopy 0 r I = max(gain * (v(e1) - v(r)), 0) + 1n
.ends

* native half with its replica gate loop
.subckt nhalf top bottom
Xtriode top gate bottom 0 sky130_fd_pr__nfet_03v3_nvt w={wnative} l={lnative}
Xreplica rdrain gate copy 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Breplica 0 rdrain I = ib * pwr((temper + 273.15) / 300.15, exib)
Ecopy copy 0 bottom 0 1
Egate gate copy rdrain headroom 1000
Vheadroom headroom copy 0.4
.ends

* lvt pfet half in its own well
.subckt phalf top bottom
Xtriode bottom 0 top top sky130_fd_pr__pfet_01v8_lvt w={wlvt} l={llvt}
.ends
