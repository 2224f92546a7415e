v {xschem version=3.4.7 file_version=1.2
* Test input: one instance of each Renkit symbol, as a higher-level schematic places them
}
G {}
K {}
V {}
S {}
E {}
C {rk_diffpair.sym} 300 0 0 0 {name=X1 cell=rk_pair_n8}
C {devices/lab_pin.sym} 200 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 400 0 0 1 {name=l2 lab=inn}
C {devices/lab_pin.sym} 260 80 0 0 {name=l3 lab=outn}
C {devices/lab_pin.sym} 340 80 0 1 {name=l4 lab=outp}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l6 lab=vdd}
C {rk_mirror.sym} 700 0 0 0 {name=X2 cell=rk_mirror_k9_5}
C {devices/lab_pin.sym} 600 -20 0 0 {name=l7 lab=outn}
C {devices/lab_pin.sym} 800 -20 0 1 {name=l8 lab=outp}
C {devices/lab_pin.sym} 680 80 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 720 80 0 1 {name=l10 lab=vss}
