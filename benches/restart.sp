KUSTRA restart after the input stops

.include netlist/kustra.spice

* Conditions
* The source stops at a peak of its fifth cycle, idles for 20 cycles and restarts at a zero crossing.
.param freq=3.2k rload=5.5k cload=2u precharge={0.9*vdd}
.param run_cycles=4.25 idle_cycles=20.25 check_start=3 check_cycles=3
.param stop={run_cycles/freq} restart={stop+idle_cycles/freq}
.param finish={restart+(check_start+check_cycles)/freq}

* Code whose offset lies below that of every trimmed part at ss_cold and ff_hot
.param code=5

* Trim pins follow the rail
ETRIM0 TRIM0 0 RAIL 0 {code-2*floor(code/2)}
ETRIM1 TRIM1 0 RAIL 0 {floor(code/2)-2*floor(code/4)}
ETRIM2 TRIM2 0 RAIL 0 {floor(code/4)-2*floor(code/8)}
ETRIM3 TRIM3 0 RAIL 0 {floor(code/8)}

* Floating harvester through 100 ohm, stopped and restarted within 1 us
VENVELOPE ENVELOPE 0 pwl(0 1 {stop} 1 {stop+1u} 0 {restart} 0 {restart+1u} 1)
BSRC SRC INN V = {vdd} * v(ENVELOPE) * sin(6.283185307 * {freq} * time)
RSRC SRC INP 100
RLEAK INN 0 1G

* Rectifier into the storage capacitor and load
xdut INP INN RAIL RAIL 0 TRIM0 TRIM1 TRIM2 TRIM3 0 kustra
CLOAD RAIL 0 {cload}
RLOAD RAIL 0 {rload}
.ic v(RAIL)={precharge} v(xdut.VNVC)={precharge} v(xdut.VMAX)={precharge}

* Constants for the post-processing
VFREQ NFREQ 0 {freq}
VRESTART NRESTART 0 {restart}
VFIRST NFIRST 0 {check_start}
VCOUNT NCOUNT 0 {check_cycles}

.tran 0.2u {finish+2u} 0 0.5u uic

.control
set wr_singlescale
set wr_vecnames
save v(RAIL) v(xdut.PG) v(NFREQ) v(NRESTART) v(NFIRST) v(NCOUNT)
run
wrdata restart.dat v(RAIL) v(xdut.PG)
let frequency = v(NFREQ)[0]
let restart = v(NRESTART)[0]
let first = v(NFIRST)[0]
let count = v(NCOUNT)[0]
echo "frequency $&frequency" > conditions.txt
echo "restart $&restart" >> conditions.txt
echo "first $&first" >> conditions.txt
echo "count $&count" >> conditions.txt
.endc
.end
