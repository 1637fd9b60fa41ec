KUSTRA substrate bias VMAX tracking

* Conditions
.param rail={0.88*vdd} swing={0.88*vdd} ileak=1u

* NVC output through 100 ohm, swinging up while the rail is empty, then down to its trough
VNVC_SRC NVCSRC 0 pwl(0 0 10u {swing} 40u {swing} 41u {rail - swing})
RNVC NVCSRC VNVC 100

* Storage rail through 100 ohm, charged once the NVC output has swung up
VREC_SRC RECSRC 0 pwl(0 0 40u 0 41u {rail})
RREC RECSRC VREC 100

* Pass device's well as the load, its junction capacitance and a leakage of 1 uA
CWELL VMAX 0 1p
RWELL VMAX 0 {rail / ileak}

xsub VNVC VREC VMAX kustra_sub_bias

.control
set num_threads=1
save v(VNVC) v(VREC) v(VMAX)
tran 0.1u 80u 0 0.1u
meas tran nvc_high find v(VNVC) at=39u
meas tran max_nvc find v(VMAX) at=39u
meas tran rec_high find v(VREC) at=79u
meas tran max_rec find v(VMAX) at=79u
let drop_nvc_mv = (nvc_high - max_nvc) * 1e3
let drop_rec_mv = (rec_high - max_rec) * 1e3
let drop_mv = max(drop_nvc_mv, drop_rec_mv)
print drop_nvc_mv drop_rec_mv drop_mv
.endc
.end
