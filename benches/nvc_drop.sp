KUSTRA NVC drop at 1.5 mA

* Conditions
.param drive={vdd} load=1.5m

* Floating harvester through 100 ohm, INP high from 40 us and INN high from 140 us
VSRC SRC INN pwl(0 0 20u 0 40u {drive} 100u {drive} 140u {-drive} 200u {-drive})
RSRC SRC INP 100
RLEAK INN 0 1G

* Next stage: the active diode's conduction current and its input capacitance
xnvc INP INN VNVC 0 kustra_nvc
ILOAD VNVC 0 pwl(0 0 20u 0 40u {load} 100u {load} 120u 0 140u {load} 200u {load})
CLOAD VNVC 0 1p

* Constant for the measurement
VLOAD NLOAD 0 {load}

.control
save v(INP) v(INN) v(VNVC) v(NLOAD)
tran 0.2u 200u 0 0.5u
let differential = v(INP) - v(INN)
meas tran input_pos avg differential from=80u to=100u
meas tran output_pos avg v(VNVC) from=80u to=100u
meas tran input_neg avg differential from=180u to=200u
meas tran output_neg avg v(VNVC) from=180u to=200u

* Drop is the input across the NVC less its output, in each polarity
let drop_pos = input_pos - output_pos
let drop_neg = -input_neg - output_neg
let current = v(NLOAD)[0]
let r_pos_ohm = drop_pos / current
let r_neg_ohm = drop_neg / current
let r_nvc_ohm = r_pos_ohm
if r_neg_ohm > r_pos_ohm
  let r_nvc_ohm = r_neg_ohm
end
let output_v = output_pos
print r_pos_ohm r_neg_ohm r_nvc_ohm output_v
.endc
.end
