KUSTRA reverse charge at 12.8 kHz

.include netlist/kustra.spice
.include benches/trim_code.spice

* Conditions
.param freq=12.8k rload=5.5k cload=2u precharge={0.9*vdd}
.param maxstep=0.2u

* Floating harvester through 100 ohm
VSRC SRC INN sin(0 {vdd} {freq})
RSRC SRC INP 100
RLEAK INN 0 1G

* Rectifier, VDDC tied to the rail behind the sense source
xdut INP INN VOUT RAIL 0 TRIM0 TRIM1 TRIM2 TRIM3 0 kustra
VSENSE VOUT RAIL 0
CLOAD RAIL 0 {cload}
RLOAD RAIL 0 {rload}
.ic v(RAIL)={precharge} v(xdut.VNVC)={precharge} v(xdut.VMAX)={precharge}

* Constants for the post-processing
VFREQ NFREQ 0 {freq}
VCLOAD NCLOAD 0 {cload}

.tran 0.05u {30/freq} 0 {maxstep} uic

.control
set wr_singlescale
set wr_vecnames
save v(RAIL) v(xdut.PG) i(VSENSE) v(NFREQ) v(NCLOAD)
run
wrdata reverse.dat v(RAIL) v(xdut.PG) i(VSENSE)
let frequency = v(NFREQ)[0]
let capacitance = v(NCLOAD)[0]
echo "frequency $&frequency" > conditions.txt
echo "capacitance $&capacitance" >> conditions.txt
.endc
.end
