v {xschem version=3.4.7 file_version=1.2
* Renkit 1:8 PNP array cell, named by cell; the deck includes cells/CELL.spice for its definition
}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=X1 cell=rk_pnp_1x8"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -60 {}
L 4 -100 0 -80 0 {}
L 4 0 60 0 80 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=E1 dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=E2 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=B dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=C dir=inout}
T {E1} -40 -55 0 1 0.2 0.2 {}
T {E2} 40 -55 0 0 0.2 0.2 {}
T {B} -75 -5 0 0 0.2 0.2 {}
T {C} 0 55 2 1 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {@cell} -75 15 0 0 0.25 0.25 {}
