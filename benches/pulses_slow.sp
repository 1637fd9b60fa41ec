KUSTRA gate pulses at 1.8 V and 800 Hz

.include netlist/kustra.spice

* Conditions
.param freq=800 rload=5.5k cload=2u precharge={0.9*vdd} start_cycle=3 stop_cycle=6

* Code 10 gives 11.8 mV of offset at ff_hot without mismatch (trim bench, comparator extracted).
* A trimmed part lies within 2 mV of the 7.5 mV target at tt and its offset falls when hot, so no
* trimmed part turns off at a higher current
VTRIM0 TRIM0 0 0
VTRIM1 TRIM1 RAIL 0
VTRIM2 TRIM2 0 0
VTRIM3 TRIM3 RAIL 0

* Floating harvester through 100 ohm
VSRC SRC INN sin(0 {vdd} {freq})
RSRC SRC INP 100
RLEAK INN 0 1G

* Rectifier, VDDC tied to the rail
xdut INP INN RAIL RAIL 0 TRIM0 TRIM1 TRIM2 TRIM3 0 kustra
CLOAD RAIL 0 {cload}
RLOAD RAIL 0 {rload}
.ic v(RAIL)={precharge} v(xdut.VNVC)={precharge} v(xdut.VMAX)={precharge}

* Constants for the post-processing
VFREQ NFREQ 0 {freq}
VFIRST NFIRST 0 {start_cycle}
VLAST NLAST 0 {stop_cycle}

.control
set wr_singlescale
set wr_vecnames
save v(RAIL) v(xdut.PG) v(NFREQ) v(NFIRST) v(NLAST)
tran 0.5u 7.5m 0 1u uic
wrdata pulses.dat v(RAIL) v(xdut.PG)
let frequency = v(NFREQ)[0]
let first = v(NFIRST)[0]
let last = v(NLAST)[0]
echo "frequency $&frequency" > conditions.txt
echo "first $&first" >> conditions.txt
echo "last $&last" >> conditions.txt
.endc
.end
