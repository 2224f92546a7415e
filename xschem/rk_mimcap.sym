v {xschem version=3.4.7 file_version=1.2
* Renkit MIM cap cell, named by cell; the deck includes cells/CELL.spice for its definition
}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=X1 cell=rk_mim_1p0"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -10 -20 -10 20 {}
L 4 10 -20 10 20 {}
L 4 -40 0 -10 0 {}
L 4 10 0 40 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TOP dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=BOT dir=inout}
T {TOP} -55 -15 0 0 0.2 0.2 {}
T {BOT} 55 -15 0 1 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {@cell} -55 20 0 0 0.2 0.2 {}
