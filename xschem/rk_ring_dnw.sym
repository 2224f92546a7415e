v {xschem version=3.4.7 file_version=1.2
* Renkit deep n-well ring cell, named by cell; the deck includes cells/CELL.spice for its definition
}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=X1 cell=rk_ring_dnw"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 -20 -80 -20 -60 {}
L 4 -20 60 -20 80 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=D dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=S dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=PW dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=NW dir=inout}
T {D} -15 -55 0 0 0.2 0.2 {}
T {G} -55 -5 0 0 0.2 0.2 {}
T {S} -15 40 0 0 0.2 0.2 {}
T {PW} 55 -25 0 1 0.2 0.2 {}
T {NW} 55 15 0 1 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@cell} -55 15 0 0 0.2 0.2 {}
