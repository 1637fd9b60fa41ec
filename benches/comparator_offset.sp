KUSTRA comparator turn-off offset

* Conditions
* The trip is taken as in the trim search: VNVC falls at 0.2 mV/us from 60 mV above the
* rail, and the trip is VNVC at the first rise of PG through half the rail.
.param rail={0.9*vdd} ramp_start=0.06 ramp_stop=-0.05
.param bias=107n

* Rail, which also supplies the comparator's own stages
VRAIL VREC 0 pwl(0 0 10u {rail})
VDDC VDDC VREC 0

* NVC output through 100 ohm, conducting before the ramp
VSRC SRC 0 pwl(0 0 10u {rail + 0.2} 160u {rail + 0.2} 161u {rail + ramp_start} 711u {rail + ramp_stop})
RSRC SRC VNVC 100

* Bias cell's output diode, twelve units of 2/8, at its nominal current
IBIAS VDDC NBIAS {bias}
XMBIAS NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12

* Trim at the nominal code 7, its unit sinks and closed steering switches
* Groups 1, 2 and 4 steer to ITB, group 8 and the fixed group of 8 to ITA. The calibration
* group of 5 sinks from ITB, as it does while CAL is low.
XMSB0 ITB VREC SINK0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA3 ITA VREC SINK3 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSB1 ITB VREC SINK1 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB2 ITB VREC SINK2 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSF ITA VREC SINKF 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSCB ITB VREC SINKC 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMUF1 SINKF NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUF2 SINKF NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUF3 SINKF NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUF4 SINKF NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUF5 SINKF NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUF6 SINKF NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUF7 SINKF NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUF8 SINKF NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUC1 SINKC NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUC2 SINKC NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUC3 SINKC NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUC4 SINKC NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUC5 SINKC NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU1 SINK0 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU2 SINK1 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU3 SINK1 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4 SINK2 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU5 SINK2 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU6 SINK2 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU7 SINK2 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU8 SINK3 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU9 SINK3 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU10 SINK3 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU11 SINK3 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU12 SINK3 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU13 SINK3 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU14 SINK3 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU15 SINK3 NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* READY asserted once the rail is up
VREADY READY 0 pwl(0 0 10u 0 20u {rail})

* Pass device's gate, 480 um x 0.18 um of thin oxide
XCPG PG 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* Trip level, half the rail
VHALF HALF 0 {rail / 2}

* Calibration off, VCAL on the rail as in the top cell, DEC into a standard-cell input's load
VCAL VCAL VREC 0
CDEC DEC 0 22f
xcomparator VNVC VREC VDDC NBIAS READY ITA ITB PG 0 0 VCAL DEC kustra_comparator

.control
set num_threads=1
save v(PG) v(VNVC) v(VREC) v(READY) v(HALF)
tran 1u 711u 0 0.5u
meas tran rail_level find v(VREC) at=150u
meas tran ready_level find v(READY) at=161u
meas tran pg_start find v(PG) at=161u
meas tran trip find v(VNVC) when v(PG)=v(HALF) rise=1 from=161u
* Print the offset only if PG was low and READY high when the ramp began
if pg_start < 0.2 * rail_level
  if ready_level > 0.5 * rail_level
    let offset_mv = (trip - rail_level) * 1e3
    print offset_mv
  end
end
.endc
.end
