# KUSTRA

KUSTRA is a full-wave active rectifier IP for a vibration-powered sensor chip on SKY130. It
takes the AC of a piezoelectric harvester (1.2 to 1.8 V amplitude, 0.8 to 12.8 kHz) and
charges the chip's storage rail. A cross-coupled negative voltage converter (NVC) folds the
floating input onto one node, VNVC, and an active diode passes charge from VNVC to the rail
VREC. The active diode is a large PMOS whose gate is driven by a common-gate comparator, so
that the pass device conducts with full gate drive while VNVC is above VREC and blocks
otherwise (dynamic threshold cancellation). A dynamic substrate-bias pair ties the pass
device's body to the higher of VNVC and VREC. A beta multiplier with its own start-up sets
the comparator current, and a 4-bit current-steering trim from static pins sets the
comparator offset.

```
           +--------+  VNVC   +--------------+  VREC  (storage capacitor and load)
  INP -----|        |----+----| active_diode |----+---------------------+
           |  nvc   |    |    +------+-------+    |                     |
  INN -----|        |    |      PG ^   ^ VMAX     |                     |
           +---+----+    |         |   |          |                     |
              VSS        |         |  sub_bias <- VNVC, VREC            |
                         +----> comparator <----- VREC (sense)          |
                                 ^   ^   ^     supply VDDC <------------+ (tied at chip level)
                      ITA, ITB --+   |   +-- NBIAS, READY <-- bias
                           trim <----+------ TRIM0 to TRIM3
```

While the bias is not yet running (READY low), the comparator holds PG low, so the pass
device conducts fully and the NVC can lift the rail to a level at which the control starts.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| INP, INN | analog in | 1.2 to 1.8 V amplitude, 0.8 to 12.8 kHz, floating | Harvester terminals |
| VREC | power out | up to 1.8 V | Storage rail, output of the pass device |
| VDDC | power in | tied to VREC | Supply of bias, comparator and trim |
| VSS | ground | | Substrate and NVC low side |
| TRIM0 to TRIM3 | static digital in | VSS or VDDC | Offset trim code, TRIM3 the most significant |

Code 8 (TRIM3 high, the others low) is the nominal code. The offset rises by about 3 mV for
each code (trim bench at tt without mismatch, schematic), and the target offset is +6.5 mV, so that the diode turns off slightly before its
current reverses. Choose the code that puts the measured offset nearest the target. Never
use a code whose offset is below zero, because the diode then conducts backwards from the rail
(see the failure notes).

## Results

Every figure below comes from the schematic netlists with estimated wire loads, from
`signoff run signoff/kustra.toml` on 2026-12-22 (no layout is drawn yet). The corners are tt
(27 C), ss_cold (ss, 0 C, high R and C) and ff_hot (ff, 70 C, low R and C).

| Figure | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| PCE at 1.5 V, 3.2 kHz, 5.5 kOhm, 2 uF (%) | pce | at least 70 | 97.7 | 97.6 | 96.5 |
| Output over input amplitude (%) | pce | at least 80 | 88.6 | 88.5 | 88.6 |
| Gate pulses in 10 cycles at 3.2 kHz | pce | exactly 20 | 20 | 20 | 20 |
| Reverse over forward charge at 12.8 kHz (%) | reverse | at most 3 | 0.63 | 0.39 | 0.79 |
| Gate pulses in 10 cycles at 12.8 kHz | reverse | exactly 20 | 20 | 20 | 20 |
| Quiescent current at 1.3 V, input idle (uA) | quiescent | at most 3 | 0.52 | | |
| Start-up cycles to 80% at 1.2 V, 200 nF, 55 kOhm | startup | at most 20 | 1 | 2 | 1 |
| Active diode pulsing in the crossing cycle (1 = yes) | startup | 1 | 1 | 1 | 1 |
| Bias settling after a 1 us ramp (us) | bias_startup | at most 100 | 15.3 | 16.2 | 12.2 |
| Bias settling after a 10 ms ramp (us) | bias_startup | at most 100 | 0 | 0 | 0 |
| Trimmed offset from target, worst of 30 samples (mV) | trim | at most 2 | 1.53 | | |
| Largest trim step, worst of 30 samples (mV) | trim | at most 4 | 3.8 | | |
| Trim coverage, mean minus and plus 3 sigma | trim | within -1 and 1 | -0.38 to 0.18 | | |
| Untrimmed offset, one sigma (mV) | trim | reported | 2.26 | | |
| PCE at 1.2 V, 3.2 kHz (%, stretch) | pce | at least 85 | 96.3 | | |
| Model PCE against transistors (points) | model | at most 3 | not built | | |

The project adds rows of its own. At 1.8 V and 800 Hz at ff_hot, with the trim at code 11
(12.8 mV of offset in the trim bench at ff_hot without mismatch), the diode makes exactly one pulse in each of 6 half-cycles
(pulses_slow). On a rail held at 0.6 V at ss_cold, the bias current is 69 nA against a
107 nA nominal, READY is high, and the comparator switches PG rail to rail with a turn-off
offset of 23.9 mV (low_rail).

The start-up rows use the last upward crossing of 80% of the settled value, which a
precharged twin at the same corner provides. At tt and ff_hot the bias asserts READY within
the first half-cycle, and the rail passes 80% in the first cycle. In that cycle the first
half-cycle's pulse begins while READY still holds PG low, and the second is a full comparator
pulse.

### Recorded runs

These runs are not part of CI. `make record` repeats them on the schematic and writes the
tables in doc/records.

| Run | Result |
|---|---|
| Reverse bench at ss_cold, codes 7, 8 and 9 | 0.57%, 0.39% and 0.86% reverse charge, 20 pulses each |
| Quiescent bench at tt, codes 0 to 15 | 0.45 to 0.61 uA, except code 1 at 950 uA (the diode latched on, see the failure notes) |

### CPU time at ss_cold

Measured with `signoff sim signoff/kustra.toml BENCH --corner ss_cold --samples 0` on the
schematic, user time of the whole command including its own start-up of about one second.

| Bench | Runs | CPU time (s) |
|---|---|---|
| pce | 2 (1.5 V and 1.2 V) | 27.0 |
| reverse | 1 | 9.3 |
| quiescent | 1 | 3.0 |
| startup | 1 (two rectifiers in one run) | 31.7 |
| bias_startup | 2 (1 us and 10 ms ramps) | 4.9 |
| trim | 1 sample, 16 codes | 12.0 |
| pulses_slow | 1 | 23.5 |

A whole `.ci/run` in a fresh clone, planted fault included, took 1.5 minutes on 8 cores.

## Using the project

You need the sky130A PDK under `$PDK_ROOT`, xschem, ngspice, Python 3 with numpy and pytest
(requirements.txt), GNU make, and `signoff`, the sign-off command of this machine, which
judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list in
signoff/pending, which lists what is not met or not built yet.

Run the headline bench at tt:

```
make sim BENCH=pce CORNER=tt
```

Run the tests, which are the unit tests of the measurement code followed by `signoff run`
on every configuration in signoff/, and print the pending list:

```
make check
```

`make test` runs the unit tests alone. The leaf cells are xschem schematics in cells/, which
the Makefile netlists into build/xschem. The top cell is netlist/kustra.spice. The benches
are ngspice decks in benches/, and their measurements are in the Python package kustra.

## Documents

- doc/design_review.rst: the cases raised against the plan, and what covers each.
- doc/failures.rst: design failures met so far, with cause and fix.
- doc/records: recorded runs over trim codes.
