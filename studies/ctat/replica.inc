* Replica of R1's native half for the attempt decks: six units, diode connected, source on E1
Xr1 g g r1 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5
Xr2 r1 g r2 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5
Xr3 r2 g r3 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5
Xr4 r3 g r4 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5
Xr5 r4 g r5 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5
Xr6 r5 g e1 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5
