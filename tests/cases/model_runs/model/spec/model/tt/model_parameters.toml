corner = "tt"

# Ideal switch with all device resistance in the pass device, for the sweep tests
[r_nvc]
unit = "ohm"
bench = "sweep test case, negligible NVC resistance"
drive_v = [1.0]
value = [1e-9]

[i_leak]
unit = "uA"
bench = "sweep test case, no leakage"
drive_v = [1.0]
value = [0]

[r_pass]
unit = "ohm"
bench = "sweep test case, 20 ohm pass device"
drive_v = [1.0]
value = [20]

[v_on]
unit = "mV"
bench = "sweep test case, no hysteresis"
value = 0

[v_off]
unit = "mV"
bench = "sweep test case, no offset"
value = 0

[t_on]
unit = "us"
bench = "sweep test case, no delay"
slope_mv_per_us = [1.0]
value = [0]

[t_off]
unit = "us"
bench = "sweep test case, no delay"
slope_mv_per_us = [1.0]
value = [0]

[iq_vrec]
unit = "uA"
bench = "sweep test case, no quiescent current"
value = 0

[iq_vddc]
unit = "uA"
bench = "sweep test case, no quiescent current"
value = 0

[q_gate]
unit = "pC"
bench = "sweep test case, no gate charge"
value = 0
