v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VNVC}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VREC}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VMAX}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MA_0 lab=VNVC}
C {lab_pin.sym} -20 0 0 0 {name=l_MA_1 lab=VREC}
C {lab_pin.sym} 20 30 0 1 {name=l_MA_2 lab=VMAX}
C {lab_pin.sym} 20 0 0 1 {name=l_MA_3 lab=VMAX}
T {ties VMAX to VNVC while VNVC is higher, long L for low leakage} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MB W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l_MB_0 lab=VREC}
C {lab_pin.sym} 380 0 0 0 {name=l_MB_1 lab=VNVC}
C {lab_pin.sym} 420 30 0 1 {name=l_MB_2 lab=VMAX}
C {lab_pin.sym} 420 0 0 1 {name=l_MB_3 lab=VMAX}
T {ties VMAX to VREC while VREC is higher, 4 um charges the pass device's well in a few ns} 460 -10 0 0 0.2 0.2 {}
