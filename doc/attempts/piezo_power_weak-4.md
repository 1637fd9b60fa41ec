# piezo_power_weak, attempt 4: the settled rail

Bench: the piezo bench judges the settled state. Three short runs from precharged rails (5 cycles each) give the net charge into the storage capacitor, interpolated to zero, and the measured run of 100 cycles starts from that rail. Its window holds whole beats of the pulse count, and post gives no figure where the rail moves by more than 0.5 % of the window's forward charge. The circuit was not changed.

Run: `signoff run signoff/kustra.toml` on the merged tree, extracted core with bias and trim from their schematics (the same figures as `signoff sim signoff/kustra.toml piezo --corner tt,ss_cold,ff_hot,sf_hot`).

| Corner | tt | ss_cold | ff_hot | sf_hot |
|---|---|---|---|---|
| Load power against the ideal bridge (%) | 92.16 | 89.38 | 91.40 | no figure |
| Forward charge with PG low (%) | 99.97 | 99.99 | 99.90 | no figure |
| Settled rail (V), ideal 0.954 V | 0.915 | 0.905 | 0.911 | 0.937 (balance) |
| Pulses a half-cycle in the window | 4 | 3 | 4 | 3, then 4 |
| Residue's share of the rail's deficit from the ideal bridge (%) | 75.9 | 85.6 | 58.7 | |

On the settled rail the weak source meets 85 % at tt, ss_cold and ff_hot. The 10-cycle figures of attempts 1 to 3 read the phase of a slow relaxation. At sf_hot the measured run starts with Cp discharged, falls with 3 pulses a half-cycle from 0.940 to 0.883 V over 26 cycles, steps once to 4 pulses and climbs to 0.927 V by cycle 100, so it holds no whole beat and gives no figure.

A variant that starts Cp of each run from the state the run before ended in (through .ic) kept the sf_hot run at 4 pulses for 30 cycles, but the balance put the rail at 0.9065 V against about 0.937 V, so the rail still climbed about 0.6 mV a cycle. The three 5-cycle balance runs imply a source conductance of about 300 uS, where the measured run shows about 30 uS with a time constant of about 50 cycles, so the interpolation follows the start-up transient rather than the steady state. That variant was not kept, because it also brought the ss_cold drift to -4.43 mV against its 5.2 mV bound.

The weak point costs about 620 s of CPU at ss_cold (15 balance cycles and 100 measured), against 118 s for the 10-cycle window. The next step is a balance taken over the last cycles of longer runs, or from the source's own conductance, so that the measured run can return to 20 or 30 cycles.
