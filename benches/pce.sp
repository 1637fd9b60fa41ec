KUSTRA power conversion efficiency at 3.2 kHz

.include netlist/kustra.spice
.include benches/trim_code.spice

* Conditions
.param freq=3.2k rload=5.5k cload=2u precharge={0.88*vdd}
.param maxstep=0.5u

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
VRLOAD NRLOAD 0 {rload}
VAMPL NAMPL 0 {vdd}

.tran 0.2u {30/freq} 0 {maxstep} uic

.control
set wr_singlescale
set wr_vecnames
save v(INP) v(INN) i(VSRC) v(RAIL) v(xdut.PG) i(VSENSE) v(NFREQ) v(NCLOAD) v(NRLOAD) v(NAMPL)
run
wrdata pce.dat v(INP) v(INN) i(VSRC) v(RAIL) v(xdut.PG) i(VSENSE)
let frequency = v(NFREQ)[0]
let capacitance = v(NCLOAD)[0]
let resistance = v(NRLOAD)[0]
let amplitude = v(NAMPL)[0]
echo "frequency $&frequency" > conditions.txt
echo "capacitance $&capacitance" >> conditions.txt
echo "resistance $&resistance" >> conditions.txt
echo "amplitude $&amplitude" >> conditions.txt
.endc
.end
