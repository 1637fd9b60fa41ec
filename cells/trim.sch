v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=VDDC}
C {ipin.sym} -300 -860 0 0 {name=p2 lab=NBIAS}
C {ipin.sym} -300 -820 0 0 {name=p3 lab=TRIM0}
C {ipin.sym} -300 -780 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -300 -740 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -300 -700 0 0 {name=p6 lab=TRIM3}
C {iopin.sym} -300 -660 0 0 {name=p7 lab=ITA}
C {iopin.sym} -300 -620 0 0 {name=p8 lab=ITB}
C {iopin.sym} -300 -580 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=MPI0
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -830 0 1 {name=l1 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 180 -800 0 0 {name=l2 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 220 -770 0 1 {name=l3 sig_type=std_logic lab=TRIM0_N}
C {lab_pin.sym} 220 -800 0 1 {name=l4 sig_type=std_logic lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 200 -680 0 0 {name=MNI0
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -710 0 1 {name=l5 sig_type=std_logic lab=TRIM0_N}
C {lab_pin.sym} 180 -680 0 0 {name=l6 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 220 -650 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -680 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -800 0 0 {name=MPI1
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -830 0 1 {name=l9 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 480 -800 0 0 {name=l10 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 520 -770 0 1 {name=l11 sig_type=std_logic lab=TRIM1_N}
C {lab_pin.sym} 520 -800 0 1 {name=l12 sig_type=std_logic lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 500 -680 0 0 {name=MNI1
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -710 0 1 {name=l13 sig_type=std_logic lab=TRIM1_N}
C {lab_pin.sym} 480 -680 0 0 {name=l14 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 520 -650 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -680 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -800 0 0 {name=MPI2
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -830 0 1 {name=l17 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 780 -800 0 0 {name=l18 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 820 -770 0 1 {name=l19 sig_type=std_logic lab=TRIM2_N}
C {lab_pin.sym} 820 -800 0 1 {name=l20 sig_type=std_logic lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 800 -680 0 0 {name=MNI2
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -710 0 1 {name=l21 sig_type=std_logic lab=TRIM2_N}
C {lab_pin.sym} 780 -680 0 0 {name=l22 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 820 -650 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -680 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=MPI3
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -830 0 1 {name=l25 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1080 -800 0 0 {name=l26 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1120 -770 0 1 {name=l27 sig_type=std_logic lab=TRIM3_N}
C {lab_pin.sym} 1120 -800 0 1 {name=l28 sig_type=std_logic lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -680 0 0 {name=MNI3
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -710 0 1 {name=l29 sig_type=std_logic lab=TRIM3_N}
C {lab_pin.sym} 1080 -680 0 0 {name=l30 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1120 -650 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -680 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {Inverters: standard Vt and L=0.5 to keep leakage low. The pins are static, so speed does not matter} 200 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -500 0 0 {name=MSA0
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -530 0 1 {name=l33 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 180 -500 0 0 {name=l34 sig_type=std_logic lab=TRIM0_N}
C {lab_pin.sym} 220 -470 0 1 {name=l35 sig_type=std_logic lab=SINK0}
C {lab_pin.sym} 220 -500 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 -500 0 0 {name=MSB0
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 370 -530 0 1 {name=l37 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 330 -500 0 0 {name=l38 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 370 -470 0 1 {name=l39 sig_type=std_logic lab=SINK0}
C {lab_pin.sym} 370 -500 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -500 0 0 {name=MSA1
L=0.5
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 -530 0 1 {name=l41 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 480 -500 0 0 {name=l42 sig_type=std_logic lab=TRIM1_N}
C {lab_pin.sym} 520 -470 0 1 {name=l43 sig_type=std_logic lab=SINK1}
C {lab_pin.sym} 520 -500 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -500 0 0 {name=MSB1
L=0.5
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 670 -530 0 1 {name=l45 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 630 -500 0 0 {name=l46 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 670 -470 0 1 {name=l47 sig_type=std_logic lab=SINK1}
C {lab_pin.sym} 670 -500 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -500 0 0 {name=MSA2
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -530 0 1 {name=l49 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 780 -500 0 0 {name=l50 sig_type=std_logic lab=TRIM2_N}
C {lab_pin.sym} 820 -470 0 1 {name=l51 sig_type=std_logic lab=SINK2}
C {lab_pin.sym} 820 -500 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 -500 0 0 {name=MSB2
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 970 -530 0 1 {name=l53 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 930 -500 0 0 {name=l54 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 970 -470 0 1 {name=l55 sig_type=std_logic lab=SINK2}
C {lab_pin.sym} 970 -500 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -500 0 0 {name=MSA3
L=0.5
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 -530 0 1 {name=l57 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 1080 -500 0 0 {name=l58 sig_type=std_logic lab=TRIM3_N}
C {lab_pin.sym} 1120 -470 0 1 {name=l59 sig_type=std_logic lab=SINK3}
C {lab_pin.sym} 1120 -500 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 -500 0 0 {name=MSB3
L=0.5
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1270 -530 0 1 {name=l61 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 1230 -500 0 0 {name=l62 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1270 -470 0 1 {name=l63 sig_type=std_logic lab=SINK3}
C {lab_pin.sym} 1270 -500 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Steering pairs: LVT, L=0.5, W=1/2/4/8 scaled with the group so that every sink sees the same drain voltage. At VDDC=0.6 V (ss_cold) the sinks stay saturated with ITA and ITB at 0.15 V} 200 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MU1
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l65 sig_type=std_logic lab=SINK0}
C {lab_pin.sym} 180 -300 0 0 {name=l66 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 220 -270 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 -300 0 0 {name=MU2
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 370 -330 0 1 {name=l69 sig_type=std_logic lab=SINK1}
C {lab_pin.sym} 330 -300 0 0 {name=l70 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 370 -270 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 -300 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=MU3
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 -330 0 1 {name=l73 sig_type=std_logic lab=SINK1}
C {lab_pin.sym} 480 -300 0 0 {name=l74 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 520 -270 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -300 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -300 0 0 {name=MU4
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 670 -330 0 1 {name=l77 sig_type=std_logic lab=SINK2}
C {lab_pin.sym} 630 -300 0 0 {name=l78 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 670 -270 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 -300 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=MU5
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -330 0 1 {name=l81 sig_type=std_logic lab=SINK2}
C {lab_pin.sym} 780 -300 0 0 {name=l82 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 820 -270 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 -300 0 0 {name=MU6
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 970 -330 0 1 {name=l85 sig_type=std_logic lab=SINK2}
C {lab_pin.sym} 930 -300 0 0 {name=l86 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 970 -270 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 -300 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -300 0 0 {name=MU7
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 -330 0 1 {name=l89 sig_type=std_logic lab=SINK2}
C {lab_pin.sym} 1080 -300 0 0 {name=l90 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1120 -270 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -300 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 -300 0 0 {name=MU8
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1270 -330 0 1 {name=l93 sig_type=std_logic lab=SINK3}
C {lab_pin.sym} 1230 -300 0 0 {name=l94 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1270 -270 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 -300 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=MU9
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -330 0 1 {name=l97 sig_type=std_logic lab=SINK3}
C {lab_pin.sym} 1380 -300 0 0 {name=l98 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1420 -270 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -300 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 -300 0 0 {name=MU10
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1570 -330 0 1 {name=l101 sig_type=std_logic lab=SINK3}
C {lab_pin.sym} 1530 -300 0 0 {name=l102 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1570 -270 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1570 -300 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -300 0 0 {name=MU11
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 -330 0 1 {name=l105 sig_type=std_logic lab=SINK3}
C {lab_pin.sym} 1680 -300 0 0 {name=l106 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1720 -270 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -300 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 -300 0 0 {name=MU12
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1870 -330 0 1 {name=l109 sig_type=std_logic lab=SINK3}
C {lab_pin.sym} 1830 -300 0 0 {name=l110 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1870 -270 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 -300 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -300 0 0 {name=MU13
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 -330 0 1 {name=l113 sig_type=std_logic lab=SINK3}
C {lab_pin.sym} 1980 -300 0 0 {name=l114 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2020 -270 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -300 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2150 -300 0 0 {name=MU14
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2170 -330 0 1 {name=l117 sig_type=std_logic lab=SINK3}
C {lab_pin.sym} 2130 -300 0 0 {name=l118 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2170 -270 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 -300 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -300 0 0 {name=MU15
L=12
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2320 -330 0 1 {name=l121 sig_type=std_logic lab=SINK3}
C {lab_pin.sym} 2280 -300 0 0 {name=l122 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2320 -270 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -300 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {Unit sinks: W/L = 1/4 sets 10 nA at NBIAS. W=3 L=12 (36 um2) keeps the unit sigma below 3% (about 2.4%)} 200 -380 0 0 0.2 0.2 {}
T {MU1: TRIM0, MU2-3: TRIM1, MU4-7: TRIM2, MU8-15: TRIM3} 200 -220 0 0 0.2 0.2 {}
T {L=0.5 for low leakage} 225 -765 0 0 0.1 0.1 {}
T {L=0.5 for low leakage} 225 -645 0 0 0.1 0.1 {}
T {L=0.5 for low leakage} 525 -765 0 0 0.1 0.1 {}
T {L=0.5 for low leakage} 525 -645 0 0 0.1 0.1 {}
T {L=0.5 for low leakage} 825 -765 0 0 0.1 0.1 {}
T {L=0.5 for low leakage} 825 -645 0 0 0.1 0.1 {}
T {L=0.5 for low leakage} 1125 -765 0 0 0.1 0.1 {}
T {L=0.5 for low leakage} 1125 -645 0 0 0.1 0.1 {}
T {W=1, 1-unit group} 225 -465 0 0 0.1 0.1 {}
T {W=1, 1-unit group} 375 -465 0 0 0.1 0.1 {}
T {W=2, 2-unit group} 525 -465 0 0 0.1 0.1 {}
T {W=2, 2-unit group} 675 -465 0 0 0.1 0.1 {}
T {W=4, 4-unit group} 825 -465 0 0 0.1 0.1 {}
T {W=4, 4-unit group} 975 -465 0 0 0.1 0.1 {}
T {W=8, 8-unit group} 1125 -465 0 0 0.1 0.1 {}
T {W=8, 8-unit group} 1275 -465 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM0)} 225 -265 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM1)} 375 -265 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM1)} 525 -265 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM2)} 675 -265 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM2)} 825 -265 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM2)} 975 -265 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM2)} 1125 -265 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM3)} 1275 -265 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM3)} 1425 -265 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM3)} 1575 -265 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM3)} 1725 -265 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM3)} 1875 -265 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM3)} 2025 -265 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM3)} 2175 -265 0 0 0.1 0.1 {}
T {unit, 3/12 for 2.4% (TRIM3)} 2325 -265 0 0 0.1 0.1 {}
