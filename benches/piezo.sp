KUSTRA on a capacitive harvester

.include netlist/kustra.spice
.include benches/trim_code.spice

* Conditions, vdd being the open-circuit amplitude
.param freq=3.2k cp=130n rload=5.5k cload=2u
.param balance_cycles=5 cycles=20
.param steps=625 maxstep={1/(steps*freq)}

* Ideal bridge on the same source, whose rail is the first precharge
.param gsource={4*freq*cp}
.param ideal={vdd*gsource/(1/rload+gsource)}
.param precharge={ideal}

* Harvester: sine current in parallel with its own capacitance
* The current leads by 90 degrees, so that the open-circuit voltage starts at zero and has no offset.
ISRC INN INP sin(0 {6.283185307*freq*cp*vdd} {freq} 0 0 90)
CP INP INN {cp}
RLEAK INN 0 1G

* Rectifier, VDDC tied to the rail behind the sense source
xdut INP INN VOUT RAIL 0 TRIM0 TRIM1 TRIM2 TRIM3 0 kustra
VSENSE VOUT RAIL 0
CLOAD RAIL 0 {cload}
RLOAD RAIL 0 {rload}
.ic v(RAIL)={precharge} v(xdut.VNVC)={precharge} v(xdut.VMAX)={precharge}

* Constants for the control block
.csparam frequency={freq}
.csparam source_capacitance={cp}
.csparam capacitance={cload}
.csparam resistance={rload}
.csparam amplitude={vdd}
.csparam source_conductance={gsource}
.csparam ideal_rail={ideal}
.csparam balance_count={balance_cycles}
.csparam cycle_count={cycles}
.csparam step_limit={maxstep}

.control
set wr_singlescale
set wr_vecnames
save v(RAIL) v(xdut.VNVC) v(xdut.PG) i(VSENSE)

* Balance windows run from the end of the first cycle to the end of the run
let period = 1 / frequency
let first = period
let last = balance_count * period
let width = last - first
let balance_stop = last + 0.01 * period
let measure_stop = (cycle_count + 0.01) * period
let conductance = source_conductance + 1 / resistance
set first = "$&first"
set last = "$&last"
set balance_stop = "$&balance_stop"
set measure_stop = "$&measure_stop"
set step_limit = "$&step_limit"

* Balance at the ideal bridge's rail
tran 0.2u $balance_stop 0 $step_limit uic
meas tran start_1 find v(RAIL) at=$first
meas tran stop_1 find v(RAIL) at=$last
meas tran mean_1 avg v(RAIL) from=$first to=$last
let charge_1 = capacitance * (stop_1 - start_1)
let precharge_1 = ideal_rail
set precharge_1 = "$&precharge_1"
set mean_1 = "$&mean_1"
set charge_1 = "$&charge_1"

* Step by the source's own conductance, the slope of a rail that follows the ideal bridge
let precharge_2 = $mean_1 + $charge_1 / (width * conductance)
set precharge_2 = "$&precharge_2"
alterparam precharge = $precharge_2
reset
tran 0.2u $balance_stop 0 $step_limit uic
meas tran start_2 find v(RAIL) at=$first
meas tran stop_2 find v(RAIL) at=$last
meas tran mean_2 avg v(RAIL) from=$first to=$last
let charge_2 = capacitance * (stop_2 - start_2)
let offset = $precharge_2 - start_2 + charge_2 / (capacitance * (balance_count - 1))
set mean_2 = "$&mean_2"
set charge_2 = "$&charge_2"
set start_2 = "$&start_2"
set offset_2 = "$&offset"

* Interpolate the first two to zero net charge, then step 1 % of the ideal rail beyond
* The step keeps the last two runs apart, so that their slope is not lost in the ripple.
let target_3 = $mean_2 - $charge_2 * ($mean_2 - $mean_1) / ($charge_2 - $charge_1)
let away = target_3 - $mean_2
let target_3 = target_3 + 0.01 * ideal_rail * away / abs(away)
let precharge_3 = target_3 + $offset_2
set precharge_3 = "$&precharge_3"
alterparam precharge = $precharge_3
reset
tran 0.2u $balance_stop 0 $step_limit uic
meas tran start_3 find v(RAIL) at=$first
meas tran stop_3 find v(RAIL) at=$last
meas tran mean_3 avg v(RAIL) from=$first to=$last
let charge_3 = capacitance * (stop_3 - start_3)
let offset = $precharge_3 - start_3 + charge_3 / (capacitance * (balance_count - 1))
set mean_3 = "$&mean_3"
set charge_3 = "$&charge_3"
set start_3 = "$&start_3"
set offset_3 = "$&offset"

* Settle on the last two, which lie nearest the balance and in its pulse pattern
let settled = $mean_3 - $charge_3 * ($mean_3 - $mean_2) / ($charge_3 - $charge_2)
set settled = "$&settled"

* Measured run from the settled rail
* Cp starts discharged, so the first cycle carries less charge than the rest. The precharge adds
* the third run's extra drop in that cycle, to avoid a window that starts below the settled rail.
let precharge_4 = settled + $offset_3
set precharge_4 = "$&precharge_4"
alterparam precharge = $precharge_4
reset
tran 0.2u $measure_stop 0 $step_limit uic
wrdata piezo.dat v(RAIL) v(xdut.VNVC) v(xdut.PG) i(VSENSE)

echo "frequency $&frequency" > conditions.txt
echo "source_capacitance $&source_capacitance" >> conditions.txt
echo "capacitance $&capacitance" >> conditions.txt
echo "resistance $&resistance" >> conditions.txt
echo "amplitude $&amplitude" >> conditions.txt
echo "cycles $&cycle_count" >> conditions.txt
echo "balance_cycles $&balance_count" >> conditions.txt
echo "precharge_1 $precharge_1" > balance.txt
echo "mean_1 $mean_1" >> balance.txt
echo "charge_1 $charge_1" >> balance.txt
echo "precharge_2 $precharge_2" >> balance.txt
echo "mean_2 $mean_2" >> balance.txt
echo "charge_2 $charge_2" >> balance.txt
echo "start_2 $start_2" >> balance.txt
echo "precharge_3 $precharge_3" >> balance.txt
echo "mean_3 $mean_3" >> balance.txt
echo "charge_3 $charge_3" >> balance.txt
echo "start_3 $start_3" >> balance.txt
echo "settled $settled" >> balance.txt
echo "precharge_4 $precharge_4" >> balance.txt
.endc
.end
