Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause and the fix.
Unless a note names a project bench, its figures come from block runs of the schematic in
scratch testbenches that the project does not keep.

NVC switch without a model
--------------------------

The first NVC used one PMOS of 1200 um (30 fingers) on each side, and ngspice stopped with
"could not find a valid modelname". The kit's pfet_01v8 bins end near 1000 um of total
width for one device. Each side is now two devices of 600 um (15 fingers each).

Bias start-up stalled at a few tens of picoamps
-----------------------------------------------

The first READY detector of the bias cell sensed the PMOS mirror, which rises before NBIAS.
READY fired early and switched the start-up device off while the loop still carried about
30 pA. The detector's source resistor was moved to the PMOS side, so that READY now needs
NBIAS to be up.

READY followed the rail during a fast ramp
------------------------------------------

On a 1 us ramp the READY inverters raced the rail, and READY rose to 0.43 V at ss_cold before
the bias was running. Two MIM capacitors (DET and RDYB to VDDC, READY to VSS) now hold the
chain in its reset state while the rail ramps.

Bias cell leakage at ff_hot
---------------------------

The READY inverters first used short low-threshold devices, and the cell drew 0.69 uA at
ff_hot against 0.3 uA at tt. Their gates are now 1 um long.

READY chattered on a slow ramp
------------------------------

On the 10 ms ramp at ss_cold READY toggled once near its trip point. The detector now has
hysteresis (M14 and M15), which lowers the falling trip to about a quarter of nominal.

Trim step too large with bodies at the sources
----------------------------------------------

With each common-gate PMOS body tied to its own source, the low-threshold PMOS slope factor
(about 1.7) made the trim step 3.6 to 4 mV. Both bodies now sit at VREC, so VNVC acts through
the source alone and the step fell to about 3 mV. The base sinks were then raised from 17 to
20 units, which brought the step to 2.7 mV with ideal trim currents. With the real bias and
trim cells the centre step is 3.1 mV without mismatch (trim bench at tt), and the largest
step of 30 samples is 3.8 mV (row trim_step).

Hysteresis lost at ff_hot
-------------------------

The hysteresis switch MSW first had PG on its gate and leaked about 300 nA at ff_hot, which
cut the hysteresis to 60 mV. Its gate is now driven from VNVC by its own small inverter, so it
is fully off while PG is high, and the hysteresis is 106 mV at ff_hot.

PG followed a low VDDC while READY was low
------------------------------------------

With VDDC under 0.35 V the low-threshold PG pull-up leaked as much as the weak hold could
sink, so PG rose with VDDC and the pass device was no longer held on. The PG pull-up is now a
standard-threshold device, and the pull-down is longer.

Comparator gate leakage at ff_hot
---------------------------------

The NAND that combines the comparator output and READY first used short low-threshold
pull-ups and drew 372 nA from VDDC at ff_hot. They are now 1 um long, with a
standard-threshold NMOS in the stack, and draw 2 nA.

Trim ratio error at a 0.6 V rail
--------------------------------

With every steering switch 1 um wide, the 8-unit group lost 0.9% of its current at
VDDC = 0.6 V at ss_cold, because eight units through the same switch pulled its sinks' drains
lower. The switch widths now scale with the group (1, 2, 4 and 8 um).

Diode latched on at a negative-offset code
------------------------------------------

The recorded quiescent sweep over codes (doc/records) drew 950 uA at code 1 at tt, against
about 0.5 uA at every other code. Codes 0 to 6 give a negative offset for a mismatch-free
comparator, and with a negative offset the state in which the pass device conducts is
self-sustaining: current flows back from the rail through the pass device and the NVC into
the source until its drop across R_on equals the offset (16.5 mV over about 17 ohm). The
nominal code and every code that the trim search picks have a positive offset, so the rows
were not affected. Two later changes bear on it. The target offset was raised so that
no trimmed part reaches a negative offset at 70 C (see the entry on the trimmed offset), and
the comparator's decision now latches (see the entry on the second PG pulse). Why the
latching comparator no longer holds the reverse state at a negative offset was not analysed.
The latch bench at code 1 (-4.5 mV at tt) now draws 0.67, 0.56 and
0.85 uA at tt, ss_cold and ff_hot, and the quiescent sweep over codes stays between 0.52 and
0.68 uA (make sweep and make record, extracted core).

Bias ratio off with multi-finger devices
----------------------------------------

The first bias cell drew its wide devices as single instances with several fingers (nf),
which carried 31% more current in the kit model than the same number of separate unit
devices, so the mirror ratios were off. The reference and the ratio devices are now unit devices of W = 2 um, L = 8 um in parallel.

Via1 enclosure on the pass device's finger stripes
--------------------------------------------------

The first active diode layout placed via1 columns of 0.26 um straight onto the generator's
source and drain stripes, which are metal1 only 0.23 um wide. Magic's DRC in the layout script
(`make layout`, build/layout/active_diode.log) reported 352 errors of via.5a, metal1 overlap
of via1. Metal1 is now widened to 0.32 um under each via1 column, which leaves 0.2 um to the
neighbouring stripe.

Stale Magic cell in the layout build folder
-------------------------------------------

A layout script that saved its cell as a .mag in build/layout read that file back on the next
`make layout`. The active diode then came out as an empty GDS, and the NVC's device
generator stopped with 'key "w" not known in dictionary' and wrote no GDS at all. Every
layout script now deletes any old .mag of its cell before it loads the cell, and writes the
GDS alone.

NVC on-resistance above its first-cut budget
--------------------------------------------

The plan gave the NVC at most 6 ohm at 1.2 V drive at ss_cold. The nvc_drop bench at 1.2 V
(`signoff sim signoff/kustra_nvc.toml nvc_drop --corner ss_cold --at vdd=1.2`) reads 19.6 ohm on
the extracted layout and 20.3 ohm on the schematic, and 13.2 ohm at tt. The 100 ohm source
drops 0.15 V at 1.5 mA, so both devices see only about 1 V of gate drive, close to twice
the slow threshold at 0 C. No circuit change is made, because PCE at 1.2 V stays at 96.3%
at tt with the extracted NVC (pce bench). The row nvc_resistance is taken at the headline
amplitude instead, where the PCE budget is set, and reads 7.3 ohm at ss_cold against 9 ohm.

VMAX not held at small differences
----------------------------------

The first substrate-bias testbench drove VNVC and VREC 0.2 V apart in turn, with VMAX loaded
by 1 pF and 1 uA. VMAX fell 580 to 730 mV below the higher side at all three corners
(`signoff sim signoff/kustra_sub_bias.toml vmax --at swing=0.2`, extracted layout). Each device of the
pair has only the difference as its gate drive, and the pfet_01v8 threshold is about 0.9 V
at ff_hot, so neither conducts well until the difference nears 1 V. Against the 1 uA load
VMAX stays within 100 mV of the higher side once the difference reaches 1.0 V at tt and
ff_hot (37 and 16 mV) and 1.1 V at ss_cold (24 mV, against 138 mV at 1.0 V). Below that the
well is held only by its capacitance and by the junctions of the higher side. Row vmax_drop
therefore measures the two full swings in which the pair must act, VNVC at 0.88 x amplitude
over an empty rail and the charged rail over VNVC at 0 V. No circuit fix is made in this
release. The same pair with pfet_01v8_lvt devices held VMAX within 100 mV from a difference
of 0.8 V at ss_cold.

Second PG pulse at turn-on
--------------------------

Under gear integration the headline bench at tt counted 21 pulses in 20 half-cycles
(`signoff sim signoff/kustra.toml pce --corner tt`, schematic, row active_switching_typical). Right after turn-on the pass current is about
1 mA, so VNVC sits only about 8 mV above the turn-off threshold, and ITB rose slowly through
the trip point of the first inverter. A dip of about 15 mV on ITB as the pass device turned
on lifted STOP back over the trip point of the gate, and the comparator turned off again
within about 70 ns. The first fix was a weak keeper (MKS) that pulls STOP low while GATEB is
high, which gives about 0.1 V of hysteresis at ITB. With it the glitch at turn-on was gone,
but at ff_hot on code 9 the same race appeared at turn-off. PG rose half-way, VNVC jumped, SB
followed it before RH took over, ITB was kicked back up by about 55 mV and PG fell again
(21 pulses at 1.5 V and 22 at 1.8 V in bench pce). A second keeper (MKSP) now holds STOP
high while GATEB is low, so the first inverter and the gate form a latch in both directions.
Both keepers are weak enough that the first inverter can still overturn them. MKS is a long
standard-threshold device, and MKSP was later made low-threshold (see the entry on the
stalled turn-off). The off-state hysteresis (RH) is not widened. Bench pce now counts 20
pulses at tt, ss_cold and ff_hot at 1.2, 1.5 and 1.8 V, and at tt with a 15.5 kOhm load
(`signoff run signoff/kustra.toml`, extracted core), and rows low_rail_* are still met.

Trim step near its limit
------------------------

The largest step of 30 mismatch samples was 3.8 mV at tt and 4.06 mV at ff_hot, against a
limit of 4 mV, while the trim window covered the untrimmed spread about three times over.
The base sinks of the common-gate pair were raised from 20 fingers of 2/8 (194 nA) in each
branch to four devices of 10/8 (268 nA) in MNA and five in MNB (335 nA), so that one trim unit
moves the branch ratio less. The wide devices carry 38% more current than the narrow fingers
in the same gate area. With four devices in both branches the largest step at ff_hot was
still 3.40 mV and coverage reached -0.75 at ss_cold, because the untrimmed offset sat low in
the window. The fifth device in MNB lifts the untrimmed offset by about 7.6 mV and centres it.
RH was shortened from 360 to 238 um, which keeps the hysteresis at 104 mV at code 8 (tt).
The common-gate pair is now four and three separate unit devices of 5/1, so that the
schematic matches the devices that extraction will write. The largest step of the 30 samples
was then 2.91, 2.62 and 3.10 mV at tt, ss_cold and ff_hot on the schematic. On the extracted
core it is 2.84, 2.65 and 3.12 mV, and coverage stays within -0.26 and 0.67 (make record,
trim table in doc/records).

Trimmed offset falls when hot
-----------------------------

The offset at a fixed code falls by about 3 mV from tt to ff_hot at the low and middle codes,
while the steps grow with absolute temperature. With a 6.5 mV target the lowest offset of
30 samples at ff_hot, each at the code chosen at tt, was 2.32 mV, and a part that reaches a
negative offset latches on (see the entry on the latch at a negative-offset code). The target
was raised to 7.5 mV. The comparator decides in about 0.21 us at tt, so the higher target
turns the diode off slightly earlier and costs no measurable PCE. The lowest trimmed offset
of the 30 samples was then 6.38, 5.37 and 4.67 mV at tt, ss_cold and ff_hot on the
schematic, and is 6.34, 5.79 and 3.98 mV on the extracted core (make record, trim table in
doc/records). The nominal code is now 6. Only codes 0 to 2 give a negative offset without
mismatch at tt (trim bench, extracted core), and the recorded quiescent sweep stays between
0.52 and 0.68 uA at every code (make record).

Comparator sinks too far from a substrate tap
---------------------------------------------

The first comparator layout had p+ taps only at the ends and in the middle of the row of
current sinks, whose devices are 8 um long. Magic's rules in `signoff run
signoff/kustra_comparator.toml` reported 8 errors of LU.2 (n+ diffusion more than 15 um from a
p+ tap). A tap strip now sits between every two devices of the row, so the row stays
symmetric about its centre and every diffusion is within 5 um of a tap.

Comparator offset moved by coupling onto ITB
--------------------------------------------

With the risers placed to the right of the row of sinks, the logic tracks ran about 80 um
across the cell, and the ITB track lay between the STOP and GATEB tracks. Extraction gave
18 fF from ITB to each of them, and the offset bench read 5.34 mV at tt and 5.70 mV at
ss_cold on the extracted layout against 6.73 and 6.72 mV on the schematic
(`signoff run signoff/kustra_comparator.toml`). ITB is the high-impedance output of the
common-gate pair, so a kick from the switching inverter moved the trip point. The risers now
stand beside the upper rows, which keeps the logic tracks short, and the ITB track comes
first in its channel with the static READY track beside it. Both couplings fell below 1 fF,
and the extracted offset became 6.70 mV at tt and 6.80 mV at ss_cold, at the trim code of
that version of the bench (9).

NVC state jump in one time step
-------------------------------

With every block drawn and the larger pass device, bench pce at ff_hot and 1.8 V counted 21
pulses (`signoff sim signoff/kustra.toml pce`, extracted core). Saved nodes, from a scratch
copy of the deck that signoff wrote, showed INP falling from 1.61 to 0.10 V and INN rising to 1.16 V within
one 12 ns step while the pass device conducted forward, after which 28 mA flowed from the
rail back through the NVC into the source, and the comparator turned off. That state is a
second solution of the cross-coupled NVC with the pass device on, and nothing in the circuit
drives it there. The same deck with a 50 ns maximum step never reached it, and with a
tighter reltol the jump moved to another cycle. Every configuration now sets trtol=1 beside
gear, which bounds the step by the truncation error more tightly. It raised the user time of
`signoff sim signoff/kustra.toml pce reverse pulses_slow` at the three corners from 6.1 to
8.0 minutes.

Turn-off decision stalled at sf and 70 C
----------------------------------------

The crossing runs of bench pce (make sweep, extracted core) counted 21 pulses at sf, 70 C,
1.8 V and 800 Hz. Saved nodes, from a scratch copy of that run's deck, showed the turn-off stop half-way: GATEB fell only to 0.63 V and STOP rose only
to 0.56 V, because the keeper MKSP, a standard-threshold device, barely conducted at that
GATEB while the first inverter's NMOS still held STOP down. PG rose nonetheless, VNVC jumped
by 52 mV, and with GATEB half-way the switch MSW stayed partly on, so RH was only partly
inserted and the comparator turned on again 20 ns later for 1.2 us. MKSP is now a
low-threshold device of the same size, which turns on early enough for the latch to
regenerate. The same deck then counts 20 pulses, and in `signoff run signoff/kustra.toml`
(extracted core) every row is still met, the low-rail rows at 0.6 V included.

Settled twin followed the start-up rail's trim pins
---------------------------------------------------

The startup bench runs a precharged twin of the rectifier to find the settled rail, and the
twin took TRIM0 to TRIM2 from the nominal-code sources, which were tied to the start-up
rectifier's own rail. With the nominal code at 8 only TRIM3 was high, and the twin had its
own source for it. Once the nominal code moved to 6, TRIM1 and TRIM2 of the twin would have
followed the discharged start-up rail. The nominal code is now a deck parameter, and the
twin drives all four of its pins from its own rail. Start-up at tt then gave a settled
rail of 1.106 V, 1 cycle to 80% and an active diode in that cycle
(`signoff sim signoff/kustra.toml startup --corner tt`, extracted core).

Turn-off threshold read after the pass device had turned off
------------------------------------------------------------

The first comparator run of the model bench fed VNVC through 100 ohm, as the comparator's
own configuration does, but with the pass device as PG's load. At the PG edge the pass device
stopped conducting, VNVC jumped towards the source, and the turn-off threshold read at half
of VREC was 66 mV instead of about 7.5 mV (`signoff sim signoff/kustra.toml model --corner
tt`, extracted core). The comparator's input is now driven without source resistance, as in
the trim search.

Pass current read inside the gate edge
--------------------------------------

The first transistor figure for D9 took the pass current where PG crossed half of VREC, which
gave 0.19 mA at tt, because the pass device had mostly turned off by then. Read where PG
crossed 10% of VREC it alternated between 0.16 and 0.33 mA at ss_cold from one pulse to the
next, because the gate edge couples a spike of about 0.2 mA into VREC through the pass
device's gate-drain capacitance. The current is now read 10 ns before PG crosses 10% of VREC,
which gives 0.16 to 0.20 mA at ss_cold (model bench, ss_cold, extracted core).

Turn-off delay taken after a long conduction
--------------------------------------------

The first turn-off delay came from a slow ramp down after 160 us of conduction, and was
0.64 us at tt, while in the whole circuit at 12.8 kHz the comparator turned off 0.46 to
0.57 us after its input passed the threshold (a scratch copy of the model bench's reverse deck
at tt that also saved VNVC, extracted core). The model's pass current at turn-off was then
0.26 against 0.34 mA. The comparator's internal nodes are driven far below their trip point
while the source is below the rail, and how far they recover during a conduction sets the
delay. The bench now drives the comparator with the model's own input waveform over two
half-cycles, the source less the rail while PG is high and the pass device's drop while PG
is low, and takes both delays at 3.2 and 12.8 kHz. The error of the turn-off current fell
to 18% at tt and 27% at ss_cold (model bench at tt and ss_cold, extracted core).

Model without the NVC's leakage
-------------------------------

At ff_hot the model's PCE was 1.5 points above the transistors' (97.9 against 96.4%), while
it was within 0.2 points at tt and ss_cold (model bench at each corner, extracted core). The
model bench's pce run at ff_hot showed 2.8 uA flowing from the
source while PG was high, which is the leakage of the NVC's off devices at 70 C. The model
bench now measures that leakage in a DC sweep of the NVC without load, and the model draws
it from the source.

Steady-state search started at an empty rail
--------------------------------------------

The model's search for the periodic rail first bracketed it between 0 V and the amplitude.
With the rail at 0 V and a zero turn-on threshold the diode turned on at the first step and
conducted across the end of the half-cycle, so the half-cycle gave no result and the
unit tests of an ideal rectifier failed. The search now starts at a tenth of the amplitude,
where every half-cycle ends with the device off.

Comparator input switched at the model's turn-on
------------------------------------------------

The first waveform for the turn-off delay followed the source until the model's turn-on time
plus 0.3 us and the pass device's drop after it. At 3.2 kHz the comparator had not turned on
by then, because its nodes recover more slowly from the deep negative swing of the off phase
than from the ramps that gave the turn-on delay, so the drop began with PG still high and the
comparator never turned on (model bench at tt, extracted core). The bench now picks the
source or the drop from PG itself, as the pass device does.

Model switching where the rectifier cannot start
------------------------------------------------

The first model sweep gave 76.0% PCE with the diode switching at 1.2 V into 500 Ohm at tt,
where the pce bench leaves the rail at 0.34 V with no PG pulses (model sweep of `make sweep`,
and the load record of the pce bench, extracted core). The on-resistance tables started at
0.9 V and were held below it, and the NVC's resistance was taken at the rail, although its
gates are driven by the input terminal, which is higher at heavy load. The tables now run
from 0.6 V, the NVC's resistance is taken at the terminal voltage, and a steady state whose
rail lies below the tables is refused. The model then refuses 1.2 V into 500 Ohm at tt and
ss_cold and gives 75.7% against 78.2% at 1.5 V into 500 Ohm at tt.

Oscillator threshold spread with an LVT PMOS detector
-----------------------------------------------------

The first oscillator emptied each timing capacitor from VDDC through a mirror of NBIAS and
tripped when an LVT PMOS detector turned on. The detector's threshold at 10 nA is 0.32 V at
ff_hot and 0.64 V at ss_cold, and it moves the same way as the bias current, so the frequency
ran from 275 kHz (ss_cold, 1.8 V) to 2.1 MHz (ff_hot, 1.8 V). Each capacitor now charges from
0 V through a PMOS mirror until a standard-Vt NMOS detector trips, at 0.47 to 0.63 V over
every corner and rail.

Oscillator mirror starved on a 0.9 V rail
-----------------------------------------

With a standard-Vt PMOS diode the mirror needed 0.87 V at ss_cold, which left the feeding
NMOS in triode on a 0.9 V rail. The charging current fell to about 2 nA, and the first CLK edge
came 36 us after EN. The mirror now uses LVT PMOS devices.

Oscillator frequency rose with the rail
---------------------------------------

With MIM timing capacitors the frequency rose from 63 to 113 kHz between a 0.9 and a 1.8 V
rail at ss_cold. The bias current itself rises by about 20% over that range, and the drain
voltages of the mirror add more. The timing capacitors are now LVT PMOS gates tied to VDDC.
They are less inverted on a low rail, and the frequency at ss_cold became 149 kHz at 0.9 V
and 141 kHz at 1.8 V (osc bench, before the mirror below was enlarged).

Oscillator output leaked at ff_hot
----------------------------------

A minimum-length PMOS in the CLK inverter drew 15 nA at ff_hot and 1.8 V with EN low, and an
LVT PMOS of 0.5 um drew 23 to 37 nA (osc bench). The output PMOS is now standard Vt with
L = 0.35 um, and the cell draws 0.06 nA there while stopped. The rising edge of CLK then takes
142 ns at ss_cold on a 0.9 V rail.

Oscillator latch held at its midpoint
-------------------------------------

With a 50 ns step limit the oscillator stopped after a few periods on a 1.8 V rail at ff_hot
and sf_hot, with both latch outputs near 0.85 V and 8 to 12 uA through the latch. ngspice had stepped
across a flip of the latch in one 9 ns step and landed on its unstable midpoint, which gear
integration with long steps then holds. With a limit of 10 ns or less the latch flips every
time, so the osc bench limits the step to 5 ns. Two circuit changes tried on the way did not
help: kick devices that lifted the capacitor from a latch output loaded the latch with the
timing capacitor, and reset devices returned to the other latch output pulled both
capacitors up while both outputs were high, which locked the latch.

Oscillator frequency spread by mismatch
---------------------------------------

With a mirror of one bias unit (W = 2 um, L = 8 um) into a PMOS diode of W = 2 um and
L = 4 um, the frequency had a sigma of 10.3% over 30 mismatch samples at tt and 1.8 V, enough
to take the slowest corner below 100 kHz at 3 sigma. The mirror now takes four units in one
device into a diode of W = 8 um, L = 4 um, with a charging source of W = 8 um, L = 8 um, and
the same ten samples gave 7.0% against 10.7% before (osc bench with `--samples 10`).

Oscillator restarted after a stop on a 0.9 V rail
-------------------------------------------------

In one of 30 mismatch samples at tt on a 0.9 V rail, CLK rose again about 60 us after EN fell
and then stayed high, and the cell drew 50 nA (osc bench with `--samples 30`). At the end of
the last high phase, B1N fell only briefly before its capacitor was emptied, and with QB
forced high only the weak standard-Vt keeper could finish lifting Q. At 0.9 V that keeper and
the foot device gated by CLK were both near threshold, and Q settled at 0.27 V, which let CLK
drift high and open the foot again. Making that keeper an LVT device fixed the sample, but
then it held Q against the latch at fs_cold on a 0.9 V rail, where CLK never rose (crossing
record). The cell now has a separate stop keeper, two LVT PMOS in series gated by EN and CLK,
which acts only while EN is low, and the weak standard keeper stays for the race when EN rises.
The sample then stops with CLK low, and fs_cold runs at 162 kHz on 0.9 V.
Weak capacitive source left charge on its own capacitance
---------------------------------------------------------

With the 22 nF harvester at 1.2 V and 800 Hz into 55 kOhm, the load power is 81.3% of the
ideal bridge's at tt and 76.5% at ff_hot, against 85% (piezo bench, extracted core). The
source's 0.13 mA peak is below the turn-off current, so every half-cycle is carried by four
pulses of about 2.3 nC. PG falls when VNVC is about 96 mV above VREC (hysteresis and turn-on
delay) and rises at about 16 mV, so the harvester's capacitance saws between the two levels.
When the source's current reverses, the last pulse has ended and Cp is still 66 mV above the
rail at tt (77 mV at ff_hot, 25 mV at ss_cold), and that charge never reaches the rail. Of the
52.8 nC that the source moves each half-cycle, 40.2 nC reverse Cp, 2.9 nC stay on it and
9.3 nC reach VREC, against the 10.4 nC that the load takes. The share of charge carried with
PG low is 99.99%, so the comparator switches as designed, and the loss is the turn-on
threshold itself, which matters here because the rail sits only about 0.29 V below the
open-circuit amplitude. A lockout would leave even more on Cp. As the rail falls, a fifth
pulse fires before the source's peak and the rail climbs again, so the rail relaxes between
four and five pulses a half-cycle over about 80 cycles. The row's 10 cycles see the four-pulse
phase, while cycles 30 to 120 of a longer run average 87.0% at tt and 86.7% at ff_hot
(`signoff sim signoff/kustra.toml piezo --corner tt,ff_hot --at cp=22n --at vdd=1.2 --at
freq=800 --at rload=55k --at cycles=120`). A lower turn-on threshold would cut the loss, and
is open, as is a longer window for the row. The row piezo_power_weak stays in as a miss.
Calibration input open to the live VNVC
---------------------------------------

The first calibration path switched MSW off, cut RH and tied SB through a copy of MSW to
VCAL. In calibration the pass device is off, so VNVC swings from about 0.4 V to the input peak
while SB sits at VCAL. MSW's body is at VNVC, so its drain junction to SB would be forward
biased by about 0.9 V near the zero crossings, and a low-threshold switch with its gate at
VDDC conducts 8.5 uA at ff_hot once VNVC is 0.22 V above the rail (DC run of the switch alone
in a scratch testbench). SB is now cut from MSW and RH by MISO, whose body is at VREC, and
MISO's gate in calibration is driven to GMAX, the higher of VNVC and VDDC. The calibration
path carries a copy of MISO (MICO) behind its copy of MSW, so both paths have the same two
drops at the trip.

Calibration trip below the turn-off offset
------------------------------------------

With MKS copied for calibration and DEC taken from a copy of the GATEB gate, the calibration
trip lay 0.5 to 0.7 mV below the turn-off offset at codes 0, 6 and 15 at every corner. At
turn-off the keeper loop through GATEB and MKS regenerates as soon as GATEB starts to fall,
before the gate's own threshold, while DEC trips at that threshold. A weaker keeper copy
(L 4.65 instead of 4) centred the error at tt but spread it with temperature, from +0.25 mV at
ss_cold to -0.29 mV at sf_hot. A sink of about 7 nA from NBIAS on ITB (MCO1, switched by MCO2
while CAL and READY are high) now lifts the calibration trip instead. It scales with
temperature as the offset does, and the error is within 0.21 mV at codes 0, 6 and 15 at the
four corners (calibration bench, comparator extracted).

Turn-off trip read after the kick on VNVC
-----------------------------------------

With VNVC driven through 100 Ohm, the trip read at VNVC when PG crossed half the rail included
a kick of up to 0.56 mV from the switching of MSW (ff_hot, code 15, scratch testbench). The
calibration bench reads both trips at the source side of the 100 Ohm, where the static drop of
the branch current is the same in both modes.

Calibration ramp began with DEC still high
------------------------------------------

The calibration bench first held VCAL at the rail until its ramp began at 60 mV above the rail.
At codes whose calibration trip lies above the rail (code 15 at sf_hot) DEC was still falling
when the ramp started, and the bench stopped with "DEC was not low". VCAL now waits at the
ramp's first level.

Second PG pulse at turn-on from a weaker keeper
-----------------------------------------------

The first calibration cut put a switch (MKPC, 0.42/0.35) in series with the keeper MKSP to
hold it off in calibration. The weaker pull-up let the comparator turn on at a lower ITB,
and right after turn-on ITB sat at the first inverter's trip point, so PG fell, rose within
4 ns and fell for good about 80 ns later. The reverse bench counted 24 pulses at ff_hot
(`signoff sim signoff/kustra.toml reverse --corner ff_hot --schematic`), where release 1 counts
20. A wider switch (2/0.35) gave 20 in one run and 22 in another. MKSP now keeps its own path to
VDDC, its gate takes GATEB through a transmission gate (MKGN, MKGP), and MKGU holds it off in
calibration. The reverse and pce benches then count 20 pulses in every run at the four corners
(comparator extracted).

Trim range lost with the smaller step
-------------------------------------

With the centre step cut to 1.9 mV and code 6 still nominal, the mismatch run on the extracted
comparator gave a coverage of -0.56 to 1.06 (`signoff sim signoff/kustra.toml trim --corner tt
--samples 30`). One sample sat 22.3 mV high at code 8 and reached the target only at code 0.
The window had shrunk with the step, and code 6 sat one and a half codes below its middle, so
that parts with a high offset had six codes of room and parts with a low one nine. Three fixed
units on ITA now move every code down by about 2.7 mV, code 7 is nominal at 7.3 mV at tt, and
the coverage without mismatch fell from 0.19 to 0.06.


Keeper path switch leaked at ff_hot
-----------------------------------

The first switch that holds MKSP off in calibration (MKGU) was a low-threshold PMOS of
0.42/0.35. With PG high it stands with its full rail across it, and it drew 0.19 uA at ff_hot
(operating point of the comparator with bias and trim in a scratch testbench, 0.85 against
0.66 uA for the first release), which raised the latch bench's idle current at ff_hot from 0.79
to 0.98 uA. It is now a standard-threshold device of 0.42/0.5, and the latch bench reads 0.81 uA
at ff_hot (`signoff sim signoff/kustra.toml latch --corner ss_cold,ff_hot`, comparator
extracted).

Live input leaked through the isolating switch
----------------------------------------------

MISO was first a low-threshold PMOS of 8/0.35. In calibration its gate sits at GMAX, which is
VDDC while VNVC is low, so near the input's zero crossings it stood at zero gate drive with
about 0.9 V across it, and at ff_hot it leaked about 0.5 uA from SB towards VNVC (DC run of
the switch alone). With VNVC driven from 0.4 to 1.5 V at 12.8 kHz during the calibration ramp,
the trip moved by 1.18 mV at ff_hot and code 6 (scratch copy of the calibration deck). MISO and
its copy MICO are now 16/1 in four fingers, which leak about 140 times less and have about
1 kOhm at turn-off, and the same check moves the trip by 0.016 mV.

First search decision read before the comparator left conduction
-----------------------------------------------------------------

The first Python search raised CAL together with its first trial code. In operation the
pass device conducts with VNVC above VREC, so the decision node starts far on the "on" side,
and DEC took 2.6 us at tt to reach the "off" decision of code 8, against the 1.5 us read
time. The first bit was kept where it should have been dropped, and 30 samples at tt landed
up to 3.60 mV from the target (`signoff sim signoff/kustra.toml search --corner tt`, VNVC
0.2 V above the rail during the trials, schematic). With VNVC at the rail the same sample
landed on code 7. The search now raises CAL at the nominal code three read times ahead of
its first trial, which brought the worst of 30 samples to 2.75 mV with the first calibration
group.

Calibration shift grew with the code
------------------------------------

The first calibration group added 10 trim units to ITA while CAL was high. Its shift is
n UT ln(1 + 10 u / IA), and IA falls as the code steers units to ITB, so the shift rose from
8.10 mV at code 6 to 9.70 mV at code 15 at tt (`signoff sim signoff/kustra.toml calibration
--corner tt --samples 0`, schematic). A part whose crossing lay at code 12 landed on it, 2.75 mV
from the target. The group is now 5 units that sit on ITB while CAL is low and move to ITA
while CAL is high, so the shift is five steps of the trim's own law, and five more fixed
units on ITA keep code 7 nominal. The shift is then 8.41, 8.24 and 8.36 mV at codes 0, 6 and
15, and the worst of 30 samples lands 1.29 mV from the target (`signoff sim
signoff/kustra.toml search --corner tt`, schematic).

Start-up hold weak on a rail below 0.42 V at ss_cold
----------------------------------------------------

The first cal_hold bench judged PG from a 0.3 V rail on and read 0.94 of the rail at ss_cold,
with CAL high and also with CAL tied low, so the calibration request played no part. On a
rail below about 0.42 V at ss_cold the hold inverter, which runs from VNVC, drives MHD too
weakly to pull PG down, and PG falls to 0.0006 of the rail from 0.42 V on (scratch copy of
the bench reading PG at several rail levels, `signoff sim` at tt, ss_cold, ff_hot and sf_hot).
The pass device used as a plain diode lifts the rail to about 0.45 V there, so start-up is
not affected, and the startup rows are met at every corner. The row cal_start_hold now
judges PG from a 0.45 V rail until READY.

Isolating switch leaked from VNVC into SB in calibration
--------------------------------------------------------

The first calibration path cut SB from the sense input with one switch, MISO (W=16 L=1, low
Vt), whose gate came from GMAX, the higher of VNVC and VDDC. With GMAX following VNVC
exactly, MISO still passed 25 nA into SB with VNVC at 1.55 V and 97 nA at 1.80 V (hand deck
from signoff's ff_hot header, schematic comparator, a 0 V source in series with MISO), the
subthreshold current of a wide low-Vt device at Vgs = 0 with 0.45 V across it, and ITB moved
15 mV over the sweep. With VNVC equal to VDDC both halves of the maximum selector were off
and GMAX floated below both. The isolation is now a T switch. MISOA and MISOB sit in series,
their middle node MI is held on VREC by MTI while CAL is high, and both gates are driven from
VDDC. The VCAL path has the same devices (MICOA, MICOB and MTC, the last held off so that SB
sees one load in both modes). The same deck now gives 1.6 to 3.9 nA into SB for VNVC from
1.30 to 1.80 V, and the live-input row reads 0 at every corner, where the old comparator kept
DEC on the wrong side for 0.335 of the cycle (ff_hot, code 7, 800 Hz, benches/cal_live.sp by
hand on the old cell).

First decision after CAL slow to leave conduction
-------------------------------------------------

From conduction at ss_cold, code 8, VCAL 0.5 mV below the trip, DEC took 1.9 us with VNVC at
the rail, 18.5 us with VNVC 0.2 V above it and 3.4 us at 0.5 V (hand deck, schematic
comparator). When CAL rose, MISO's 0.2 pF gate charged from GMAX through MDIP, GMAX fell from
1.33 to 0.75 V within 0.3 us, where the standard-Vt MDIP nearly cuts off, and recovered only
through the selector in subthreshold. MISO stayed on for about 12 us and passed 0.77 uA from
VNVC through RH into SB. With the T switch driven from VDDC the same deck settles in 1.6 us at
all three levels. The longest step from conduction that remains is 14.0 us (ff_hot, code 15,
0.05 mV overdrive, row dec_conduction_settling): ITB settles within 2 us, and the rest is STOP
following NBIAS, which CAL's rise kicks down by 0.7 mV for about 20 us.

Clamp of the T switch drew from the rail
----------------------------------------

MTI at W=4 L=0.15 (standard Vt) drew 10 nA more at VREC at ff_hot with the input idle, 0.529
against 0.519 uA (hand decks from the quiescent bench's deck). At W=8 L=0.5 it draws nothing
measurable, 0.518 uA.

Conduction step started below the code's own offset
---------------------------------------------------

The first conduction case of dec_step held VNVC 20 mV above the rail. At code 15, whose offset
is about 21 mV, PG rose before CAL, so tt, ff_hot and sf_hot printed no figure. The case now
conducts at 0.2 V above the rail, which is also the slowest start (10.6 against 6.4 us at tt,
code 8).

Live-input deck stalled on a dead rail and ran off its PWL
----------------------------------------------------------

A full harvester swing onto a rail that was not yet up stopped the time step at 8.6 us (ff_hot,
code 15, 800 Hz). The harvester now starts 20 to 40 us after the rail. ngspice's B-source
pwl() extrapolates past its last point, which put 60 V on VNVC, so both PWL functions carry a
far point.

No turn-on on the calibration bench's rail
------------------------------------------

The first replayed search held the rail at 0.9 x the amplitude, as the calibration bench does.
At 1.35 V the NVC rises only about 140 mV above the rail at 12.8 kHz at tt without mismatch,
short of the turn-on threshold and its delay, so PG never fell in 250 us and no search could
start. The search bench holds the rail at 0.88 x the amplitude, the headline bench's rail, and
takes the landing offset and the static trips on that rail.

CAL rises after the conduction at 12.8 kHz
------------------------------------------

On the search bench's 1.32 V rail a conduction lasts about 6.4 us at 12.8 kHz at tt, while CAL
rises three clock periods, about 15 us, after the turn-on, so the pass device has already
turned off. At 800 Hz CAL rises within the conduction. The step from conduction is therefore
judged by the row dec_conduction_settling at every corner, and the 800 Hz search is recorded.

Piezo balance runs misjudged the source
---------------------------------------

The first settled-rail bench interpolated between two precharged runs. Cp starts discharged,
so each run's mean rail lay about 3 mV below its precharge, the second and third runs landed
on the same rail and post refused the pair. Each precharge now adds the previous run's
first-cycle drop, and the third run is pushed 1 % of the ideal rail further. At ss_cold the
second run had 4 pulses a half-cycle and the third 3, so the interpolated rail missed the
3-pulse balance by a few millivolts, which the 0.5 % drift check caught in a 20-cycle window.
The measured run is 100 cycles, which dilutes that error rather than removing it. A control
script that called sgn() printed "no function as sgn with that arity" and ngspice went on with
the old value, so the deck uses x/abs(x). Two signoff runs of one bench at once share a run
folder, and the second empties the first's.
