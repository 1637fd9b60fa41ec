v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VNVC}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 W=480 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_MN1_0 lab=INN}
C {lab_pin.sym} -20 200 0 0 {name=l_MN1_1 lab=INP}
C {lab_pin.sym} 20 230 0 1 {name=l_MN1_2 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l_MN1_3 lab=VSS}
T {12 x 40 um, about 2.9 ohm at 1.2 V drive, ss_cold} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN2 W=480 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l_MN2_0 lab=INP}
C {lab_pin.sym} 380 200 0 0 {name=l_MN2_1 lab=INN}
C {lab_pin.sym} 420 230 0 1 {name=l_MN2_2 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l_MN2_3 lab=VSS}
T {matches MN1 for a symmetric fold} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1A W=600 L=0.15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MP1A_0 lab=VNVC}
C {lab_pin.sym} -20 0 0 0 {name=l_MP1A_1 lab=INN}
C {lab_pin.sym} 20 30 0 1 {name=l_MP1A_2 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l_MP1A_3 lab=VNVC}
T {15 x 40 um, half of the INP-side switch (the model bins stop near 1000 um a device)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP1B W=600 L=0.15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l_MP1B_0 lab=VNVC}
C {lab_pin.sym} -20 -150 0 0 {name=l_MP1B_1 lab=INN}
C {lab_pin.sym} 20 -120 0 1 {name=l_MP1B_2 lab=INP}
C {lab_pin.sym} 20 -150 0 1 {name=l_MP1B_3 lab=VNVC}
T {other half, 1200 um in all, about 7.6 ohm at 1.2 V drive at ss_cold} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2A W=600 L=0.15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l_MP2A_0 lab=VNVC}
C {lab_pin.sym} 380 0 0 0 {name=l_MP2A_1 lab=INP}
C {lab_pin.sym} 420 30 0 1 {name=l_MP2A_2 lab=INN}
C {lab_pin.sym} 420 0 0 1 {name=l_MP2A_3 lab=VNVC}
T {matches MP1A} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MP2B W=600 L=0.15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l_MP2B_0 lab=VNVC}
C {lab_pin.sym} 380 -150 0 0 {name=l_MP2B_1 lab=INP}
C {lab_pin.sym} 420 -120 0 1 {name=l_MP2B_2 lab=INN}
C {lab_pin.sym} 420 -150 0 1 {name=l_MP2B_3 lab=VNVC}
T {matches MP1B} 460 -160 0 0 0.2 0.2 {}
