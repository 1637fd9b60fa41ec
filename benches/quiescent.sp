KUSTRA quiescent current with the input idle

.include netlist/kustra.spice
.include benches/trim_code.spice

* Conditions
.param rail=1.3 settle=1m

* Idle harvester through 100 ohm
VSRC SRC INN 0
RSRC SRC INP 100
RLEAK INN 0 1G

* Rail held by a source that ramps up in 10 us, sensed apart at VREC and VDDC
VRAIL SUPPLY 0 pwl(0 0 10u {rail})
VSENSE_VREC SUPPLY VREC 0
VSENSE_VDDC SUPPLY RAIL 0
xdut INP INN VREC RAIL 0 TRIM0 TRIM1 TRIM2 TRIM3 0 kustra

* Constants for the post-processing
VSETTLE NSETTLE 0 {settle}

.control
set wr_singlescale
set wr_vecnames
save i(VSENSE_VREC) i(VSENSE_VDDC) v(NSETTLE)
tran 1u 2m 0 2u
let i_vrec = i(VSENSE_VREC)
let i_vddc = i(VSENSE_VDDC)
wrdata quiescent.dat i_vrec i_vddc
let settle = v(NSETTLE)[0]
echo "settle $&settle" > conditions.txt
.endc
.end
