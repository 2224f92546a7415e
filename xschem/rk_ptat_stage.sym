v {xschem version=3.4.7 file_version=1.2
* Renkit PTAT follower stage; the deck includes cells/rk_ptat_stage.spice and the rk_stage_* cells it places
}
G {}
K {type=primitive
format="@name @pinlist rk_ptat_stage"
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
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 20 -80 20 -60 {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=FB dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=BIAS dir=inout}
T {VDD} -25 -55 0 1 0.2 0.2 {}
T {VSS} 5 55 2 0 0.2 0.2 {}
T {IN} -75 -35 0 0 0.2 0.2 {}
T {FB} -75 5 0 0 0.2 0.2 {}
T {OUT} 75 -25 0 1 0.2 0.2 {}
T {BIAS} 25 -55 0 0 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {rk_ptat_stage} -75 65 0 0 0.2 0.2 {}
