KUSTRA bias start-up on a rail ramp

.include netlist/kustra.spice
.include benches/trim_code.spice

* Conditions
* Nominal reference current of the bias cell at tt, the sum over the 12 unit diodes of XM1
.param rail=1.3 nominal=107n

* Idle harvester through 100 ohm
VSRC SRC INN 0
RSRC SRC INP 100
RLEAK INN 0 1G

* Rail ramp from 0 V
VRAIL RAIL 0 pwl(0 0 {ramp} {rail})
xdut INP INN RAIL RAIL 0 TRIM0 TRIM1 TRIM2 TRIM3 0 kustra

* Constants for the post-processing
VRAMP NRAMP 0 {ramp}
VNOMINAL NNOMINAL 0 {nominal}

.tran 0.1u {ramp + 300u} 0 2u

.control
set wr_singlescale
set wr_vecnames
save @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] v(NRAMP) v(NNOMINAL)
run
let i_bias = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata bias_startup.dat i_bias
let ramp = v(NRAMP)[0]
let nominal = v(NNOMINAL)[0]
echo "ramp $&ramp" > conditions.txt
echo "nominal $&nominal" >> conditions.txt
.endc
.end
