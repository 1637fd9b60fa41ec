KUSTRA bias and comparator on a 0.6 V rail

* Conditions
.param rail=0.6 nominal=107n

* Rail held at 0.6 V, the level the NVC reaches during start-up at ss_cold
VRAIL RAIL 0 pwl(0 0 10u {rail})

* VNVC 0.2 V above the rail, then down through the turn-off point at 0.5 mV/us
VNVC VNVC 0 pwl(0 0 10u {rail} 20u {rail + 0.2} 300u {rail + 0.2} 310u {rail + 0.05} 510u {rail - 0.05})

* Control blocks at the mid-scale code 8, loaded by the pass device
xbias RAIL NBIAS READY 0 kustra_bias
xtrim RAIL NBIAS 0 0 0 RAIL ITA ITB 0 0 0 0 0 0 0 kustra_trim
xcomparator VNVC RAIL RAIL NBIAS READY ITA ITB PG 0 0 RAIL DEC kustra_comparator
xdiode VNVC RAIL PG VMAX kustra_active_diode
xsub_bias VNVC RAIL VMAX kustra_sub_bias

.control
set num_threads=1
save v(PG) v(READY) v(VNVC) v(RAIL) @m.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.1u 510u 0 0.5u
let i_bias = @m.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran rail_level find v(RAIL) at=300u
meas tran bias_current find i_bias at=300u
meas tran ready_level find v(READY) at=300u
meas tran pg_on find v(PG) at=300u
meas tran pg_off find v(PG) at=510u
* PG is halfway at 0.3 V on the 0.6 V rail
meas tran trip find v(VNVC) when v(PG)=0.3 rise=1 from=300u
let bias_na = bias_current * 1e9
let ready_fraction = ready_level / rail_level
let pg_on_fraction = pg_on / rail_level
let pg_off_fraction = pg_off / rail_level
let offset_mv = (trip - rail_level) * 1e3
print bias_na ready_fraction pg_on_fraction pg_off_fraction offset_mv
.endc
.end
