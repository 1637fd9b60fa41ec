v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VNVC dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VREC dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VDDC dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=NBIAS dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=READY dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=ITA dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=ITB dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=PG dir=out}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=CAL dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=VCAL dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=DEC dir=out}
L 4 -100 0 -80 0 {}
T {VNVC} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {VREC} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {VDDC} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {NBIAS} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {READY} -75 75 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
T {ITA} 75 -5 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
T {ITB} 75 15 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
T {PG} 75 35 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
T {VSS} 75 55 0 1 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {CAL} -75 95 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
T {VCAL} -75 115 0 0 0.15 0.15 {}
L 4 100 80 80 80 {}
T {DEC} 75 75 0 1 0.15 0.15 {}
T {@symname} -30 145 0 0 0.2 0.2 {}
T {@name} -80 -35 0 0 0.2 0.2 {}
