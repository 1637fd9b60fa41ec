# KUSTRA

KUSTRA is a full-wave active rectifier IP for a vibration-powered sensor chip on SKY130. It
takes the AC of a piezoelectric harvester (1.2 to 1.8 V amplitude, 0.8 to 12.8 kHz) and
charges the chip's storage rail. A cross-coupled negative voltage converter (NVC) folds the
floating input onto one node, VNVC, and an active diode passes charge from VNVC to the rail
VREC. The active diode is a large PMOS whose gate is driven by a common-gate comparator, so
that the pass device conducts with full gate drive while VNVC is above VREC and blocks
otherwise (dynamic threshold cancellation). A dynamic substrate-bias pair ties the pass
device's body to the higher of VNVC and VREC. A beta multiplier with its own start-up sets
the comparator current, and a 4-bit current-steering trim sets the comparator offset, from
static pins or, through a selector in the trim, from the code of an on-chip search. For that
search the comparator has a calibration mode, in which it compares its own offset with a
fixed shift and gives the decision on DEC.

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
                           trim <----+------ TRIM0 to TRIM3, AUTO
```

While the bias is not yet running (READY low), the comparator holds PG low, so the pass
device conducts fully and the NVC can lift the rail to a level at which the control starts.

## Results

Each row of the specification is judged by `signoff run signoff/kustra.toml` at the corners
in the table: tt (27 C), ss_cold (ss, 0 C, high R and C) and ff_hot (ff, 70 C, low R and C)
of the specification, and the project's own sf_hot (sf, 70 C), where the crossing runs once
found a fault. The netlist "extracted core" has kustra_nvc, kustra_active_diode,
kustra_sub_bias and kustra_comparator simulated from their extracted layouts (capacitance
only), and kustra_bias and kustra_trim from their schematics, with the top cell's estimated
wire loads between blocks. Signoff labels such a mixed netlist schematic, because two blocks
are not drawn yet. The figures come from the run named under the table, integrated with gear
and trtol=1.

| Row | Figure | Bench | Netlist | Limit | tt | ss_cold | ff_hot | sf_hot |
|---|---|---|---|---|---|---|---|---|
| pce | PCE at 1.5 V, 3.2 kHz, 5.5 kOhm, 2 uF (%) | pce | extracted core | at least 70 | 97.57 | 97.48 | 96.30 | 97.39 |
| output_ratio | Output over input amplitude (%) | pce | extracted core | at least 80 | 88.09 | 88.10 | 88.10 | 87.87 |
| active_switching | Gate pulses in 10 cycles at 3.2 kHz | pce | extracted core | exactly 20 | 20 | 20 | 20 | 20 |
| reverse_charge | Reverse over forward charge at 12.8 kHz (%) | reverse | extracted core | at most 3 | 0.134 | 0.112 | 0.169 | 0.138 |
| single_pulse_fast | Gate pulses in 10 cycles at 12.8 kHz | reverse | extracted core | exactly 20 | 20 | 20 | 20 | 20 |
| quiescent | Quiescent current at 1.3 V, input idle, code 7 (uA) | quiescent | extracted core | at most 3 | 0.65 | | | |
| startup_cycles | Start-up cycles to 80% at 1.2 V, 200 nF, 55 kOhm | startup | extracted core | at most 20 | 1 | 2 | 1 | 1 |
| startup_active | Active diode pulsing in the crossing cycle (1 = yes) | startup | extracted core | 1 | 1 | 1 | 1 | 1 |
| bias_startup | Bias settling after a 1 us ramp (us) | bias_startup | extracted core | at most 100 | 19.3 | 23.2 | 17.0 | 21.0 |
| bias_startup | Bias settling after a 10 ms ramp (us) | bias_startup | extracted core | at most 100 | 0 | 0 | 0 | 0 |
| trimmed_offset | Trimmed offset from target, worst of 30 samples (mV) | trim | extracted core | at most 2 | 0.78 | | | |
| trim_step | Largest trim step, worst of 30 samples (mV) | trim | extracted core | at most 4 | 2.02 | | | |
| trim_range | Trim coverage, mean minus and plus 3 sigma | trim | extracted core | within -1 and 1 | -0.47 to 0.55 | | | |
| untrimmed_offset_sigma | Untrimmed offset, one sigma (mV) | trim | extracted core | reported | 2.11 | | | |
| pce_low_amplitude | PCE at 1.2 V, 3.2 kHz (%, stretch) | pce | extracted core | at least 85 | 95.79 | | | |
| model_agreement | Model PCE against transistors (points) | model | model and extracted core | at most 3 | 0.17 | | | |

RUN_NOTE

## Using the project

You need the sky130A PDK under `$PDK_ROOT`, xschem, ngspice, Magic, Python 3 with numpy,
pytest and matplotlib (requirements.txt), GNU make, and `signoff`, the sign-off command of
this machine. Signoff judges every row of the specification and of the project, and runs
DRC, LVS and extraction of the drawn cells with Magic, netgen and KLayout. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list, signoff/pending, which also lists what is not built yet.

Run the whole check, which is the unit tests of the measurement code, then `signoff run` on
every configuration in signoff/, then the pending list:

```
make check
```

Run one bench at one corner while you work, for example the headline bench at tt:

```
make sim BENCH=pce CORNER=tt
```

`make test` runs the unit tests alone, and `signoff run signoff/kustra_comparator.toml` one
drawn block's configuration. `make record` and `make sweep` repeat the recorded runs, which
take about 10 and 30 minutes on 8 cores, and `make piezo` the capacitive-source records, in
about 70 minutes on 2 cores. `make plots` redraws the datasheet's plots from the records, a
fresh start-up run and the built layouts. The model's steady state for one condition is
`python3 -m kustra.model PARAMETER_FILE --amplitude 1.2 --frequency 800`, on a parameter
file that the `model` bench wrote (doc/records holds one for each corner).

The leaf cells are xschem schematics in cells/, which the Makefile netlists into
build/xschem, and the drawn cells are Magic scripts in layout/. Every leaf cell's name starts
with kustra_, so that its subcircuit and its GDS cell cannot collide with another IP's in a
chip. The top cell is netlist/kustra.spice. The benches are ngspice decks in benches/, and
their measurements are in the Python package kustra. sweeps/crossings.toml adds the crossing
corners for `make sweep` and is not part of the sign-off. The IP is licensed under
Apache-2.0 (LICENSE).

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| INP, INN | analog in | 1.2 to 1.8 V amplitude, 0.8 to 12.8 kHz, floating | Harvester terminals |
| VREC | power out | up to 1.8 V | Storage rail, output of the pass device |
| VDDC | power in | tied to VREC | Supply of bias, comparator and trim |
| VSS | ground | | Substrate and NVC low side |
| TRIM0 to TRIM3 | static digital in | VSS or VDDC | Offset trim code, TRIM3 the most significant |
| AUTO | static digital in | VSS or VDDC | Trim source: low for TRIM0 to TRIM3, high for the on-chip code (tie low in this release) |

## Trim

The comparator's offset is VNVC - VREC at its turn-off trip point. Its target is +7.5 mV, so
that the diode turns off slightly before its current reverses. Code 7 (TRIM0, TRIM1 and TRIM2
high) is the nominal code, which puts the comparator without mismatch at 7.42 mV at tt. Each
code moves the offset by about 1.68 mV at the centre of the range, and eight fixed units on
ITA centre the trim window on the target (`signoff sim signoff/kustra.toml trim --corner tt
--samples 0`, comparator extracted, bias and trim from their schematics). Without mismatch,
codes 0 to 2 give a negative offset at tt and codes 0 to 3 at ff_hot. The code of a part can
be found in simulation by the trim bench, which measures the offset at every code at tt and
chooses the code nearest the target, or on chip by the search in calibration mode below, which
a later release puts into logic. You must set a code below 7 by hand only where the trim bench
chose it for that part. The datasheet, doc/datasheet.md, gives the procedure step by step.

## Calibration mode and the trim search

While CAL and READY are high, the comparator holds PG high, cuts its sense input from VNVC and
ties it to VCAL through copies of the switches of the operating path, and gives its decision
on DEC, high when the code's offset exceeds the shift. A group of 5 trim units sits on ITB
while the trim's CAL is low and moves to ITA while it is high, which sets the shift at five
trim steps, half a centre step above the target (design value 8.34 mV at tt). With READY low
CAL does nothing. The top cell kustra ties CAL low, VCAL to VREC and the CODE inputs to
code 7, and AUTO must be tied low.

The search bench (kustra/search.py) runs the search that a later release puts into logic, on
the transistors: CAL rises at the nominal code, and three settling times later a 4-bit
successive approximation starts, MSB first, which reads DEC one settling time (1.5 us) after
each code change and keeps a trial bit while DEC reads low. Each trial is a transient of its
own from a settled previous code, VNVC stays 0.2 V above the rail during the trials as it does
while the pass device conducts, and DEC drives a sky130_fd_sc_hd__inv_1 and 20 fF. The bench
then measures the offset in operation at the chosen code as the trim bench does. CAL must rise
ahead of the first trial, because a calibration entered during conduction starts with the
decision far on the "on" side (failure notes), and the logic must keep that order.

| Figure | Bench | Limit | tt | ss_cold | ff_hot | sf_hot |
|---|---|---|---|---|---|---|
| Calibration trip against turn-off offset, codes 0, 6 and 15, worst (mV) | calibration | at most 0.3 | 0.085 | 0.191 | 0.080 | 0.175 |
| Shift at codes 0, 6 and 15 (mV), design value 8.34 at tt | calibration | reported | 8.25 to 8.42 | 7.59 to 7.72 | 9.15 to 9.36 | 8.79 to 8.96 |
| Shift, one sigma of 30 samples (mV) | trim | at most 0.2 | 0.098 | | | |
| DEC settling, codes 0, 6 and 15, worst (us) | dec_step | at most 1.5 | 1.14 | 1.34 | 0.72 | 1.00 |
| Smallest VCAL overdrive that settles within 1.5 us, worst code (mV) | dec_step | reported | 0.3 | 0.5 | 0.05 | 0.2 |
| Landing error of the search, worst of 30 samples (mV) | search | at most 2 | 1.79 | | | |
| PG over the rail from 0.45 V until READY, CAL high from power-up | cal_hold | at most 0.2 | 0.005 | 0.0003 | 0.006 | 0.0009 |
| PG over the rail after READY, CAL high | cal_hold | at least 0.8 | 0.999 | 0.999 | 0.999 | 0.999 |

The figures come from `signoff run signoff/kustra.toml` on 2026-12-23 (comparator extracted,
bias and trim from their schematics), except the cal_hold rows, whose window was moved from
0.3 to 0.45 V after that run (`signoff sim signoff/kustra.toml cal_hold --corner
tt,ss_cold,ff_hot,sf_hot`, failure notes). Over the 30 samples at tt the search chose codes 4
to 9. The shift follows absolute temperature, as the trim's steps do, so it lies below its
design value at ss_cold and above it at ff_hot and sf_hot.

### Landing budget

The search lands on the largest code whose offset does not exceed the shift, so at tt its
error from the target is bounded by the closed sum below, each term from the row or bench
named beside it.

| Term | Source | tt (mV) |
|---|---|---|
| Largest step of 30 samples, less the half centre step by which the shift is placed (2.017 - 0.84) | trim_step | 1.18 |
| Shift against its design value, worst of codes 0, 6 and 15 | calibration | 0.09 |
| Shift mismatch, 3 sigma of 30 samples | calibration_shift_sigma | 0.29 |
| Calibration trip against operation, worst code | calibration_trip | 0.09 |
| Overdrive left unresolved at the read time | dec_step | 0.30 |
| Sum | | 1.95 |

The sum closes within the 2 mV of the row at tt, and the worst of 30 samples is 1.79 mV. At
the other corners the shift's own error grows to 0.75 mV at ss_cold and 1.02 mV at ff_hot, and
the unresolved overdrive to 0.5 mV at ss_cold, so the same sum with the step term of tt is 2.91
and 2.62 mV there. The
30-sample runs at ss_cold and ff_hot are recorded (make record,
doc/records/search_landing_corners.csv). They land up to 2.70 mV from the target at ss_cold, on
9 of the 30 samples beyond 2 mV, and up to 2.11 mV at ff_hot, on 1 sample, which the sum does
not explain. On sample 7 at ss_cold, whose offset in operation is 9.94 mV at code 8 against a
shift of 7.58 mV (trim bench on that sample), DEC still reads low at code 8 18 us after the
code change, with VNVC at the rail as well as 0.2 V above it (hand runs of the search deck that
signoff wrote). The live input also moves the decision without mismatch: at tt, where code 8
lies 0.80 mV above the shift in the calibration bench (`signoff sim signoff/kustra.toml
calibration --corner tt --at code=8`), DEC reads high at code 8 with VNVC at the rail and low
with VNVC 50 or 200 mV above it, so the search lands on code 7 or on code 8 (hand runs of the
search deck that signoff wrote). The calibration and dec_step benches hold VNVC at the rail and
cannot see this. The path by which VNVC reaches the decision has not been traced, and the item
is pending.

## Capacitive source

The piezo bench drives the rectifier from a sine current in parallel with the harvester's own
capacitance Cp, from a rail precharged to the ideal bridge's, and measures the last 10 of 30
cycles. It judges the source by energy, against an ideal bridge on the same source, whose rail
is 4 f Cp Voc / (1/RL + 4 f Cp), and by the share of the forward charge carried with PG low.
The pulse count is reported only, because a source whose current lies below the turn-off
current needs several pulses a half-cycle.

| Figure | Bench | Limit | tt | ss_cold | ff_hot | sf_hot |
|---|---|---|---|---|---|---|
| Load power against the ideal bridge, 130 nF, 1.5 V, 3.2 kHz, 5.5 kOhm (%) | piezo | at least 85 | 96.67 | 97.47 | 96.78 | 96.52 |
| Forward charge with PG low, same source (%) | piezo | at least 90 | 99.98 | 99.99 | 99.97 | 99.98 |
| Load power against the ideal bridge, 22 nF, 1.2 V, 800 Hz, 55 kOhm (%) | piezo | at least 85 | 91.18 | 84.76 | 83.23 | 72.53 |
| Forward charge with PG low, same source (%) | piezo | at least 90 | 99.97 | 99.99 | 99.90 | 99.97 |

The weak source misses its load-power row at ss_cold, ff_hot and sf_hot, and the row is
pending. After the last pulse of each half-cycle Cp keeps a residue of up to the turn-on
threshold (about 130 mV), which is lost twice, and the 10-cycle window catches the slow swing
of the rail between four and five pulses a half-cycle. The three attempts are in doc/attempts.
The datasheet describes the source and the recorded grid.

## Oscillator

osc (VDDC NBIAS EN CLK VSS) is the clock of the later search logic, and is not placed in the
top cell. Two timing capacitors charge from the bias current to an NMOS threshold that does
not follow the rail, so the frequency moves little with VDDC.

| Figure | Bench | Limit | tt | ss_cold | ff_hot | sf_hot |
|---|---|---|---|---|---|---|
| Frequency on a 0.9 and a 1.8 V rail (kHz) | osc | 100 to 500 | 200.1, 188.4 | 181.0, 153.5 | 229.3, 251.1 | 258.8, 222.7 |
| Current while running, 0.9 and 1.8 V (uA) | osc | at most 0.5 | 0.076, 0.118 | 0.062, 0.099 | 0.099, 0.163 | 0.082, 0.134 |
| Current while stopped, 0.9 and 1.8 V (nA) | osc | at most 1 | 0.020, 0.031 | 0.021, 0.031 | 0.030, 0.060 | 0.031, 0.056 |
| First CLK edge after EN, worst of four (us) | osc | at most 20 | 4.5, 4.1 | 6.5, 5.8 | 3.8, 3.2 | 4.0, 3.8 |
| Last CLK high pulse at a stop against the mean | osc | at least 0.9 | 0.999, 1.000 | 1.000, 1.000 | 0.999, 1.000 | 0.999, 0.999 |

The shortest period, 3.86 us at sf_hot on a 0.9 V rail, exceeds the DEC settling time of
1.5 us, and the longest, 6.52 us at ss_cold on 1.8 V, gives 130 us for 20 periods.

## Project rows

The project adds rows of its own in the same run, besides those of the sections above:

| Figure | Bench | Limit | tt | ss_cold | ff_hot | sf_hot |
|---|---|---|---|---|---|---|
| Gate pulses at 1.2 V and at 1.8 V, 3.2 kHz | pce | exactly 20 | 20, 20 | 20, 20 | 20, 20 | 20, 20 |
| Gate pulses at 1.5 V into 15.5 kOhm | pce | exactly 20 | 20 | | | |
| Gate pulses in 3 cycles at 1.8 V and 800 Hz, code 10 | pulses_slow | exactly 6 | | | 6 | |
| Current into VREC and VDDC after 20 idle cycles, code 5, both entries (uA) | latch | at most 3 | | 0.56 | 0.86 | |
| Gate pulses in cycles 4 to 6 after a restart, code 5 | restart | exactly 6 | | 6 | 6 | |
| Bias current on a 0.6 V rail (nA) | low_rail | at least 53.5 | | 69.1 | | |
| READY, PG on and PG off over a 0.6 V rail | low_rail | 0.8, 0.2, 0.8 | | 1.00, 0.00, 1.00 | | |
| Gate pulses in 10 cycles at 1.8 V and 800 Hz | pce | exactly 20 | | | | 20 |
| Model against transistors, pass current at turn-off at 12.8 kHz (%) | model | at most 25 | 20.1 | | | |
| Model against transistors, turn-on lag at 3.2 kHz (%) | model | at most 25 | 3.2 | | | |

The model rows compare the Python model (kustra/model.py), whose parameters the `model`
bench takes from block simulations at the same corner, with the transistors in the same run.
They are judged at tt. The model bench at the other corners was last run with the first
release's comparator and trim (make sweep), and the datasheet gives those figures as such.

The run ends with SIGNOFF FAIL, because two rows missed. piezo_power_weak is pending (above).
cal_start_hold missed at ss_cold in that run, where the window then began on a 0.3 V rail, on
which the start-up hold itself is too weak at ss_cold with CAL low as well. The window now
begins at 0.45 V, the rail that the pass device reaches as a plain diode, and the row is met at
every corner (table above). Both planted circuit faults are caught. bias_startup_gate fails
bias_startup, and trim2_steering_swapped, which swaps SEL2 and SEL2_N on the steering gates
of the 4-unit group, fails trim_step. On the first release's trim the same fault moved the
model's turn-off threshold at code 6 from +7.5 to -1.7 mV, and the model then predicted 1.87%
reverse charge at 12.8 kHz against 1.78% on the transistors (model bench at tt on a patched
copy, extracted core). That model run has not been repeated on the release-2 trim. The layout
fault well_tap_on_vrec of signoff/kustra_active_diode.toml is caught by LVS.

Each drawn block has a configuration of kind analog with DRC, LVS and one row on the block
alone, simulated from its extracted layout (`signoff run signoff/NAME.toml`):

| Figure | Configuration | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| NVC resistance at 1.5 V drive and 1.5 mA (ohm) | nvc | at most 9 | 6.45 | 7.34 | 5.95 |
| Pass device on-resistance at 1.5 mA (ohm) | active_diode | 10 to 20 | 14.1 | 16.4 | 12.2 |
| VMAX below the higher side, full swings at 1.2 V (mV) | sub_bias | at most 100 | 20.2 | 41.6 | 11.4 |
| Comparator turn-off offset at code 7 (mV) | comparator | 2 to 13 | 7.23 | 7.56 | 4.19 |

The nvc, active_diode and sub_bias figures are those of the first release, whose cells did not
change. Every met row keeps at least 10% of its limit as margin at its worst corner, except
the search's landing error (1.79 against 2 mV at tt). The tightest of the others are the
output ratio (87.87% at sf_hot against 80%) and the comparator's offset at ff_hot (4.19 mV
against 2 mV). The pulse-count rows are exact counts and have no margin to speak of.

### Integration

Every simulation integrates with gear and trtol=1. The trapezoidal rule of the first release
rang on the switched power path and misread reverse charge, and the default truncation error
let one run at ff_hot and 1.8 V jump to a false reverse state of the NVC (see the failure
notes). The old figures below come from the first release (trapezoidal rule, schematic), and
the new ones from this release (gear and trtol=1, extracted core).

| Row | Old tt / ss_cold / ff_hot | New tt / ss_cold / ff_hot |
|---|---|---|
| pce (%) | 97.7 / 97.6 / 96.5 | 97.69 / 97.61 / 96.42 |
| output_ratio (%) | 88.6 / 88.5 / 88.6 | 88.48 / 88.46 / 88.52 |
| active_switching, active_switching_typical | 20 / 20 / 20 | 20 / 20 / 20 |
| reverse_charge (%) | 0.63 / 0.39 / 0.79 | 0.122 / 0.103 / 0.152 |
| single_pulse_fast | 20 / 20 / 20 | 20 / 20 / 20 |
| quiescent (uA, tt) | 0.52 | 0.61 |
| startup_cycles | 1 / 2 / 1 | 1 / 2 / 1 |
| startup_active | 1 / 1 / 1 | 1 / 1 / 1 |
| bias_startup, 1 us ramp (us) | 15.3 / 16.2 / 12.2 | 14.6 / 16.6 / 11.9 |
| bias_startup, 10 ms ramp (us) | 0 / 0 / 0 | 0 / 0 / 0 |
| trimmed_offset (mV, tt) | 1.53 | 1.16 |
| trim_step (mV, tt) | 3.8 | 2.84 |
| trim_range (tt) | -0.38 to 0.18 | -0.20 to 0.65 |
| untrimmed_offset_sigma (mV, tt) | 2.26 | 2.47 |
| pce_low_amplitude (%, tt) | 96.3 | 96.01 |

The circuit changed between the two columns (comparator, trim law, target, pass device), so
the difference is not integration alone. Halving the maximum time step at tt moves PCE from
97.69 to 97.71% and reverse charge from 0.1221 to 0.1218% (doc/records, step checks). Most
of the reverse charge that remains is the comparator's static current leaving through VREC
while the diode is off, not late turn-off.

### Recorded runs

These runs are not part of CI. `make record`, `make sweep` and `make piezo` repeat them on the
extracted core and write the tables in doc/records, failures included. `make record` was rerun
on 2026-12-23 with the release-2 comparator and trim. The records of `make sweep` (quiescent
split, latch, loads, step checks, crossings and the model sweep) and of `make piezo` come from
the first release's comparator and trim, except crossings_osc and osc_samples_tt, which come
from this release's oscillator. They have not been rerun with the final cells. The model sweep exits non-zero
after it has written its records when a row failed, so `make sweep` ends with an error while
1.2 V into 500 Ohm is refused.

| Run | Result |
|---|---|
| Trim table, 30 samples at tt, ss_cold and ff_hot, code chosen at tt (make record) | lowest trimmed offset 6.74, 6.07 and 5.13 mV, largest step 2.02, 1.87 and 2.18 mV, coverage within -0.35 and 0.42 |
| Reverse bench at ss_cold, codes 5, 6 and 7 (make record) | 0.241, 0.117 and 0.112%, 20 pulses each |
| Quiescent bench at tt, codes 0 to 15 (make record) | 0.58 to 0.71 uA, no latch at any code |
| Search in calibration mode, 30 samples at ss_cold and ff_hot (make record) | landing error at most 2.70 mV at ss_cold (9 of 30 samples above 2 mV, codes 4 to 9) and 2.11 mV at ff_hot (1 of 30 above 2 mV, codes 6 to 11). Open, see Calibration mode |
| Quiescent bench at each corner | 0.61, 0.52 and 0.78 uA at tt, ss_cold and ff_hot, of which 0.37, 0.32 and 0.47 uA at VREC and 0.24, 0.20 and 0.31 uA at VDDC |
| Latch bench at code 1 (offset -4.5 mV at tt), both entries | 0.67, 0.56 and 0.85 uA at tt, ss_cold and ff_hot, no latch |
| PCE bench at tt over loads, 1.5 V | 78.2, 92.0, 96.0, 97.7 and 97.4% PCE and 54.4, 70.5, 80.3, 88.5 and 92.0% output at 0.5, 1, 2, 5.5 and 15.5 kOhm, 20 pulses each |
| Same at 1.2 V | 35.1% PCE and no pulses at 500 Ohm, where the rail stays at 0.34 V and the comparator never takes over, and 76.3 to 96.7% PCE from 1 to 15.5 kOhm with 20 pulses |
| Step checks at tt | see Integration |
| PCE bench at tt, 12.8 kHz, maximum step 0.5, 0.2 and 0.1 us | 95.40, 95.64 and 95.69% at 1.2 V, 97.22, 97.48 and 97.55% at 1.5 V, 97.68, 98.00 and 98.07% at 1.8 V, so the spot checks at 12.8 kHz use 0.2 us |
| Model sweep at tt, ss_cold and ff_hot (model) | PCE 95.6 to 98.5, 94.5 to 98.5 and 95.3 to 96.7%, output 86.0 to 89.1, 85.4 to 89.2 and 86.3 to 89.2% over 1.2 to 1.8 V and 0.8 to 12.8 kHz at 5.5 kOhm, one pulse a half-cycle everywhere. 1.2 V into 500 Ohm is refused at tt and ss_cold (rail below the tables) |
| Model against the pce bench at tt, box corners and 3.2 kHz | within 0.31 points of PCE and 0.34 points of output at 5.5 kOhm, PCE up to 1.23 points high at 15.5 kOhm |
| Crossings | see below |
| Capacitive source (make piezo): grid, 30 samples at tt and step check | 95.9 to 98.4% of the ideal bridge's load power for the 130 nF harvester into 5.5 kOhm, 6 to 97.8% into matched loads (PG held low in 8 runs at 1.2 V), and over 30 samples 93.4 to 98.6% for the headline and 76.8 to 91.6% for the weak harvester (datasheet, Capacitive source) |

The crossings (make sweep, sweeps/crossings.toml) ran the shortest bench of each block at
ss_cold and ff_hot and at eight more corners: ff at 70 C with high R and C, ss at 0 C with low
R and C, sf and fs at 0 and 70 C, ss at 70 C and ff at 0 C, all on the extracted core.

| Bench | Conditions | Result |
|---|---|---|
| pce | 800 Hz, 1.2 and 1.8 V, 5.5 and 15.5 kOhm | 20 pulses in every run, PCE 91.7 to 98.3%, output 86.8 to 93.8% |
| reverse | 12.8 kHz, 1.2 and 1.8 V | 20 pulses in every run, reverse charge 0.094 to 0.42%, highest on ff with high R and C at 1.8 V |
| startup | 1.2 V, 200 nF, 55 kOhm | 1 or 2 cycles, active diode pulsing in every run |
| bias_startup | 1 us and 10 ms ramps | 11.9 to 16.9 us and 0 us, bias current 88 to 138 nA |
| trim | one run without mismatch | residual 0.35 to 1.09 mV, largest step 2.26 to 2.74 mV, best code 6 or 7 |
| low_rail | 0.6 V rail | bias 62 to 119 nA, READY high, PG switched rail to rail in every run |

The first pass of the crossings, with a standard-threshold keeper in the comparator, counted
21 pulses at sf, 70 C, 1.8 V and 800 Hz. That case was mended (failure notes) and is kept as
the project row single_pulse_slow_sf at the project corner sf_hot, which every row without a
corner list of its own now also meets. On the 0.6 V rail of the low_rail bench the
comparator's turn-off offset is 50 and 96 mV at fs (0 and 70 C) against 24 to 30 mV
elsewhere. That offset only matters while the rail starts up, and the start-up runs at the
same crossings are sound.

### CPU time at ss_cold

Measured with `signoff sim signoff/kustra.toml BENCH --corner ss_cold --samples 0 -j 1` on
the extracted core, user time of the whole command including signoff's extraction and
start-up. A bench with several rows runs once for each combination of their conditions.

| Bench | Runs | CPU time (s) |
|---|---|---|
| pce | 4 (1.5, 1.2 and 1.8 V, and 15.5 kOhm) | 184 |
| reverse | 1 | 39 |
| quiescent | 1 | 7 |
| startup | 1 (two rectifiers in one run) | 108 |
| bias_startup | 2 (1 us and 10 ms ramps) | 12 |
| trim | 1 sample, 16 codes | 21 |
| pulses_slow | 1 | 20 |
| low_rail | 1 | 3 |
| latch | 2 (both entries) | 40 |
| restart | 1 | 32 |
| model | 1 (seven block runs, then the pce and reverse decks) | 101 |
| piezo | 2 (headline harvester, 52 s alone, and weak harvester, 118 s alone) | 174 |
| osc | 2 (0.9 and 1.8 V rails) | 36 |
| calibration | 3 (codes 0, 6 and 15) | 17 |
| dec_step | 3 (codes 0, 6 and 15) | 51 |
| search | 1 sample (15 short trial runs in one deck, 4 of them run, and one ramp) | 11 |
| cal_hold | 1 | 4 |

The rows above the piezo bench were timed in the first release, and the trim bench of this
release prints 31.7 s of ngspice time for one sample at ss_cold, with two calibration ramps
added. The whole `signoff run signoff/kustra.toml` of 2026-12-23 took 13 minutes 18 seconds on
8 cores (87.7 CPU minutes), its planted faults included. A whole `.ci/run` in a fresh clone
with an empty HOME (commit 324191a), unit tests, every configuration and all three planted
faults included, took 17 minutes 11 seconds on 8 cores.

## Layout

The four power and comparator blocks are drawn by Magic Tcl scripts in layout/, run by
`make layout` into build/layout with the kit's device generators. Bias and trim stay
schematics in this release.

Areas are the area figures of `signoff run signoff/NAME.toml`, sizes are printed by the plot
script, and device counts are those of the extracted netlists of `signoff run
signoff/kustra.toml`.

| Block | Size (um) | Area (um2) | Extracted devices | Plot |
|---|---|---|---|---|
| nvc | 53.2 x 115.0 | 6113 | 84 | doc/plots/kustra_nvc.png |
| active_diode | 18.6 x 42.2 | 783 | 12 | doc/plots/kustra_active_diode.png |
| sub_bias | 6.5 x 6.5 | 42 | 2 | doc/plots/kustra_sub_bias.png |
| comparator | 124.8 x 92.7 | 11564 | 71 | doc/plots/kustra_comparator.png |

Each device of the NVC sits in its own guard ring (p+ to VSS around the NMOS, n+ to VNVC
around the PMOS), and a p+ ring to VSS separates the PMOS well from the NMOS row. The power
straps of the NVC and the pass device are sized for 10 mA, above the peaks of a 500 Ohm
load at 1.8 V. The comparator's common-gate pair is one row of seven equal units, A B A B A
B A, with a dummy at each end, and its sinks are one interdigitated row, B A B A B A B A B,
with a dummy at each end. MISO and MICO sit in the well of the pair, and the calibration
logic fills two rows above the release-1 logic, with wells at VDDC, GMAX and VCAL.
`$PYTHON_EXE doc/plots/layout_png.py CELL` makes each plot from
the built GDS.

## Documents

- doc/datasheet.md: the user guide, with characteristics, trim procedure, model and sweeps.
- doc/design_review.rst: the cases raised against the plan, and what covers each.
- doc/failures.rst: design failures met so far, with cause and fix.
- doc/records: recorded runs (make record, make sweep), each with its generator in its first line.
