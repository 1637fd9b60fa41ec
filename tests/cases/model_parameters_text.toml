# Deliberately broken copy of the tt parameter file, for the model's tests: v_on is a string
corner = "tt"

[r_nvc]
unit = "ohm"
bench = "model bench at tt, DC sweep of nvc, both polarities averaged"
drive_v = [0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8]
value = [313.498, 238.892, 102.14, 30.3984, 16.4609, 11.169, 8.535, 7.003, 6.021, 5.352, 4.877, 4.532, 4.277]

[i_leak]
unit = "uA"
bench = "model bench at tt, DC sweep of nvc with no load, both polarities averaged"
drive_v = [0.2, 0.4, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8]
value = [0.000837764, 0.00173323, 0.00335973, 0.00638799, 0.0119937, 0.0221746, 0.0401501, 0.0708139, 0.121189]

[r_pass]
unit = "ohm"
bench = "model bench at tt, DC sweep of active_diode with sub_bias, PG at VSS"
drive_v = [0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8]
value = [77.2557, 73.86, 68.4756, 50.5262, 34.044, 23.904, 18.033, 14.467, 12.154, 10.572, 9.443, 8.614, 7.991]

[v_on]
unit = "mV"
bench = "model bench at tt, comparator with bias and trim, code 6, slow ramp up"
value = "110.472"

[v_off]
unit = "mV"
bench = "model bench at tt, comparator with bias and trim, code 6, slow ramp down"
value = 7.49569

[t_on]
unit = "us"
bench = "model bench at tt, comparator in operation at 3.2 and 12.8 kHz"
slope_mv_per_us = [8.26631, 33.1861]
value = [2.72332, 1.89285]

[t_off]
unit = "us"
bench = "model bench at tt, comparator in operation at 3.2 and 12.8 kHz"
slope_mv_per_us = [1.2486, 5.0029]
value = [0.632173, 0.559903]

[iq_vrec]
unit = "uA"
bench = "model bench at tt, quiescent deck, rail at 1.3 V"
value = 0.372223

[iq_vddc]
unit = "uA"
bench = "model bench at tt, quiescent deck, rail at 1.3 V"
value = 0.240567

[q_gate]
unit = "pC"
bench = "model bench at tt, VDDC charge at both PG edges in operation at 12.8 kHz"
value = 2.9616
