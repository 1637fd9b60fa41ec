KUSTRA oscillator on the bias current

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Conditions
* The corner's vdd is the harvester amplitude, so the rail is a parameter of its own.
.param rail=1.8 ramp=5u
* EN pulses, the first long enough for ten periods at the slowest corner
.param on1=20u off1=100u on2=170u off2=193.3u on3=210u off3=232.7u on4=250u off4=271.9u
.param edge=10n

* Rail from 0 V, sensed at the oscillator alone
VRAIL RAIL 0 pwl(0 0 {ramp} {rail})
VSENSE RAIL VDDC 0
VLEVEL NRAIL 0 {rail}

* Bias cell feeding the oscillator
xbias RAIL NBIAS READY 0 kustra_bias
xosc VDDC NBIAS EN CLK 0 kustra_osc

* EN from a standard-cell buffer on the rail, its input through 10 kOhm
VENABLE ENSRC 0 pwl(0 0 {on1} 0 {on1+edge} {rail} {off1} {rail} {off1+edge} 0
+ {on2} 0 {on2+edge} {rail} {off2} {rail} {off2+edge} 0
+ {on3} 0 {on3+edge} {rail} {off3} {rail} {off3+edge} 0
+ {on4} 0 {on4+edge} {rail} {off4} {rail} {off4+edge} 0)
RENABLE ENSRC ENIN 10k
xdriver ENIN 0 0 RAIL RAIL EN sky130_fd_sc_hd__buf_1

* Clock buffer input and 20 fF of wiring on CLK
xload CLK 0 0 RAIL RAIL CLKBUF sky130_fd_sc_hd__clkbuf_1
CWIRE CLK 0 20f

.control
save v(CLK) v(EN) i(VSENSE) v(NRAIL)

* Limit the step to 5 ns, because with 50 ns gear integration can step across a turn of the
* latch and hold it at its midpoint.
tran 2n 290u 0 5n

let rail = v(NRAIL)[0]
let half = rail / 2
let low = 0.1 * rail
let high = 0.9 * rail

* Count periods from the third rising edge after EN first rises
meas tran t3 when v(CLK)=$&half rise=3 td=20u
meas tran t4 when v(CLK)=$&half rise=4 td=20u
meas tran t5 when v(CLK)=$&half rise=5 td=20u
meas tran t6 when v(CLK)=$&half rise=6 td=20u
meas tran t7 when v(CLK)=$&half rise=7 td=20u
meas tran t8 when v(CLK)=$&half rise=8 td=20u
meas tran f3 when v(CLK)=$&half fall=1 td=$&t3
meas tran f4 when v(CLK)=$&half fall=1 td=$&t4
meas tran f5 when v(CLK)=$&half fall=1 td=$&t5
meas tran f6 when v(CLK)=$&half fall=1 td=$&t6
meas tran f7 when v(CLK)=$&half fall=1 td=$&t7
let p1 = t4 - t3
let p2 = t5 - t4
let p3 = t6 - t5
let p4 = t7 - t6
let p5 = t8 - t7
compose periods values $&p1 $&p2 $&p3 $&p4 $&p5
let frequency_khz = 5 / (t8 - t3) / 1e3
let period_min_us = vecmin(periods) * 1e6
let period_max_us = vecmax(periods) * 1e6
let high_time = (f3 - t3) + (f4 - t4) + (f5 - t5) + (f6 - t6) + (f7 - t7)
let duty_cycle = high_time / (t8 - t3)

* Edges at a standard-cell input
meas tran r10 when v(CLK)=$&low rise=4 td=20u
meas tran r90 when v(CLK)=$&high rise=4 td=20u
meas tran d90 when v(CLK)=$&high fall=4 td=20u
meas tran d10 when v(CLK)=$&low fall=4 td=20u
let rise_ns = (r90 - r10) * 1e9
let fall_ns = (d10 - d90) * 1e9

* Sense current flows from the rail into the oscillator
meas tran on_current avg i(VSENSE) from=$&t3 to=$&t8
meas tran off_current avg i(VSENSE) from=150u to=170u
meas tran off_clk max v(CLK) from=150u to=170u
meas tran ramp_clk max v(CLK) from=0 to=19u
let on_current_ua = on_current * 1e6
let off_current_na = off_current * 1e9
let off_clk_fraction = off_clk / rail
let ramp_clk_fraction = ramp_clk / rail

* First rising edge after each EN rise
meas tran s1 when v(CLK)=$&half rise=1 td=20u
meas tran s2 when v(CLK)=$&half rise=1 td=170u
meas tran s3 when v(CLK)=$&half rise=1 td=210u
meas tran s4 when v(CLK)=$&half rise=1 td=250u
let d1 = s1 - 20u
let d2 = s2 - 170u
let d3 = s3 - 210u
let d4 = s4 - 250u
compose delays values $&d1 $&d2 $&d3 $&d4
let start_delay_us = vecmax(delays) * 1e6

* Last high pulse of each EN pulse, against the mean high time
meas tran u1 when v(CLK)=$&half rise=last from=20u to=160u
meas tran w1 when v(CLK)=$&half fall=last from=20u to=160u
meas tran u2 when v(CLK)=$&half rise=last from=170u to=205u
meas tran w2 when v(CLK)=$&half fall=last from=170u to=205u
meas tran u3 when v(CLK)=$&half rise=last from=210u to=245u
meas tran w3 when v(CLK)=$&half fall=last from=210u to=245u
meas tran u4 when v(CLK)=$&half rise=last from=250u to=290u
meas tran w4 when v(CLK)=$&half fall=last from=250u to=290u
let mean_high = high_time / 5
let h1 = w1 - u1
let h2 = w2 - u2
let h3 = w3 - u3
let h4 = w4 - u4
compose last_high values $&h1 $&h2 $&h3 $&h4
let stop_min = vecmin(last_high) / mean_high

print frequency_khz period_min_us period_max_us duty_cycle rise_ns fall_ns
print on_current_ua off_current_na off_clk_fraction ramp_clk_fraction start_delay_us

* Keep what the second run needs, since reset starts a new plot
set half = "$&half"
set rail = "$&rail"
set mean_high = "$&mean_high"
set stop_min = "$&stop_min"

* Stop EN 20 ns after a rising edge, as a registered DONE would
let late = t6 + 20n
alterparam off1 = $&late
reset
tran 2n 140u 0 5n
meas tran u5 when v(CLK)=$half rise=last from=20u to=140u
meas tran w5 when v(CLK)=$half fall=last from=20u to=140u
meas tran late_clk max v(CLK) from=130u to=140u
let late_high = (w5 - u5) / $mean_high
let stop_high_ratio = min($stop_min, late_high)
let late_clk_fraction = late_clk / $rail
print stop_high_ratio late_clk_fraction
.endc
.end
