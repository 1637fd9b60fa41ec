v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VNVC}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VREC}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=PG}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VMAX}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPASS W=480 L=0.18 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPASS_0 lab=VNVC}
C {lab_pin.sym} -20 0 0 0 {name=l_MPASS_1 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l_MPASS_2 lab=VREC}
C {lab_pin.sym} 20 0 0 1 {name=l_MPASS_3 lab=VMAX}
T {12 x 40 um, about 15 ohm at tt, L 0.18 to cut the off-state leakage at ff_hot} 60 -10 0 0 0.2 0.2 {}
