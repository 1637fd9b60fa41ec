v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VDDC}
C {opin.sym} -600 -660 0 0 {name=p2 lab=NBIAS}
C {opin.sym} -600 -620 0 0 {name=p3 lab=READY}
C {iopin.sym} -600 -580 0 0 {name=p4 lab=VSS}
T {Beta multiplier, 12:96 NMOS, poly resistor at the wide device} -600 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3
W=4
L=4
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l5 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 20 -270 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 -300 0 1 {name=l7 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -300 0 0 {name=l8 sig_type=std_logic lab=VDDC}
T {diode of the mirror, wide for a low VSG at 0.6 V} 60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M4
W=4
L=4
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 0 {name=l9 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 320 -270 0 0 {name=l10 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 280 -300 0 1 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 -300 0 0 {name=l12 sig_type=std_logic lab=VDDC}
T {copy of M3 into the reference diode} 360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2
W=2
L=8
nf=1
mult=96
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 30 0 0 {name=l14 sig_type=std_logic lab=VR}
C {lab_pin.sym} -20 0 0 1 {name=l15 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {8 x M1, the resistor drop is about UT ln 8} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1
W=2
L=8
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l17 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 320 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l19 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 320 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {reference diode, 12 unit devices as the consumers use} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 250 0 0 {name=R1
L=94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 220 0 0 {name=l21 sig_type=std_logic lab=VR}
C {lab_pin.sym} -200 280 0 0 {name=l22 sig_type=std_logic lab=VR1}
C {lab_pin.sym} -220 250 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {7 x 94 um sets 10 nA per unit at tt} -240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 250 0 0 {name=R2
L=94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -100 220 0 0 {name=l24 sig_type=std_logic lab=VR1}
C {lab_pin.sym} -100 280 0 0 {name=l25 sig_type=std_logic lab=VR2}
C {lab_pin.sym} -120 250 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=R3
L=94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l27 sig_type=std_logic lab=VR2}
C {lab_pin.sym} 0 280 0 0 {name=l28 sig_type=std_logic lab=VR3}
C {lab_pin.sym} -20 250 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 250 0 0 {name=R4
L=94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 220 0 0 {name=l30 sig_type=std_logic lab=VR3}
C {lab_pin.sym} 100 280 0 0 {name=l31 sig_type=std_logic lab=VR4}
C {lab_pin.sym} 80 250 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 250 0 0 {name=R5
L=94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 220 0 0 {name=l33 sig_type=std_logic lab=VR4}
C {lab_pin.sym} 200 280 0 0 {name=l34 sig_type=std_logic lab=VR5}
C {lab_pin.sym} 180 250 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 250 0 0 {name=R6
L=94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 220 0 0 {name=l36 sig_type=std_logic lab=VR5}
C {lab_pin.sym} 300 280 0 0 {name=l37 sig_type=std_logic lab=VR6}
C {lab_pin.sym} 280 250 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 250 0 0 {name=R7
L=94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 220 0 0 {name=l39 sig_type=std_logic lab=VR6}
C {lab_pin.sym} 400 280 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 250 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=M5
W=4
L=4
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 0 {name=l42 sig_type=std_logic lab=VP}
C {lab_pin.sym} 720 -270 0 0 {name=l43 sig_type=std_logic lab=DET}
C {lab_pin.sym} 680 -300 0 1 {name=l44 sig_type=std_logic lab=PB}
C {lab_pin.sym} 720 -300 0 0 {name=l45 sig_type=std_logic lab=VDDC}
T {copy of M3 with source resistor, sublinear in Iref} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -450 0 0 {name=M14
W=4
L=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -480 0 0 {name=l46 sig_type=std_logic lab=VP}
C {lab_pin.sym} 720 -420 0 0 {name=l47 sig_type=std_logic lab=HYS}
C {lab_pin.sym} 680 -450 0 1 {name=l48 sig_type=std_logic lab=PB}
C {lab_pin.sym} 720 -450 0 0 {name=l49 sig_type=std_logic lab=VDDC}
T {added to M5 while READY is low, sets the rising trip} 760 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -450 0 0 {name=M15
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -480 0 0 {name=l50 sig_type=std_logic lab=HYS}
C {lab_pin.sym} 920 -420 0 0 {name=l51 sig_type=std_logic lab=DET}
C {lab_pin.sym} 880 -450 0 1 {name=l52 sig_type=std_logic lab=READY}
C {lab_pin.sym} 920 -450 0 0 {name=l53 sig_type=std_logic lab=VDDC}
T {hysteresis switch} 960 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -650 0 0 {name=R8
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 -680 0 0 {name=l54 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -200 -620 0 0 {name=l55 sig_type=std_logic lab=VP1}
C {lab_pin.sym} -220 -650 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {source resistor of M5, puts the trip near half of Iref} -240 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 -650 0 0 {name=R9
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -100 -680 0 0 {name=l57 sig_type=std_logic lab=VP1}
C {lab_pin.sym} -100 -620 0 0 {name=l58 sig_type=std_logic lab=VP2}
C {lab_pin.sym} -120 -650 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -650 0 0 {name=R10
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -680 0 0 {name=l60 sig_type=std_logic lab=VP2}
C {lab_pin.sym} 0 -620 0 0 {name=l61 sig_type=std_logic lab=VP3}
C {lab_pin.sym} -20 -650 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -650 0 0 {name=R11
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -680 0 0 {name=l63 sig_type=std_logic lab=VP3}
C {lab_pin.sym} 100 -620 0 0 {name=l64 sig_type=std_logic lab=VP4}
C {lab_pin.sym} 80 -650 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -650 0 0 {name=R12
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -680 0 0 {name=l66 sig_type=std_logic lab=VP4}
C {lab_pin.sym} 200 -620 0 0 {name=l67 sig_type=std_logic lab=VP5}
C {lab_pin.sym} 180 -650 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -650 0 0 {name=R13
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -680 0 0 {name=l69 sig_type=std_logic lab=VP5}
C {lab_pin.sym} 300 -620 0 0 {name=l70 sig_type=std_logic lab=VP6}
C {lab_pin.sym} 280 -650 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -650 0 0 {name=R14
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -680 0 0 {name=l72 sig_type=std_logic lab=VP6}
C {lab_pin.sym} 400 -620 0 0 {name=l73 sig_type=std_logic lab=VP7}
C {lab_pin.sym} 380 -650 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -650 0 0 {name=R15
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -680 0 0 {name=l75 sig_type=std_logic lab=VP7}
C {lab_pin.sym} 500 -620 0 0 {name=l76 sig_type=std_logic lab=VP8}
C {lab_pin.sym} 480 -650 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -650 0 0 {name=R16
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -680 0 0 {name=l78 sig_type=std_logic lab=VP8}
C {lab_pin.sym} 600 -620 0 0 {name=l79 sig_type=std_logic lab=VP9}
C {lab_pin.sym} 580 -650 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -650 0 0 {name=R17
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -680 0 0 {name=l81 sig_type=std_logic lab=VP9}
C {lab_pin.sym} 700 -620 0 0 {name=l82 sig_type=std_logic lab=VP10}
C {lab_pin.sym} 680 -650 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -650 0 0 {name=R18
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -680 0 0 {name=l84 sig_type=std_logic lab=VP10}
C {lab_pin.sym} 800 -620 0 0 {name=l85 sig_type=std_logic lab=VP11}
C {lab_pin.sym} 780 -650 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -650 0 0 {name=R19
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -680 0 0 {name=l87 sig_type=std_logic lab=VP11}
C {lab_pin.sym} 900 -620 0 0 {name=l88 sig_type=std_logic lab=VP12}
C {lab_pin.sym} 880 -650 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -650 0 0 {name=R20
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -680 0 0 {name=l90 sig_type=std_logic lab=VP12}
C {lab_pin.sym} 1000 -620 0 0 {name=l91 sig_type=std_logic lab=VP13}
C {lab_pin.sym} 980 -650 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -650 0 0 {name=R21
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -680 0 0 {name=l93 sig_type=std_logic lab=VP13}
C {lab_pin.sym} 1100 -620 0 0 {name=l94 sig_type=std_logic lab=VP14}
C {lab_pin.sym} 1080 -650 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -650 0 0 {name=R22
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -680 0 0 {name=l96 sig_type=std_logic lab=VP14}
C {lab_pin.sym} 1200 -620 0 0 {name=l97 sig_type=std_logic lab=VP15}
C {lab_pin.sym} 1180 -650 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -650 0 0 {name=R23
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -680 0 0 {name=l99 sig_type=std_logic lab=VP15}
C {lab_pin.sym} 1300 -620 0 0 {name=l100 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1280 -650 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M6
W=2
L=8
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 0 {name=l102 sig_type=std_logic lab=DET}
C {lab_pin.sym} 720 30 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 0 0 1 {name=l104 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 720 0 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {half of M1, wins over M5 above half of Iref} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -150 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -180 0 0 {name=l106 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 900 -120 0 0 {name=l107 sig_type=std_logic lab=DET}
T {holds DET high on a fast ramp} 940 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M8
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 -330 0 0 {name=l108 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1120 -270 0 0 {name=l109 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1080 -300 0 1 {name=l110 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1120 -300 0 0 {name=l111 sig_type=std_logic lab=VDDC}
T {long gates against leakage at ff_hot} 1160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M7
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 -30 0 0 {name=l112 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1120 30 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 0 0 1 {name=l114 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1120 0 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {low threshold for 0.6 V} 1160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M10
W=0.84
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -330 0 0 {name=l116 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1420 -270 0 0 {name=l117 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 1380 -300 0 1 {name=l118 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1420 -300 0 0 {name=l119 sig_type=std_logic lab=VDDC}
T {pulls RDYB up ahead of READY} 1460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M9
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l120 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 1420 30 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 0 0 1 {name=l122 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1420 0 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {minimum width} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -150 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -180 0 0 {name=l124 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1600 -120 0 0 {name=l125 sig_type=std_logic lab=RDYB}
T {keeps READY low while the rail ramps} 1640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=M12
W=1.68
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 -330 0 0 {name=l126 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1820 -270 0 0 {name=l127 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1780 -300 0 1 {name=l128 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 1820 -300 0 0 {name=l129 sig_type=std_logic lab=VDDC}
T {drives about four gate loads} 1860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M11
W=0.84
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 0 {name=l130 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1820 30 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 0 0 1 {name=l132 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 1820 0 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {drives about four gate loads} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -150 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -180 0 0 {name=l134 sig_type=std_logic lab=READY}
C {lab_pin.sym} 2000 -120 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {holds READY low against the gate loads on a fast ramp} 2040 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=M13
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 270 0 0 {name=l136 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1120 330 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 300 0 1 {name=l138 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 1120 300 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {start-up, pulls PB down while READY is low, long to limit the kick} 1160 240 0 0 0.2 0.2 {}
T {94 um, loop resistor segment} -188 205 0 0 0.1 0.1 {}
T {94 um, loop resistor segment} -88 205 0 0 0.1 0.1 {}
T {94 um, loop resistor segment} 12 205 0 0 0.1 0.1 {}
T {94 um, loop resistor segment} 112 205 0 0 0.1 0.1 {}
T {94 um, loop resistor segment} 212 205 0 0 0.1 0.1 {}
T {94 um, loop resistor segment} 312 205 0 0 0.1 0.1 {}
T {94 um, loop resistor segment} 412 205 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} -188 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} -88 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} 12 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} 112 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} 212 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} 312 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} 412 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} 512 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} 612 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} 712 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} 812 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} 912 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} 1012 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} 1112 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} 1212 -695 0 0 0.1 0.1 {}
T {95 um, READY source resistor segment} 1312 -695 0 0 0.1 0.1 {}
