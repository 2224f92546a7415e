v {xschem version=3.4.7 file_version=1.2
* Renkit mirror cell, named by cell; the deck includes cells/CELL.spice for its definition
}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=X1 cell=rk_mirror_k2"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=S dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=B dir=inout}
T {IN} -75 -25 0 0 0.2 0.2 {}
T {OUT} 75 -25 0 1 0.2 0.2 {}
T {S} -20 55 2 1 0.2 0.2 {}
T {B} 20 55 2 0 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {@cell} -75 15 0 0 0.25 0.25 {}
