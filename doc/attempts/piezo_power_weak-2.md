# piezo_power_weak, attempt 2: release-2 comparator and trim

Circuit: the comparator with its calibration path and the trim with its selector and calibration group, nominal code 7, all blocks from their schematics (scratch worktree of the two branches before they were merged).

Run: `signoff sim signoff/kustra.toml piezo --corner tt,ff_hot --at cp=22n --at vdd=1.2 --at freq=800 --at rload=55k --schematic -j 2`.

| Corner | tt | ff_hot |
|---|---|---|
| Load power against the ideal bridge (%) | 89.88 | 82.85 |
| Rail (V), ideal 0.954 V | 0.906 | 0.900 |
| Largest VNVC - VREC with PG high (mV) | 114.3 | 117.7 |
| Pulses in 10 cycles | 97 | 92 |

The new trim code and step move where the last pulse of each half-cycle ends, so tt now lands in a window with more five-pulse half-cycles. The cause of attempt 1 is unchanged, and ff_hot still misses. The figures of the merged design at every corner are those of the final sign-off run in the README.
