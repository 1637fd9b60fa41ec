v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VDDC}
C {ipin.sym} -600 -660 0 0 {name=p2 lab=NBIAS}
C {ipin.sym} -600 -620 0 0 {name=p3 lab=EN}
C {opin.sym} -600 -580 0 0 {name=p4 lab=CLK}
C {iopin.sym} -600 -540 0 0 {name=p5 lab=VSS}
T {Two-capacitor relaxation oscillator. Each capacitor charges from 0 V until its NMOS detector trips, and a NAND latch swaps them} -600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNF
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {four bias units in one device, about 40 nA into the PMOS mirror. Large for matching, and so that PB settles within microseconds when EN rises} 60 -60 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNEN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {run foot, on while EN is high. Wide and short, so that the latch current barely lifts the foot} 460 -60 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNCK
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 820 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 1 {name=l11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {keeps the foot on until a high phase has ended, so EN low never cuts CLK short} 860 -60 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPD
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1180 0 0 1 {name=l15 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDDC}
T {mirror diode, LVT for headroom on a 0.9 V rail} 1260 -60 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MPS
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1620 30 0 0 {name=l18 sig_type=std_logic lab=T}
C {lab_pin.sym} 1580 0 0 1 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDDC}
T {charging source, half the diode, about 20 nA. Long against the rail through its drain} 1660 -60 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPT1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=T}
C {lab_pin.sym} 2020 30 0 0 {name=l22 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1980 0 0 1 {name=l23 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDDC}
T {steers the charge into C1 while Q is low. Small switch, L=0.5 for low leakage} 2060 -60 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRN1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 1 {name=l27 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {empties C1 while Q is high, in a few ns} 60 240 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MC1
W=4.8
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 420 330 0 0 {name=l30 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 380 300 0 1 {name=l31 sig_type=std_logic lab=A1}
C {lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=VDDC}
T {timing capacitor, about 120 fF of gate. It is less inverted on a low rail, which offsets the fall of the bias current there} 460 240 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MDN1
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l33 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 820 330 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 300 0 1 {name=l35 sig_type=std_logic lab=A1}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {threshold detector, trips near 0.5 V whatever the rail. Long, for a steady threshold and little DIBL} 860 240 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MPL1
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=l37 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1220 330 0 0 {name=l38 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 1180 300 0 1 {name=l39 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=VDDC}
T {detector load, a quarter of the diode, about 10 nA} 1260 240 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPT2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 0 {name=l41 sig_type=std_logic lab=T}
C {lab_pin.sym} 1620 330 0 0 {name=l42 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1580 300 0 1 {name=l43 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=VDDC}
T {steers the charge into C2 while QB is low, as MPT1} 1660 240 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MRN2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 270 0 0 {name=l45 sig_type=std_logic lab=A2}
C {lab_pin.sym} 2020 330 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 300 0 1 {name=l47 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {empties C2 while QB is high, as MRN1} 2060 240 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MC2
W=4.8
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 20 630 0 0 {name=l50 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -20 600 0 1 {name=l51 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VDDC}
T {timing capacitor, as MC1} 60 540 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MDN2
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l53 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 420 630 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 600 0 1 {name=l55 sig_type=std_logic lab=A2}
C {lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {threshold detector, as MDN1} 460 540 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MPL2
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 0 {name=l57 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 820 630 0 0 {name=l58 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 780 600 0 1 {name=l59 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 600 0 0 {name=l60 sig_type=std_logic lab=VDDC}
T {detector load, as MPL1} 860 540 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MQP1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l61 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1220 630 0 0 {name=l62 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 600 0 1 {name=l63 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 1220 600 0 0 {name=l64 sig_type=std_logic lab=VDDC}
T {sets Q when C1 trips} 1260 540 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MQP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 570 0 0 {name=l65 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1620 630 0 0 {name=l66 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1580 600 0 1 {name=l67 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1620 600 0 0 {name=l68 sig_type=std_logic lab=VDDC}
T {latch, minimum length for a fast turn} 1660 540 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MQK
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 570 0 0 {name=l69 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 2020 630 0 0 {name=l70 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1980 600 0 1 {name=l71 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2020 600 0 0 {name=l72 sig_type=std_logic lab=VDDC}
T {weak keeper, tips the race to QB when EN rises. Long, so that the latch overrides it at every corner} 2060 540 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MQS1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 0 {name=l73 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 20 930 0 0 {name=l74 sig_type=std_logic lab=KX}
C {lab_pin.sym} -20 900 0 1 {name=l75 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=VDDC}
T {stop keeper, on only while EN is low. Small, L=0.5 for low leakage} 60 840 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MQS2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 870 0 0 {name=l77 sig_type=std_logic lab=KX}
C {lab_pin.sym} 420 930 0 0 {name=l78 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 900 0 1 {name=l79 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 900 0 0 {name=l80 sig_type=std_logic lab=VDDC}
T {holds Q high once the last high phase has ended. LVT, because a standard PMOS is too weak here on a 0.9 V rail} 460 840 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MQN1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 0 {name=l81 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 930 0 0 {name=l82 sig_type=std_logic lab=QX}
C {lab_pin.sym} 780 900 0 1 {name=l83 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 820 900 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {set input, long for less crossover current from the slow detector edge} 860 840 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MQN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 870 0 0 {name=l85 sig_type=std_logic lab=QX}
C {lab_pin.sym} 1220 930 0 0 {name=l86 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1180 900 0 1 {name=l87 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1220 900 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {latch, minimum length, through the run foot} 1260 840 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MBP1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 870 0 0 {name=l89 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1620 930 0 0 {name=l90 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1580 900 0 1 {name=l91 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 1620 900 0 0 {name=l92 sig_type=std_logic lab=VDDC}
T {sets QB when C2 trips} 1660 840 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MBP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 870 0 0 {name=l93 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 2020 930 0 0 {name=l94 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1980 900 0 1 {name=l95 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2020 900 0 0 {name=l96 sig_type=std_logic lab=VDDC}
T {latch, minimum length for a fast turn} 2060 840 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MBF
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l97 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 20 1230 0 0 {name=l98 sig_type=std_logic lab=QB}
C {lab_pin.sym} -20 1200 0 1 {name=l99 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=VDDC}
T {forces QB high while EN is low, which empties C2} 60 1140 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MBN1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1170 0 0 {name=l101 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 1230 0 0 {name=l102 sig_type=std_logic lab=BX}
C {lab_pin.sym} 380 1200 0 1 {name=l103 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 420 1200 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {set input, long for less crossover current from the slow detector edge} 460 1140 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MBN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 1170 0 0 {name=l105 sig_type=std_logic lab=BX}
C {lab_pin.sym} 820 1230 0 0 {name=l106 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 780 1200 0 1 {name=l107 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 1200 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {latch, minimum length, through the run foot} 860 1140 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MOP
W=3
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1220 1230 0 0 {name=l110 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1180 1200 0 1 {name=l111 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 sig_type=std_logic lab=VDDC}
T {output. Standard Vt and L=0.35, because an LVT or minimum-length PMOS here leaks 15 to 37 nA at ff_hot} 1260 1140 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MON
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 1170 0 0 {name=l113 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1620 1230 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1200 0 1 {name=l115 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1620 1200 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {output, drives a clock buffer and 20 fF} 1660 1140 0 0 0.1 0.1 {}
