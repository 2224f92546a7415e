v {xschem version=3.4.7 file_version=1.2
* Renkit start-up of the CTAT core; the deck includes cells/rk_startup.spice
}
G {}
K {type=primitive
format="@name @pinlist rk_startup"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=BIAS dir=inout}
T {VDD} -5 -35 0 1 0.2 0.2 {}
T {VSS} 5 35 2 0 0.2 0.2 {}
T {BIAS} 55 -5 0 1 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {rk_startup} -55 45 0 0 0.2 0.2 {}
