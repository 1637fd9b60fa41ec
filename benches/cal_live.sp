KUSTRA calibration decision with a live harvester input

* Conditions
* The rail is held at 0.9 x vdd, as in the calibration bench, while a 1.8 V harvester drives
* the NVC. CAL holds PG high, so the pass device only clamps VNVC as a diode near 0.5 V above
* the rail. The trip is taken first with VNVC held 50 mV below the rail.
.param freq=800 code=7 amplitude=1.8 rail={0.9*vdd} below=0.05
.param ramp=10u start=60u turn=200u ramp_end=340u
.param settle={1/freq + 100u} finish={2/freq + 100u}

* Trim pins follow the rail
ETRIM0 TRIM0 0 RAIL 0 {code-2*floor(code/2)}
ETRIM1 TRIM1 0 RAIL 0 {floor(code/2)-2*floor(code/4)}
ETRIM2 TRIM2 0 RAIL 0 {floor(code/4)-2*floor(code/8)}
ETRIM3 TRIM3 0 RAIL 0 {floor(code/8)}

* Rail, and CAL from the rail through 1 kOhm
VRAIL RAIL 0 pwl(0 0 {ramp} {rail})
RCAL RAIL CAL 1k

* Harvester through 100 ohm: held below the rail (HOLD) or live (LIVE)
* The live source starts once the rail is up, because a full swing onto a dead rail stalled
* the time step at ff_hot.
VHOLD HOLD 0 1
VLIVE LIVE 0 0
BSRC SRC INN V = v(HOLD) * v(RAIL) * (1 - {below} / {rail}) + v(LIVE) * pwl(time, 0, 0, 20u, 0, 40u, 1, 1, 1) * {amplitude} * sin(6.283185307 * {freq} * time)
RSRC SRC INP 100
RLEAK INN 0 1G

* VCAL about the rail through 100 ohm: a ramp down and up of SWING, plus OFFSET
VSWING SWING 0 35m
VOFFSET OFFSET 0 0
BCAL CALSRC RAIL V = v(OFFSET) + v(SWING) * pwl(time, 0, 1, {start}, 1, {turn}, -1, {ramp_end}, 1, 1, 1)
RCALSRC CALSRC VCAL 100

* Power path held off and the control blocks, DEC into a standard-cell input
xnvc INP INN VNVC 0 kustra_nvc
xdiode VNVC RAIL PG VMAX kustra_active_diode
xsub_bias VNVC RAIL VMAX kustra_sub_bias
xbias RAIL NBIAS READY 0 kustra_bias
xtrim RAIL NBIAS TRIM0 TRIM1 TRIM2 TRIM3 ITA ITB 0 0 CAL 0 0 0 0 kustra_trim
xcomparator VNVC RAIL RAIL NBIAS READY ITA ITB PG 0 CAL VCAL DEC kustra_comparator
XCDEC DEC 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1

* Constants for the control block
VNFREQ NFREQ 0 {freq}
VNRAIL NRAIL 0 {rail}
VNSETTLE NSETTLE 0 {settle}
VNFINISH NFINISH 0 {finish}

.control
set num_threads=1
save v(DEC) v(CALSRC) v(RAIL) v(VNVC) v(PG) v(NFREQ) v(NRAIL) v(NSETTLE) v(NFINISH)

* Results pass from run to run in variables, because each run's vectors stay in its own plot

* Trip with VNVC held below the rail: a coarse ramp of 35 mV, then one of 1 mV about it
tran 0.1u 340u 0 0.5u
let value = v(NRAIL)[0]
set rail = "$&value"
let value = v(NRAIL)[0] / 2
set half = "$&value"
let value = 1 / v(NFREQ)[0]
set period = "$&value"
let value = v(NFREQ)[0] / 2000
let value = 1 / value
set step = "$&value"
let value = v(NSETTLE)[0]
set settle = "$&value"
let value = v(NFINISH)[0]
set finish = "$&value"
meas tran coarse_down find v(CALSRC) when v(DEC)=$half rise=1 from=60u
meas tran coarse_up find v(CALSRC) when v(DEC)=$half fall=1 from=200u
meas tran hold_vnvc find v(VNVC) at=60u
let value = 1000 * ($rail - hold_vnvc)
set hold_below = "$&value"
let value = (coarse_down + coarse_up) / 2 - $rail
set coarse = "$&value"
alter VSWING dc = 1m
alter VOFFSET dc = $coarse
tran 0.1u 340u 0 0.5u
meas tran fine_down find v(CALSRC) when v(DEC)=$half rise=1 from=60u
meas tran fine_up find v(CALSRC) when v(DEC)=$half fall=1 from=200u
let value = (fine_down + fine_up) / 2 - $rail
set trip = "$&value"
let value = $trip - 0.1m
set below_trip = "$&value"
let value = $trip + 0.1m
set above_trip = "$&value"

* Live input, VCAL 0.1 mV below the trip (DEC high) and above it (DEC low)
alter VHOLD dc = 0
alter VLIVE dc = 1
alter VSWING dc = 0
alter VOFFSET dc = $below_trip
tran 0.1u $finish 0 $step
let wrong = v(DEC) lt $half
meas tran wrong_high integ wrong from=$settle to=$finish
let over_rail = v(VNVC) - v(RAIL)
meas tran vnvc_peak max over_rail from=$settle to=$finish
meas tran vnvc_low min v(VNVC) from=$settle to=$finish
meas tran pg_low min v(PG) from=$settle to=$finish
let value = wrong_high / $period
set high_wrong = "$&value"
let value = 1000 * vnvc_peak
set peak = "$&value"
let value = vnvc_low
set low = "$&value"
let value = pg_low / $rail
set pg_fraction = "$&value"
alter VOFFSET dc = $above_trip
tran 0.1u $finish 0 $step
let wrong = v(DEC) gt $half
meas tran wrong_low integ wrong from=$settle to=$finish

* Figures
let live_trip_mv = 1000 * $trip
let hold_below_mv = $hold_below
let live_vnvc_peak_mv = $peak
let live_vnvc_low_v = $low
let live_high_wrong = $high_wrong
let live_low_wrong = wrong_low / $period
let live_wrong_fraction = live_high_wrong
if live_low_wrong > live_high_wrong
  let live_wrong_fraction = live_low_wrong
end
if $pg_fraction > 0.8
  print live_trip_mv hold_below_mv live_vnvc_peak_mv live_vnvc_low_v live_high_wrong live_low_wrong live_wrong_fraction
end
.endc
.end
