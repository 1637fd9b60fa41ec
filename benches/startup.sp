KUSTRA start-up from a discharged rail at 1.2 V

.include netlist/kustra.spice
.include benches/trim_code.spice

* Conditions
.param freq=3.2k cycles=30 rload=55k cload=200n precharge={0.9*vdd}

* Start-up run, rail from 0 V
VSRC SRC INN sin(0 {vdd} {freq})
RSRC SRC INP 100
RLEAK INN 0 1G
xdut INP INN RAIL RAIL 0 TRIM0 TRIM1 TRIM2 TRIM3 0 kustra
CLOAD RAIL 0 {cload}
RLOAD RAIL 0 {rload}

* Precharged twin for the settled value, with its own source and trim pins
VSRC2 SRC2 INN2 sin(0 {vdd} {freq})
RSRC2 SRC2 INP2 100
RLEAK2 INN2 0 1G
xsettled INP2 INN2 SETTLED SETTLED 0 TWIN0 TWIN1 TWIN2 TWIN3 0 kustra
ETWIN0 TWIN0 0 SETTLED 0 {code-2*floor(code/2)}
ETWIN1 TWIN1 0 SETTLED 0 {floor(code/2)-2*floor(code/4)}
ETWIN2 TWIN2 0 SETTLED 0 {floor(code/4)-2*floor(code/8)}
ETWIN3 TWIN3 0 SETTLED 0 {floor(code/8)}
CLOAD2 SETTLED 0 {cload}
RLOAD2 SETTLED 0 {rload}
.ic v(SETTLED)={precharge} v(xsettled.VNVC)={precharge} v(xsettled.VMAX)={precharge} v(RAIL)=0

* Constants for the post-processing
VFREQ NFREQ 0 {freq}
VCYCLES NCYCLES 0 {cycles}

.control
set wr_singlescale
set wr_vecnames
save v(RAIL) v(xdut.PG) v(SETTLED) v(NFREQ) v(NCYCLES)
tran 0.2u 9.375m 0 0.5u uic
wrdata startup.dat v(RAIL) v(xdut.PG) v(SETTLED)
let frequency = v(NFREQ)[0]
let cycles = v(NCYCLES)[0]
echo "frequency $&frequency" > conditions.txt
echo "cycles $&cycles" >> conditions.txt
.endc
.end
