# piezo_power_weak, attempt 3: lower turn-on threshold

Circuit: attempt 2 with the hysteresis resistor RH shortened from 238 to 170 um, which lowers the turn-on threshold, and with it the residue left on Cp after the last pulse of a half-cycle, by about 30 %. All blocks from their schematics. The change was not kept.

Run: `signoff sim signoff/kustra.toml piezo --corner tt,ff_hot --at cp=22n --at vdd=1.2 --at freq=800 --at rload=55k --schematic -j 2`.

| Corner | tt | ff_hot |
|---|---|---|
| Load power against the ideal bridge (%) | 84.21 | 79.25 |
| Rail (V), ideal 0.954 V | 0.917 | 0.911 |
| Largest VNVC - VREC with PG high (mV) | 88.3 | 90.5 |
| Pulses in 10 cycles | 123 | 120 |

The overshoot fell by 26 mV and the rail rose by 11 mV, yet the 10-cycle figure fell, because the window now sits in a phase of the slow relaxation in which the rail falls faster. A lower threshold also eats the margin that the 100 Ohm source needs against a second pulse after turn-off, where the turn-on threshold must exceed about nine times the turn-off threshold.

Analysis: with this topology the turn-on threshold cannot fall much below about 70 mV without breaking the one-pulse rows of the 100 Ohm source (single_pulse_fast, active_switching, single_pulse_slow_sf), and a threshold that decays after turn-off fails the 800 Hz source, whose voltage falls by only about 4 mV/ms near the end of conduction. The row stays pending with its best figure until the turn-on threshold can depend on the source's impedance.
