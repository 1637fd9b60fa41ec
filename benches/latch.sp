KUSTRA idle current after the input stops

.include netlist/kustra.spice

* Conditions
* peak=0 keeps the input idle while the rail ramps, so READY takes over while PG is held low.
* peak=1 stops the source at a peak of its fifth cycle, while the pass device conducts.
.param freq=3.2k rail=1.3 ramp=10u peak=0 run_cycles=4.25 idle_cycles=20
.param stop={run_cycles/freq} finish={(run_cycles+idle_cycles)/freq}

* Code whose offset lies below that of every trimmed part at ss_cold and ff_hot
.param code=5

* Trim pins ramp with the rail
VTRIM0 TRIM0 0 pwl(0 0 {ramp} {rail*(code-2*floor(code/2))})
VTRIM1 TRIM1 0 pwl(0 0 {ramp} {rail*(floor(code/2)-2*floor(code/4))})
VTRIM2 TRIM2 0 pwl(0 0 {ramp} {rail*(floor(code/4)-2*floor(code/8))})
VTRIM3 TRIM3 0 pwl(0 0 {ramp} {rail*floor(code/8)})

* Floating harvester through 100 ohm, stopped within 1 us
VENVELOPE ENVELOPE 0 pwl(0 {peak} {stop} {peak} {stop+1u} 0)
BSRC SRC INN V = {vdd} * v(ENVELOPE) * sin(6.283185307 * {freq} * time)
RSRC SRC INP 100
RLEAK INN 0 1G

* Rail held at 1.3 V, sensed at VREC and VDDC together
VRAIL SUPPLY 0 pwl(0 0 {ramp} {rail})
VSENSE SUPPLY RAIL 0
xdut INP INN RAIL RAIL 0 TRIM0 TRIM1 TRIM2 TRIM3 0 kustra

* Constants for the post-processing
VFREQ NFREQ 0 {freq}
VSTOP NSTOP 0 {stop}
VIDLE NIDLE 0 {idle_cycles}
VPEAK NPEAK 0 {peak}
VRAMP NRAMP 0 {ramp}

.tran 0.2u {finish+2u} 0 0.5u

.control
set wr_singlescale
set wr_vecnames
save i(VSENSE) v(RAIL) v(xdut.PG) v(NFREQ) v(NSTOP) v(NIDLE) v(NPEAK) v(NRAMP)
run
let i_rail = i(VSENSE)
wrdata latch.dat i_rail v(RAIL) v(xdut.PG)
let frequency = v(NFREQ)[0]
let stop = v(NSTOP)[0]
let idle = v(NIDLE)[0]
let peak = v(NPEAK)[0]
let ramp = v(NRAMP)[0]
echo "frequency $&frequency" > conditions.txt
echo "stop $&stop" >> conditions.txt
echo "idle $&idle" >> conditions.txt
echo "peak $&peak" >> conditions.txt
echo "ramp $&ramp" >> conditions.txt
.endc
.end
