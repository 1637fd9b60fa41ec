v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDDC dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=NBIAS dir=out}
B 5 77.5 17.5 82.5 22.5 {name=READY dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {@symname} 0 -70 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
T {VDDC} -55 -27 0 0 0.15 0.15 {}
T {VSS} -55 13 0 0 0.15 0.15 {}
T {NBIAS} 55 -27 0 1 0.15 0.15 {}
T {READY} 55 13 0 1 0.15 0.15 {}
