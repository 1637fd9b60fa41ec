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
L 4 -100 400 100 400 {}
L 4 -100 -200 -100 400 {}
L 4 100 -200 100 400 {}
T {@symname} -40 -230 0 0 0.3 0.3 {}
T {@name} -40 405 0 0 0.2 0.2 {}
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
B 5 -122.5 137.5 -117.5 142.5 {name=AUTO dir=in}
L 4 -120 140 -100 140 {}
T {AUTO} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=CAL dir=in}
L 4 -120 190 -100 190 {}
T {CAL} -95 184 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=CODE0 dir=in}
L 4 -120 240 -100 240 {}
T {CODE0} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 287.5 -117.5 292.5 {name=CODE1 dir=in}
L 4 -120 290 -100 290 {}
T {CODE1} -95 284 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=CODE2 dir=in}
L 4 -120 340 -100 340 {}
T {CODE2} -95 334 0 0 0.2 0.2 {}
B 5 -122.5 387.5 -117.5 392.5 {name=CODE3 dir=in}
L 4 -120 390 -100 390 {}
T {CODE3} -95 384 0 0 0.2 0.2 {}
