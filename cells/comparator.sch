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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MA
W=20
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VREC}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VREC}
T {Diode side. Four fingers of 5/1 against three in MB set the built-in offset} -60 60 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MB
W=15
L=1
nf=3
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
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=SB}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=ITA}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VREC}
T {Body at VREC, so VNVC acts at 1/UT and the trim step stays near 2.7 mV} 340 60 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MNA
W=40
L=8
nf=20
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
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=ITA}
C {lab_pin.sym} -20 300 0 1 {name=l10 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Base sink of 20 unit fingers of 2/8} -60 360 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MNB
W=40
L=8
nf=20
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
C {lab_pin.sym} 420 270 0 0 {name=l13 sig_type=std_logic lab=ITB}
C {lab_pin.sym} 380 300 0 1 {name=l14 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 420 330 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Base sink of 20 unit fingers of 2/8} 340 360 0 0 0.12 0.12 {}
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
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=SB}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VNVC}
T {Shorts RH while PG is low} 740 60 0 0 0.12 0.12 {}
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
T {Switch gate driver} 1140 360 0 0 0.12 0.12 {}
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
C {lab_pin.sym} 2020 -30 0 0 {name=l37 sig_type=std_logic lab=VDDC}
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
T {Gate stack} 1940 360 0 0 0.12 0.12 {}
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
T {Gate stack} 1940 560 0 0 0.12 0.12 {}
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
L=360
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l73 sig_type=std_logic lab=VNVC}
C {lab_pin.sym} 800 330 0 0 {name=l74 sig_type=std_logic lab=SB}
C {lab_pin.sym} 780 300 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {About 360 kOhm. The 280 nA of MB gives about 100 mV of hysteresis while MSW is off} 740 360 0 0 0.12 0.12 {}
