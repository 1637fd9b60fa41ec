v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator} 0 -300 0 0 0.6 0.6 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VNVC}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VREC}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VDDC}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=NBIAS}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=READY}
C {iopin.sym} -400 0 0 0 {name=p6 lab=ITA}
C {iopin.sym} -400 40 0 0 {name=p7 lab=ITB}
C {opin.sym} -400 80 0 0 {name=p8 lab=PG}
C {iopin.sym} -400 120 0 0 {name=p9 lab=VSS}
C {ipin.sym} -400 160 0 0 {name=p10 lab=CAL}
C {iopin.sym} -400 200 0 0 {name=p11 lab=VCAL}
C {opin.sym} -400 240 0 0 {name=p12 lab=DEC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=MA1
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 0 {name=l101 sig_type=std_logic lab=VREC}
C {lab_pin.sym} -20 -700 0 1 {name=l102 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 20 -670 0 0 {name=l103 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 20 -700 0 0 {name=l104 sig_type=std_logic lab=VREC}
T {Diode side, one of four 5/1 units. Four units against three in MB set the built-in offset} -60 -640 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -700 0 0 {name=MA2
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -730 0 0 {name=l105 sig_type=std_logic lab=VREC}
C {lab_pin.sym} 180 -700 0 1 {name=l106 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 220 -670 0 0 {name=l107 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 220 -700 0 0 {name=l108 sig_type=std_logic lab=VREC}
T {Diode side, unit 5/1 like every MA and MB unit} 140 -640 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -700 0 0 {name=MA3
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -730 0 0 {name=l109 sig_type=std_logic lab=VREC}
C {lab_pin.sym} 380 -700 0 1 {name=l110 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 420 -670 0 0 {name=l111 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 420 -700 0 0 {name=l112 sig_type=std_logic lab=VREC}
T {Diode side, unit 5/1 like every MA and MB unit} 340 -640 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=MA4
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -730 0 0 {name=l113 sig_type=std_logic lab=VREC}
C {lab_pin.sym} 580 -700 0 1 {name=l114 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 620 -670 0 0 {name=l115 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 620 -700 0 0 {name=l116 sig_type=std_logic lab=VREC}
T {Diode side, unit 5/1 like every MA and MB unit} 540 -640 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -700 0 0 {name=MB1
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -730 0 0 {name=l117 sig_type=std_logic lab=SB}
C {lab_pin.sym} 780 -700 0 1 {name=l118 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 820 -670 0 0 {name=l119 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 820 -700 0 0 {name=l120 sig_type=std_logic lab=VREC}
T {Sense side, one of three 5/1 units. Body at VREC, so VNVC acts through the source alone} 740 -640 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -700 0 0 {name=MB2
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -730 0 0 {name=l121 sig_type=std_logic lab=SB}
C {lab_pin.sym} 980 -700 0 1 {name=l122 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 1020 -670 0 0 {name=l123 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 1020 -700 0 0 {name=l124 sig_type=std_logic lab=VREC}
T {Sense side, unit 5/1 like every MA and MB unit} 940 -640 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -700 0 0 {name=MB3
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -730 0 0 {name=l125 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1180 -700 0 1 {name=l126 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 1220 -670 0 0 {name=l127 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 1220 -700 0 0 {name=l128 sig_type=std_logic lab=VREC}
T {Sense side, unit 5/1 like every MA and MB unit} 1140 -640 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MNA1
W=10
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 0 {name=l129 sig_type=std_logic lab=ITA}
C {lab_pin.sym} -20 700 0 1 {name=l130 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 730 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {Base sink, one of four devices of 10/8, about 268 nA. Against 15 trim units of 10.7 nA this sets the trim step} -60 760 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=MNA2
W=10
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 670 0 0 {name=l133 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 280 700 0 1 {name=l134 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 320 730 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 700 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {Base sink device 10/8 as MNA1, interdigitated with MNB} 240 760 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=MNA3
W=10
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 670 0 0 {name=l137 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 580 700 0 1 {name=l138 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 620 730 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 700 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {Base sink device 10/8 as MNA1, interdigitated with MNB} 540 760 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 700 0 0 {name=MNA4
W=10
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 670 0 0 {name=l141 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 880 700 0 1 {name=l142 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 920 730 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 700 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {Base sink device 10/8 as MNA1, interdigitated with MNB} 840 760 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MNB1
W=10
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l145 sig_type=std_logic lab=ITB}
C {lab_pin.sym} -20 1000 0 1 {name=l146 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 1030 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {Base sink, one of five devices of 10/8, about 335 nA. One more than MNA centres the untrimmed offset in the trim window} -60 1060 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MNB2
W=10
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 970 0 0 {name=l149 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 280 1000 0 1 {name=l150 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 320 1030 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {Base sink device 10/8 as MNB1, interdigitated with MNA} 240 1060 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MNB3
W=10
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 0 {name=l153 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 580 1000 0 1 {name=l154 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 620 1030 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {Base sink device 10/8 as MNB1, interdigitated with MNA} 540 1060 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1000 0 0 {name=MNB4
W=10
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 970 0 0 {name=l157 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 880 1000 0 1 {name=l158 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 920 1030 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1000 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {Base sink device 10/8 as MNB1, interdigitated with MNA} 840 1060 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MNB5
W=10
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 970 0 0 {name=l161 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 1180 1000 0 1 {name=l162 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1220 1030 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {Base sink device 10/8 as MNB1, interdigitated with MNA} 1140 1060 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MKS
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 570 0 0 {name=l165 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 1580 600 0 1 {name=l166 sig_type=std_logic lab=GATEB}
C {lab_pin.sym} 1620 630 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {Holds STOP low while PG is low, so a kick on ITB after turn-on can't undo the decision. Long L keeps it weaker than MI1P} 1540 660 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=MKSP
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 -430 0 0 {name=l169 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1580 -400 0 1 {name=l170 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1620 -370 0 0 {name=l171 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 1620 -400 0 0 {name=l172 sig_type=std_logic lab=VDDC}
T {Holds STOP high while PG is high, against the kick of VNVC at turn-off. Low Vt, so that it regenerates before GATEB is fully low} 1540 -340 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MSW
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=VNVC}
C {lab_pin.sym} 780 0 0 1 {name=l18 sig_type=std_logic lab=SWG}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=SN}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VNVC}
T {Shorts RH while PG is low. 4/0.5 keeps its on-resistance far below RH} 740 60 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MKP
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=VNVC}
C {lab_pin.sym} 1180 0 0 1 {name=l22 sig_type=std_logic lab=GATEB}
C {lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=SWG}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=VNVC}
T {Holds the MSW gate at VNVC while PG is high to stop its leakage at ff_hot} 1140 60 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MKN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=l25 sig_type=std_logic lab=SWG}
C {lab_pin.sym} 1180 300 0 1 {name=l26 sig_type=std_logic lab=GATEB}
C {lab_pin.sym} 1220 330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {Switch gate driver. Minimum size, because it only drives the gate of MSW} 1140 360 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MI1P
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l29 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1580 0 0 1 {name=l30 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 1620 30 0 0 {name=l31 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 1620 0 0 0 {name=l32 sig_type=std_logic lab=VDDC}
T {Minimum size keeps ITB light} 1540 60 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MI1N
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 0 {name=l33 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 1580 300 0 1 {name=l34 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 1620 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {Long L limits crowbar current during slow decisions} 1540 360 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MG1P
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 0 {name=l37 sig_type=std_logic lab=GPU}
C {lab_pin.sym} 1980 0 0 1 {name=l38 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 2020 30 0 0 {name=l39 sig_type=std_logic lab=GATEB}
C {lab_pin.sym} 2020 0 0 0 {name=l40 sig_type=std_logic lab=VDDC}
T {Low Vt for a 0.6 V rail at ss_cold. Long L limits leakage at ff_hot} 1940 60 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MG2P
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 0 {name=l41 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 2380 0 0 1 {name=l42 sig_type=std_logic lab=READY}
C {lab_pin.sym} 2420 30 0 0 {name=l43 sig_type=std_logic lab=GATEB}
C {lab_pin.sym} 2420 0 0 0 {name=l44 sig_type=std_logic lab=VDDC}
T {Low Vt keeps GATEB at a low VDDC while READY is low. Long L keeps its leakage small} 2340 60 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MG1N
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 270 0 0 {name=l45 sig_type=std_logic lab=GATEB}
C {lab_pin.sym} 1980 300 0 1 {name=l46 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 2020 330 0 0 {name=l47 sig_type=std_logic lab=MID}
C {lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {Gate stack. Twice minimum width so that the series pair pulls GATEB down quickly} 1940 360 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MG2N
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 470 0 0 {name=l49 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1980 500 0 1 {name=l50 sig_type=std_logic lab=READY}
C {lab_pin.sym} 2020 530 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {Gate stack. Standard Vt cuts the leakage at ff_hot, width as MG1N} 1940 560 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MDP
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -30 0 0 {name=l53 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 2780 0 0 1 {name=l54 sig_type=std_logic lab=GATEB}
C {lab_pin.sym} 2820 30 0 0 {name=l55 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2820 0 0 0 {name=l56 sig_type=std_logic lab=VDDC}
T {About 17 ns into 1 pF at tt. Standard Vt leaks too little to lift PG at a low VDDC} 2740 60 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 300 0 0 {name=MDN
W=4
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2820 270 0 0 {name=l57 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2780 300 0 1 {name=l58 sig_type=std_logic lab=GATEB}
C {lab_pin.sym} 2820 330 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {Pulls PG down even with only a few hundred mV of VDDC} 2740 360 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MHP
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3220 -30 0 0 {name=l61 sig_type=std_logic lab=VNVC}
C {lab_pin.sym} 3180 0 0 1 {name=l62 sig_type=std_logic lab=READY}
C {lab_pin.sym} 3220 30 0 0 {name=l63 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 3220 0 0 0 {name=l64 sig_type=std_logic lab=VNVC}
T {Charges HOLD from VNVC while READY is low, with no VDDC needed} 3140 60 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MHN
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3220 270 0 0 {name=l65 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 3180 300 0 1 {name=l66 sig_type=std_logic lab=READY}
C {lab_pin.sym} 3220 330 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 300 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {Clears HOLD once READY is high} 3140 360 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 300 0 0 {name=MHD
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3620 270 0 0 {name=l69 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3580 300 0 1 {name=l70 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 3620 330 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 300 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {Weak PG pull-down for a dead VDDC, off once READY is high} 3540 360 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 300 0 0 {name=RH
L=238
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l73 sig_type=std_logic lab=VNVC}
C {lab_pin.sym} 800 330 0 0 {name=l74 sig_type=std_logic lab=SN}
C {lab_pin.sym} 780 300 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {About 240 kOhm. The branch current of MB gives about 104 mV of hysteresis at code 8 while MSW is off} 740 360 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MISOA
W=16
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 0 {name=l401 sig_type=std_logic lab=SN}
C {lab_pin.sym} -20 1400 0 1 {name=l402 sig_type=std_logic lab=GISO}
C {lab_pin.sym} 20 1430 0 0 {name=l403 sig_type=std_logic lab=MI}
C {lab_pin.sym} 20 1400 0 0 {name=l404 sig_type=std_logic lab=VREC}
T {Outer half of the T switch that cuts MSW and RH off SB in calibration. L=1, because with VNVC at a zero crossing it holds the whole rail, and W=16 keeps the pair near 1.5 kOhm at turn-off} -60 1460 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=MISOB
W=16
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 2970 0 0 {name=l405 sig_type=std_logic lab=MI}
C {lab_pin.sym} -20 3000 0 1 {name=l406 sig_type=std_logic lab=GISO}
C {lab_pin.sym} 20 3030 0 0 {name=l407 sig_type=std_logic lab=SB}
C {lab_pin.sym} 20 3000 0 0 {name=l408 sig_type=std_logic lab=VREC}
T {Inner half of the T switch. MI sits on VREC in calibration, so this device never has more than a few mV across it and L=0.5 is enough} -60 3060 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3000 0 0 {name=MTI
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 2970 0 0 {name=l409 sig_type=std_logic lab=VREC}
C {lab_pin.sym} 380 3000 0 1 {name=l410 sig_type=std_logic lab=CALENB}
C {lab_pin.sym} 420 3030 0 0 {name=l411 sig_type=std_logic lab=MI}
C {lab_pin.sym} 420 3000 0 0 {name=l412 sig_type=std_logic lab=VREC}
T {Holds MI on VREC in calibration and takes what MISOA passes from VNVC, up to about 1 uA at ff_hot with VNVC 0.5 V above the rail. 8/0.5 keeps MI within 2.5 mV of VREC there. Standard Vt and L=0.5, because at L=0.15 it drew 10 nA more from the rail in operation at ff_hot} 340 3060 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1400 0 0 {name=MICOA
W=16
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 1370 0 0 {name=l413 sig_type=std_logic lab=SC}
C {lab_pin.sym} 380 1400 0 1 {name=l414 sig_type=std_logic lab=GICO}
C {lab_pin.sym} 420 1430 0 0 {name=l415 sig_type=std_logic lab=MC}
C {lab_pin.sym} 420 1400 0 0 {name=l416 sig_type=std_logic lab=VREC}
T {Copy of MISOA in the calibration path, so both paths carry the same drops at the trip} 340 1460 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3000 0 0 {name=MICOB
W=16
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 2970 0 0 {name=l417 sig_type=std_logic lab=MC}
C {lab_pin.sym} 780 3000 0 1 {name=l418 sig_type=std_logic lab=GICO}
C {lab_pin.sym} 820 3030 0 0 {name=l419 sig_type=std_logic lab=SB}
C {lab_pin.sym} 820 3000 0 0 {name=l420 sig_type=std_logic lab=VREC}
T {Copy of MISOB} 740 3060 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=MTC
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2970 0 0 {name=l421 sig_type=std_logic lab=VREC}
C {lab_pin.sym} 1180 3000 0 1 {name=l422 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1220 3030 0 0 {name=l423 sig_type=std_logic lab=MC}
C {lab_pin.sym} 1220 3000 0 0 {name=l424 sig_type=std_logic lab=VREC}
T {Copy of MTI, held off, so SB sees the same load on MC in calibration as on MI in operation. A clamp here in operation let MICOB leak 37 nA from the rail into SB at tt} 1140 3060 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1400 0 0 {name=MCS
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 1370 0 0 {name=l208 sig_type=std_logic lab=VCAL}
C {lab_pin.sym} 780 1400 0 1 {name=l209 sig_type=std_logic lab=CALENB}
C {lab_pin.sym} 820 1430 0 0 {name=l210 sig_type=std_logic lab=SC}
C {lab_pin.sym} 820 1400 0 0 {name=l211 sig_type=std_logic lab=VCAL}
T {Calibration switch, a copy of MSW (4/0.5, body at its source), with its gate at VSS as MSW has at turn-off} 740 1460 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MDIP
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 1370 0 0 {name=l425 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1980 1400 0 1 {name=l426 sig_type=std_logic lab=CALENB}
C {lab_pin.sym} 2020 1430 0 0 {name=l427 sig_type=std_logic lab=GISO}
C {lab_pin.sym} 2020 1400 0 0 {name=l428 sig_type=std_logic lab=VDDC}
T {Drives both halves of the T switch to VDDC in calibration, so no gate of the sense path rests on a floating node. About 30 ns into their 0.2 pF at ss_cold} 1940 1460 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1400 0 0 {name=MDIN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2420 1370 0 0 {name=l224 sig_type=std_logic lab=GISO}
C {lab_pin.sym} 2380 1400 0 1 {name=l225 sig_type=std_logic lab=CALENB}
C {lab_pin.sym} 2420 1430 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1400 0 0 {name=l227 sig_type=std_logic lab=VSS}
T {Low Vt keeps MISOA and MISOB on from a 0.6 V rail} 2340 1460 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1400 0 0 {name=MDCP
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 1370 0 0 {name=l429 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 2780 1400 0 1 {name=l430 sig_type=std_logic lab=CALEN}
C {lab_pin.sym} 2820 1430 0 0 {name=l431 sig_type=std_logic lab=GICO}
C {lab_pin.sym} 2820 1400 0 0 {name=l432 sig_type=std_logic lab=VDDC}
T {Holds MICOA and MICOB off at VDDC in operation. Standard Vt for low leakage} 2740 1460 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MDCN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 0 {name=l232 sig_type=std_logic lab=GICO}
C {lab_pin.sym} -20 1800 0 1 {name=l233 sig_type=std_logic lab=CALEN}
C {lab_pin.sym} 20 1830 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l235 sig_type=std_logic lab=VSS}
T {Standard Vt keeps its leakage off GICO in operation} -60 1860 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MCEP1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 1770 0 0 {name=l236 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 380 1800 0 1 {name=l237 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 420 1830 0 0 {name=l238 sig_type=std_logic lab=CALENB}
C {lab_pin.sym} 420 1800 0 0 {name=l239 sig_type=std_logic lab=VDDC}
T {Low Vt holds CALENB high down to a dead VDDC while CAL or READY is low} 340 1860 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=MCEP2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 1770 0 0 {name=l240 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 780 1800 0 1 {name=l241 sig_type=std_logic lab=READY}
C {lab_pin.sym} 820 1830 0 0 {name=l242 sig_type=std_logic lab=CALENB}
C {lab_pin.sym} 820 1800 0 0 {name=l243 sig_type=std_logic lab=VDDC}
T {READY low wins over CAL, so the start-up hold always acts} 740 1860 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MCEN1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1770 0 0 {name=l244 sig_type=std_logic lab=CALENB}
C {lab_pin.sym} 1180 1800 0 1 {name=l245 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 1220 1830 0 0 {name=l246 sig_type=std_logic lab=CEM}
C {lab_pin.sym} 1220 1800 0 0 {name=l247 sig_type=std_logic lab=VSS}
T {Enable stack, standard Vt for low leakage} 1140 1860 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MCEN2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 1770 0 0 {name=l248 sig_type=std_logic lab=CEM}
C {lab_pin.sym} 1580 1800 0 1 {name=l249 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1620 1830 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1800 0 0 {name=l251 sig_type=std_logic lab=VSS}
T {Enable stack, as MCEN1} 1540 1860 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MCIP
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 1770 0 0 {name=l252 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1980 1800 0 1 {name=l253 sig_type=std_logic lab=CALENB}
C {lab_pin.sym} 2020 1830 0 0 {name=l254 sig_type=std_logic lab=CALEN}
C {lab_pin.sym} 2020 1800 0 0 {name=l255 sig_type=std_logic lab=VDDC}
T {Enable inverter} 1940 1860 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1800 0 0 {name=MCIN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2420 1770 0 0 {name=l256 sig_type=std_logic lab=CALEN}
C {lab_pin.sym} 2380 1800 0 1 {name=l257 sig_type=std_logic lab=CALENB}
C {lab_pin.sym} 2420 1830 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1800 0 0 {name=l259 sig_type=std_logic lab=VSS}
T {Low Vt holds CALEN low on any rail} 2340 1860 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1800 0 0 {name=MGCP
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2820 1770 0 0 {name=l260 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 2780 1800 0 1 {name=l261 sig_type=std_logic lab=CALEN}
C {lab_pin.sym} 2820 1830 0 0 {name=l262 sig_type=std_logic lab=GPU}
C {lab_pin.sym} 2820 1800 0 0 {name=l263 sig_type=std_logic lab=VDDC}
T {Cuts MG1P in calibration. Wider and shorter than MG1P, so the turn-on edge keeps its speed} 2740 1860 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MGCN
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2170 0 0 {name=l264 sig_type=std_logic lab=GATEB}
C {lab_pin.sym} -20 2200 0 1 {name=l265 sig_type=std_logic lab=CALEN}
C {lab_pin.sym} 20 2230 0 0 {name=l266 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 2200 0 0 {name=l267 sig_type=std_logic lab=VSS}
T {Pulls GATEB low in calibration through MG2N, so PG stays high only while READY is high} -60 2260 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=MKSC
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 2170 0 0 {name=l268 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 380 2200 0 1 {name=l269 sig_type=std_logic lab=CALEN}
C {lab_pin.sym} 420 2230 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2200 0 0 {name=l271 sig_type=std_logic lab=VSS}
T {Copy of MKS, on for the whole calibration, so STOP follows ITB as it does up to turn-off, with no hysteresis} 340 2260 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2200 0 0 {name=MKGN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 2170 0 0 {name=l272 sig_type=std_logic lab=KG}
C {lab_pin.sym} 780 2200 0 1 {name=l273 sig_type=std_logic lab=CALENB}
C {lab_pin.sym} 820 2230 0 0 {name=l274 sig_type=std_logic lab=GATEB}
C {lab_pin.sym} 820 2200 0 0 {name=l275 sig_type=std_logic lab=VSS}
T {Passes GATEB to the gate of MKSP in operation. A switch in series with MKSP itself weakened it, and PG then glitched at turn-on at ff_hot} 740 2260 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2200 0 0 {name=MKGP
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 2170 0 0 {name=l276 sig_type=std_logic lab=GATEB}
C {lab_pin.sym} 1180 2200 0 1 {name=l277 sig_type=std_logic lab=CALEN}
C {lab_pin.sym} 1220 2230 0 0 {name=l278 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1220 2200 0 0 {name=l279 sig_type=std_logic lab=VDDC}
T {Passes GATEB to the gate of MKSP in operation} 1140 2260 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2200 0 0 {name=MKGU
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 2170 0 0 {name=l280 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1580 2200 0 1 {name=l281 sig_type=std_logic lab=CALENB}
C {lab_pin.sym} 1620 2230 0 0 {name=l282 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1620 2200 0 0 {name=l283 sig_type=std_logic lab=VDDC}
T {Holds MKSP off in calibration. Standard Vt, because a short low-Vt device here leaked 0.19 uA at ff_hot while PG is high} 1540 2260 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2200 0 0 {name=MDEP1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 2170 0 0 {name=l284 sig_type=std_logic lab=DPU}
C {lab_pin.sym} 1980 2200 0 1 {name=l285 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 2020 2230 0 0 {name=l286 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 2020 2200 0 0 {name=l287 sig_type=std_logic lab=VDDC}
T {DEC gate, a copy of the GATEB gate (MG1P, MGCP, MG2P, MG1N, MG2N) with CALEN for READY, so DEC trips on STOP where PG does at turn-off} 1940 2260 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 2200 0 0 {name=MDEP2
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2420 2170 0 0 {name=l288 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 2380 2200 0 1 {name=l289 sig_type=std_logic lab=CALENB}
C {lab_pin.sym} 2420 2230 0 0 {name=l290 sig_type=std_logic lab=DPU}
C {lab_pin.sym} 2420 2200 0 0 {name=l291 sig_type=std_logic lab=VDDC}
T {Copy of MGCP, on in calibration} 2340 2260 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 2200 0 0 {name=MDEP3
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2820 2170 0 0 {name=l292 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 2780 2200 0 1 {name=l293 sig_type=std_logic lab=CALEN}
C {lab_pin.sym} 2820 2230 0 0 {name=l294 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 2820 2200 0 0 {name=l295 sig_type=std_logic lab=VDDC}
T {Copy of MG2P. Holds DECB high while CAL is low, so nothing toggles} 2740 2260 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=MDEN1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 2570 0 0 {name=l296 sig_type=std_logic lab=DECB}
C {lab_pin.sym} -20 2600 0 1 {name=l297 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 20 2630 0 0 {name=l298 sig_type=std_logic lab=DEM}
C {lab_pin.sym} 20 2600 0 0 {name=l299 sig_type=std_logic lab=VSS}
T {Copy of MG1N} -60 2660 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2600 0 0 {name=MDEN2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 2570 0 0 {name=l300 sig_type=std_logic lab=DEM}
C {lab_pin.sym} 380 2600 0 1 {name=l301 sig_type=std_logic lab=CALEN}
C {lab_pin.sym} 420 2630 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2600 0 0 {name=l303 sig_type=std_logic lab=VSS}
T {Copy of MG2N} 340 2660 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2600 0 0 {name=MDOP
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 2570 0 0 {name=l304 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 780 2600 0 1 {name=l305 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 820 2630 0 0 {name=l306 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 820 2600 0 0 {name=l307 sig_type=std_logic lab=VDDC}
T {DEC driver for a standard-cell input and its wire} 740 2660 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MDON
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2570 0 0 {name=l308 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 1180 2600 0 1 {name=l309 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 1220 2630 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2600 0 0 {name=l311 sig_type=std_logic lab=VSS}
T {DEC driver} 1140 2660 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2600 0 0 {name=MCO1
W=1.1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 2570 0 0 {name=l312 sig_type=std_logic lab=CSK}
C {lab_pin.sym} 1580 2600 0 1 {name=l313 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1620 2630 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2600 0 0 {name=l315 sig_type=std_logic lab=VSS}
T {About 7 nA on ITB in calibration. At turn-off the keeper loop through GATEB regenerates about 0.55 mV above the static trip that DEC sees, and this sink lifts the calibration trip by as much} 1540 2660 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2600 0 0 {name=MCO2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 2570 0 0 {name=l316 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 1980 2600 0 1 {name=l317 sig_type=std_logic lab=CALEN}
C {lab_pin.sym} 2020 2630 0 0 {name=l318 sig_type=std_logic lab=CSK}
C {lab_pin.sym} 2020 2600 0 0 {name=l319 sig_type=std_logic lab=VSS}
T {Connects MCO1 only in calibration} 1940 2660 0 0 0.12 0.12 {}
