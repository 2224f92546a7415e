v {xschem version=3.4.7 file_version=1.2
* Renkit CTAT core; the deck includes cells/rk_ctat.spice and the rk_* cells it places
}
G {}
K {type=primitive
format="@name @pinlist rk_ctat"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 0 60 0 80 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VCTAT dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=BIAS dir=inout}
T {VDD} -25 -55 0 1 0.2 0.2 {}
T {VSS} 5 55 2 0 0.2 0.2 {}
T {VREF} -75 -5 0 0 0.2 0.2 {}
T {VCTAT} 75 -25 0 1 0.2 0.2 {}
T {BIAS} 75 15 0 1 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {rk_ctat} -75 65 0 0 0.2 0.2 {}
