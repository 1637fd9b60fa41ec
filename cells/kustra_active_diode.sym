v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VNVC dir=inout}
T {VNVC} -55 -16 0 0 0.2 0.2 {}
L 7 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=VREC dir=inout}
T {VREC} 55 -16 0 1 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=PG dir=in}
T {PG} -55 4 0 0 0.2 0.2 {}
L 7 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=VMAX dir=inout}
T {VMAX} 55 4 0 1 0.2 0.2 {}
T {@symname} -55 -55 0 0 0.3 0.3 {}
T {@name} -55 35 0 0 0.2 0.2 {}
