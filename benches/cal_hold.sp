KUSTRA start-up hold against a calibration request at power-up

* Conditions
* CAL is high from the start, as standard-cell logic may power up. The rail ramps slowly
* through the level at which the bias asserts READY, with VNVC above it all the time.
.param rail=1.3

VRAIL RAIL 0 pwl(0 0 1m {rail})
VNVC VNVC 0 pwl(0 0 1m {rail + 0.2})
RCAL RAIL CAL 1k

* Control blocks at the nominal code, loaded by the pass device and a standard-cell input
xbias RAIL NBIAS READY 0 kustra_bias
xtrim RAIL NBIAS RAIL RAIL RAIL 0 ITA ITB 0 0 CAL 0 0 0 0 kustra_trim
xcomparator VNVC RAIL RAIL NBIAS READY ITA ITB PG 0 CAL RAIL DEC kustra_comparator
xdiode VNVC RAIL PG VMAX kustra_active_diode
xsub_bias VNVC RAIL VMAX kustra_sub_bias
XCDEC DEC 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1

.control
set num_threads=1
save v(PG) v(READY) v(RAIL) v(DEC)
tran 1u 1.2m 0 1u

* Hold: from a 0.45 V rail, which the pass device reaches as a plain diode, until READY
meas tran hold_from when v(RAIL)=0.45 rise=1
let ready_over_rail = v(READY) - 0.5 * v(RAIL)
meas tran ready_at when ready_over_rail=0 rise=1 from=$&hold_from
let hold_to = ready_at - 1e-6
let pg_over_rail = v(PG) / (v(RAIL) + 1e-3)
meas tran hold_pg_max max pg_over_rail from=$&hold_from to=$&hold_to

* Calibration once READY is up: PG held high
meas tran cal_pg find pg_over_rail at=1.1m
meas tran cal_ready find v(READY) at=1.1m
meas tran ready_rail_v find v(RAIL) at=$&ready_at
if cal_ready > 0.65
  print hold_pg_max cal_pg ready_rail_v
end
.endc
.end
