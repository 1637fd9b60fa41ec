v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 -100 200 100 200 {}
L 4 -100 -200 -100 200 {}
L 4 100 -200 100 200 {}
T {@symname} -40 -230 0 0 0.3 0.3 {}
T {@name} -40 205 0 0 0.2 0.2 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=VDDC dir=inout}
L 4 -120 -160 -100 -160 {}
T {VDDC} -95 -166 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=NBIAS dir=in}
L 4 -120 -110 -100 -110 {}
T {NBIAS} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=TRIM0 dir=in}
L 4 -120 -60 -100 -60 {}
T {TRIM0} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=TRIM1 dir=in}
L 4 -120 -10 -100 -10 {}
T {TRIM1} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TRIM2 dir=in}
L 4 -120 40 -100 40 {}
T {TRIM2} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=TRIM3 dir=in}
L 4 -120 90 -100 90 {}
T {TRIM3} -95 84 0 0 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=ITA dir=inout}
L 4 100 -160 120 -160 {}
T {ITA} 95 -166 0 1 0.2 0.2 {}
B 5 117.5 -112.5 122.5 -107.5 {name=ITB dir=inout}
L 4 100 -110 120 -110 {}
T {ITB} 95 -116 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VSS dir=inout}
L 4 100 -60 120 -60 {}
T {VSS} 95 -66 0 1 0.2 0.2 {}
