KUSTRA active diode on-resistance

* Conditions
.param rail={0.88*vdd} drive=0.17

* Storage rail at its settled level, the pass device's load
VRAIL RAIL 0 {rail}
VSENSE VREC RAIL 0

* NVC output through 100 ohm, ramped in after the rail
VSRC SRC 0 pwl(0 0 10u {rail} 20u {rail + drive})
RSRC SRC VNVC 100

* Pass device fully on, body at VNVC as the substrate bias ties it while VNVC is higher
VPG PG 0 0
xdiode VNVC VREC PG VNVC kustra_active_diode

.control
set num_threads=1
save v(VNVC) v(VREC) i(VSENSE)
tran 0.5u 60u 0 0.5u
meas tran vnvc find v(VNVC) at=50u
meas tran vrec find v(VREC) at=50u
meas tran current find i(VSENSE) at=50u
let current_ma = current * 1e3
let ron_ohm = (vnvc - vrec) / current
print current_ma ron_ohm
.endc
.end
