# piezo_power_weak, attempt 1: release-1 comparator and trim

Circuit: the release-1 comparator (RH 238 um, hysteresis about 105 mV) and trim at code 6, nvc, active_diode, sub_bias and comparator extracted, bias and trim from their schematics.

Run: `signoff sim sweeps/piezo.toml piezo --corner tt,ss_cold,ff_hot` (make piezo) and `signoff sim signoff/kustra.toml piezo --corner sf_hot`, 22 nF at 1.2 V open-circuit and 800 Hz into 55 kOhm and 2 uF, 30 cycles, the last 10 measured.

| Corner | tt | ss_cold | ff_hot | sf_hot |
|---|---|---|---|---|
| Load power against the ideal bridge (%) | 81.31 | 92.20 | 76.50 | 86.46 |
| Forward charge with PG low (%) | 99.99 | 99.99 | 99.98 | 99.98 |
| Largest VNVC - VREC with PG high (mV) | 116.3 | 114.8 | 119.6 | 122.0 |
| Pulses in 10 cycles | 80 | 80 | 80 | 80 |

The 30 mismatch samples at tt give 76.75 to 91.59 % (24 of 30 below 85 %).

Cause: the source's 0.13 mA stays below the turn-off current, so four or five pulses carry each half-cycle. After the last pulse the source current charges Cp above the rail by up to the turn-on threshold before it reverses (66 mV at tt, 77 mV at ff_hot), and that residue is lost twice, once as charge that never reaches the rail and once in the reversal of Cp. Per half-cycle at tt the source moves 52.8 nC, 40.2 nC of it reverses Cp, 2.9 nC stays on Cp and 9.3 nC reaches the rail against the 10.4 nC that the load takes. The rail therefore still falls in cycles 20 to 30. Between four and five pulses a half-cycle it relaxes with the 110 ms time constant of 55 kOhm and 2 uF, so a 10-cycle window reads 80.8 to 81.3 % in the four-pulse phase and 97.8 to 100.5 % in the five-pulse phase. Averaged over cycles 30 to 120 (`--at cycles=120`), the same point gives 86.96 % at tt and 86.73 % at ff_hot.
