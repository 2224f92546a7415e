v {xschem version=3.4.7 file_version=1.2
* Test input: the PTAT stage placed as a follower, with FB on OUT as the chain wires it
}
G {}
K {}
V {}
S {}
E {}
C {rk_ptat_stage.sym} 300 0 0 0 {name=X1}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 300 80 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 200 20 0 0 {name=l4 lab=out}
C {devices/lab_pin.sym} 400 0 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l6 lab=bias}
