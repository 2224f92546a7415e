v {xschem version=3.4.7 file_version=1.2
* Renkit diffpair cell, named by cell; the deck includes cells/CELL.spice for its definition
}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=X1 cell=rk_pair_n40"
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
L 4 -40 60 -40 80 {}
L 4 40 60 40 80 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=GA dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=GB dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=DA dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=DB dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=S dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=B dir=inout}
T {GA} -75 -5 0 0 0.2 0.2 {}
T {GB} 75 -5 0 1 0.2 0.2 {}
T {DA} -40 55 2 1 0.2 0.2 {}
T {DB} 40 55 2 1 0.2 0.2 {}
T {S} -20 -55 0 1 0.2 0.2 {}
T {B} 20 -55 0 0 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {@cell} -75 -40 0 0 0.25 0.25 {}
