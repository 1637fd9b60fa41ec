KUSTRA on a capacitive harvester

.include netlist/kustra.spice
.include benches/trim_code.spice

* Conditions, vdd being the open-circuit amplitude
.param freq=3.2k cp=130n rload=5.5k cload=2u cycles=30
.param steps=625 maxstep={1/(steps*freq)}

* Ideal bridge on the same source, whose rail is the precharge
.param gsource={4*freq*cp}
.param ideal={vdd*gsource/(1/rload+gsource)}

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
.ic v(RAIL)={ideal} v(xdut.VNVC)={ideal} v(xdut.VMAX)={ideal}

* Constants for the post-processing
VFREQ NFREQ 0 {freq}
VCP NCP 0 {cp}
VCLOAD NCLOAD 0 {cload}
VRLOAD NRLOAD 0 {rload}
VAMPL NAMPL 0 {vdd}
VCYCLES NCYCLES 0 {cycles}

.tran 0.2u {cycles/freq} 0 {maxstep} uic

.control
set wr_singlescale
set wr_vecnames
save v(RAIL) v(xdut.VNVC) v(xdut.PG) i(VSENSE) v(NFREQ) v(NCP) v(NCLOAD) v(NRLOAD) v(NAMPL) v(NCYCLES)
run
wrdata piezo.dat v(RAIL) v(xdut.VNVC) v(xdut.PG) i(VSENSE)
let frequency = v(NFREQ)[0]
let source_capacitance = v(NCP)[0]
let capacitance = v(NCLOAD)[0]
let resistance = v(NRLOAD)[0]
let amplitude = v(NAMPL)[0]
let cycles = v(NCYCLES)[0]
echo "frequency $&frequency" > conditions.txt
echo "source_capacitance $&source_capacitance" >> conditions.txt
echo "capacitance $&capacitance" >> conditions.txt
echo "resistance $&resistance" >> conditions.txt
echo "amplitude $&amplitude" >> conditions.txt
echo "cycles $&cycles" >> conditions.txt
.endc
.end
