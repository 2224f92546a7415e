v {xschem version=3.4.7 file_version=1.2
* Renkit triode stack cell, named by cell; the deck includes cells/CELL.spice for its definition
}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=X1 cell=rk_triode_50k"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 -40 60 -40 80 {}
L 4 40 60 40 80 {}
L 4 60 -80 60 -60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=P dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=M dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=N dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=GN dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=GP dir=inout}
B 5 57.5 -82.5 62.5 -77.5 {name=B dir=inout}
T {P} -75 -5 0 0 0.2 0.2 {}
T {N} 75 -5 0 1 0.2 0.2 {}
T {M} 0 -55 0 0 0.2 0.2 {}
T {GN} -40 55 2 1 0.2 0.2 {}
T {GP} 40 55 2 1 0.2 0.2 {}
T {B} 60 -55 0 1 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {@cell} -75 15 0 0 0.25 0.25 {}
