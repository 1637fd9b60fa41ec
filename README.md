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
| pce | PCE at 1.5 V, 3.2 kHz, 5.5 kOhm, 2 uF (%) | pce | extracted core | at least 70 | 97.56 | 97.48 | 96.28 | 97.38 |
| output_ratio | Output over input amplitude (%) | pce | extracted core | at least 80 | 88.06 | 88.07 | 88.07 | 87.84 |
| active_switching | Gate pulses in 10 cycles at 3.2 kHz | pce | extracted core | exactly 20 | 20 | 20 | 20 | 20 |
| reverse_charge | Reverse over forward charge at 12.8 kHz (%) | reverse | extracted core | at most 3 | 0.134 | 0.112 | 0.169 | 0.138 |
| single_pulse_fast | Gate pulses in 10 cycles at 12.8 kHz | reverse | extracted core | exactly 20 | 20 | 20 | 20 | 20 |
| quiescent | Quiescent current at 1.3 V, input idle, code 7 (uA) | quiescent | extracted core | at most 3 | 0.65 | | | |
| startup_cycles | Start-up cycles to 80% at 1.2 V, 200 nF, 55 kOhm | startup | extracted core | at most 20 | 1 | 2 | 1 | 1 |
| startup_active | Active diode pulsing in the crossing cycle (1 = yes) | startup | extracted core | 1 | 1 | 1 | 1 | 1 |
| bias_startup | Bias settling after a 1 us ramp (us) | bias_startup | extracted core | at most 100 | 19.8 | 21.6 | 16.4 | 19.4 |
| bias_startup | Bias settling after a 10 ms ramp (us) | bias_startup | extracted core | at most 100 | 0 | 0 | 0 | 0 |
| trimmed_offset | Trimmed offset from target, worst of 30 samples (mV) | trim | extracted core | at most 2 | 0.80 | | | |
| trim_step | Largest trim step, worst of 30 samples (mV) | trim | extracted core | at most 4 | 2.01 | | | |
| trim_range | Trim coverage, mean minus and plus 3 sigma | trim | extracted core | within -1 and 1 | -0.37 to 0.61 | | | |
| untrimmed_offset_sigma | Untrimmed offset, one sigma (mV) | trim | extracted core | reported | 2.04 | | | |
| pce_low_amplitude | PCE at 1.2 V, 3.2 kHz (%, stretch) | pce | extracted core | at least 85 | 95.76 | | | |
| model_agreement | Model PCE against transistors (points) | model | model and extracted core | at most 3 | 0.17 | | | |

The figures come from `signoff run signoff/kustra.toml` of 2026-12-23 (commit d17de42) on the extracted core.
That run met every row of the specification. Its only misses were the project rows of the
weak capacitive source at sf_hot, which is pending (Capacitive source).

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
a later release puts into logic. Set a code other than 7 only where the trim bench chose it for
that part, because high codes chatter at 800 Hz into a light load. The datasheet,
doc/datasheet.md, gives the procedure step by step.

## Calibration mode and the trim search

While CAL and READY are high, the comparator holds PG high, cuts its sense input from VNVC and
ties it to VCAL through copies of the switches of the operating path, and gives its decision
on DEC, high when the code's offset exceeds the shift. The sense input is cut by a T switch:
MISOA and MISOB sit in series between SN and SB, their middle node is held on VREC by MTI
while CAL is high, and both gates are driven from VDDC. Whatever the outer half passes while
VNVC swings with the harvester, from about 0 V to 0.5 V above the rail, flows into VREC, and
the inner half never has more than a few millivolts across it. The VCAL path holds the same
devices (MICOA, MICOB and MTC, the last kept off so that SB sees one load in both modes). A
group of 5 trim units sits on ITB while the trim's CAL is low and moves to ITA while it is
high, which sets the shift at five trim steps, half a centre step above the target (design
value 8.34 mV at tt). With READY low CAL does nothing. The top cell kustra ties CAL low, VCAL
to VREC and the CODE inputs to code 7, and AUTO must be tied low.

### Code contract

The search logic of a later release keeps this sequence, counted in edges of its clock CLK
from the edge on which CAL rises. A trial bit is kept while DEC reads low.

| Edge | Action |
|---|---|
| 0 | CAL rises together with the first trial code 8 on CODE0 to CODE3 |
| 8 (W) | The first of two synchroniser flops samples trial 1's DEC |
| 10 | Bit 3 is kept or dropped, and trial 2's code appears on CODE |
| 12, 16, 20 | The first flop samples trials 2, 3 and 4, two periods after each code change |
| 14, 18 | Trials 3 and 4 begin, k = 4 periods after the previous one |
| 22 | DONE rises, CAL falls and CODE carries the result |

CAL rises at the logic's latency after a turn-on of the pass device, taken as 3 clock periods
(the oscillator's start and the start flag's synchroniser). While CAL is high CODE carries the
trial code, while CAL and DONE are low it carries the nominal code, and after DONE the result
until READY falls. W = 8 periods is 30.9 us at the fastest clock (258.8 kHz, sf_hot, 0.9 V
rail, row osc_frequency of the run named under the tables below), against at most 14.0 us that DEC needs to leave conduction (dec_conduction_settling).
Two periods, at least 7.7 us, cover the slowest step within calibration mode, 3.4 us for a
0.05 mV step (ss_cold, code 15). The whole search takes 22 periods, 143 us at the slowest
clock (153.5 kHz, ss_cold, 1.8 V rail).

### Search bench

The search bench (kustra/search.py) replays this sequence on the transistors. A floating
harvester at the corner's amplitude and 12.8 kHz drives the NVC through 100 ohm, with the pass
device and the substrate-bias pair as on chip, and the rail is held at 0.88 x the amplitude,
the headline bench's rail. On the calibration bench's 0.9 x the amplitude (1.35 V) the NVC
rises only about 140 mV above the rail at 12.8 kHz at tt, short of the turn-on threshold, so
no turn-on would start a search. After one harvester cycle the bench finds a turn-on, raises
CAL with code 8 three periods later and steps CODE at the contract's edges at the corner's
fastest clock. Each trial is a transient from the start that replays the trials already
decided, and DEC, which drives a sky130_fd_sc_hd__inv_1 and 20 fF, is read where the first
flop samples it. CAL and CODE are driven through 1 kOhm with 2 ns edges. The bench then
measures the offset in operation at the chosen code, and the long-settled calibration trips
(group on, VCAL down and up at 0.02 mV/us) at the chosen code and the next code up. The
search rule requires the first below the rail and the second above it, so a sample whose
trips say otherwise by more than 0.05 mV, the overdrive that DEC resolves by the read time,
counts as a disagreement.
Code 0 is checked against code 1 alone, and code 15 against itself.

At 12.8 kHz a conduction on this rail lasts about 6.4 us at tt (search bench at tt without
mismatch, extracted core), so CAL rises after the pass device has turned off. At 800 Hz it rises within the conduction (search bench at `--at
freq=800`, recorded). The step from conduction itself is the row dec_conduction_settling, at
every corner.

| Figure | Bench | Limit | tt | ss_cold | ff_hot | sf_hot |
|---|---|---|---|---|---|---|
| Calibration trip against turn-off offset, codes 0, 6 and 15, worst (mV) | calibration | at most 0.3 | 0.082 | 0.272 | 0.051 | 0.207 |
| The same at code 7, worst of 30 samples (mV) | calibration | at most 0.2 at tt | 0.168 | 0.305 | 0.171 | |
| Shift at codes 0, 6 and 15 (mV), design value 8.34 at tt | calibration | reported | 8.27 to 8.44 | 7.61 to 7.74 | 9.20 to 9.41 | 8.82 to 8.99 |
| Shift, one sigma of 30 samples (mV) | trim | at most 0.2 | 0.096 | | | |
| DEC on the wrong side during a live harvester cycle, 800 Hz and 12.8 kHz, codes 0, 7 and 15 | cal_live | 0 | 0 | 0 | 0 | 0 |
| DEC settling after 0.5 mV steps and code steps, codes 0, 6 and 15, worst (us) | dec_step | at most 1.5 | 0.95 | 1.28 | 0.77 | 0.97 |
| DEC settling after 0.05 mV steps, worst code (us) | dec_step | reported | 1.69 | 3.41 | 1.08 | 1.89 |
| DEC settling from conduction, codes 0, 8 and 15, worst (us) | dec_step | at most 20 | 10.6 | 7.3 | 14.0 | 11.8 |
| Landing error of the search, worst of 30 samples (mV) | search | at most 2 | 1.173 | 1.756 | 1.544 | |
| Samples whose static trips disagree with the search | search | 0 | 0 | 0 | 0 | |
| PG over the rail from 0.45 V until READY, CAL high from power-up | cal_hold | at most 0.2 | 0.0001 | 0.0003 | 0.0002 | 0.00004 |
| PG over the rail after READY, CAL high | cal_hold | at least 0.8 | 0.999 | 0.999 | 0.999 | 0.999 |

The figures come from `signoff run signoff/kustra.toml` of 2026-12-23 (commit d17de42) (comparator extracted,
bias and trim from their schematics). The 30-sample figures at ss_cold and ff_hot are
recorded by `make record` (doc/records/calibration_samples_corners.csv and
doc/records/search_landing_corners.csv) on the same cells. Over the 30 samples at tt the
search chose codes 5 to 9. The shift follows absolute temperature, as the trim's steps do, so
it lies below its design value at ss_cold and above it at ff_hot and sf_hot.

### Landing budget

The search lands on the largest code whose offset does not exceed the shift, so its error
from the target is bounded by a closed sum. Each term below comes from a run at that corner,
except the shift's mismatch, which is measured at tt alone and used at every corner, and the
step term at ss_cold and ff_hot, which comes from the trim table of `make record`
(doc/records/trim_corners.csv, 30 samples, recorded on the comparator before the T switch,
whose trim law it does not touch).

| Term | Source | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|---|
| Largest step of 30 samples, less the half centre step by which the shift is placed | trim_step, trim table | 2.01 - 0.84 = 1.17 | 1.87 - 0.84 = 1.03 | 2.18 - 0.84 = 1.34 |
| Shift against its design value, worst of codes 0, 6 and 15 | calibration | 0.10 | 0.73 | 1.07 |
| Shift mismatch, 3 sigma of 30 samples | calibration_shift_sigma | 0.29 | 0.29 | 0.29 |
| Calibration against operation, worst of 30 samples at code 7 | calibration_trip_samples | 0.17 | 0.31 | 0.17 |
| Overdrive left unresolved at the read time (0.05 mV settles in at most 3.4 us) | dec_step | 0.05 | 0.05 | 0.05 |
| Sum | | 1.78 | 2.41 | 2.92 |

The sum closes within 2 mV at tt. At ss_cold it exceeds 2 mV by 0.41 mV and at ff_hot by
0.92 mV, so 2 mV is not held there by design. The shift is five trim units in weak inversion
and follows absolute temperature, while the target does not move, so it sits 0.73 mV low at
0 C and 1.07 mV high at 70 C, and calibration against operation under mismatch is also
widest at ss_cold. The recorded searches land closer than the sum, at most 1.756 mV from the target at ss_cold
and 1.544 mV at ff_hot over 30 samples (make record), and every sample agrees with its static
trips, so the sum is a bound rather than an expected error.

## Capacitive source

The piezo bench drives the rectifier from a sine current in parallel with the harvester's own
capacitance Cp and judges the settled state. Three short runs of 5 cycles from precharged
rails give the net charge into the storage capacitor, and the rail is interpolated to where
it is zero. The measured run starts from that rail, and its window runs from the first
half-cycle in which the pulse count steps up to the last, so that it holds whole beats of the
count (every whole cycle where the count does not change). Post gives no figure where the rail
moves by more than 0.5 % of the window's forward charge. The source is judged by energy,
against an ideal bridge on the same source, whose rail is 4 f Cp Voc / (1/RL + 4 f Cp), and by
the share of the forward charge carried with PG low. The pulse count is reported only,
because a source whose current lies below the turn-off current needs several pulses a
half-cycle. The headline harvester's measured run is 20 cycles, the weak harvester's 100.

| Figure | Bench | Limit | tt | ss_cold | ff_hot | sf_hot |
|---|---|---|---|---|---|---|
| Load power against the ideal bridge, 130 nF, 1.5 V, 3.2 kHz, 5.5 kOhm (%) | piezo | at least 85 | 96.27 | 97.12 | 96.40 | 96.05 |
| Forward charge with PG low, same source (%) | piezo | at least 90 | 99.98 | 99.98 | 99.97 | 99.97 |
| Settled rail, same source (V), ideal bridge 1.352 V | piezo | reported | 1.329 | 1.334 | 1.330 | 1.328 |
| Load power against the ideal bridge, 22 nF, 1.2 V, 800 Hz, 55 kOhm (%) | piezo | at least 85 | 92.16 | 89.38 | 91.40 | no figure |
| Forward charge with PG low, same source (%) | piezo | at least 90 | 99.97 | 99.99 | 99.90 | no figure |
| Settled rail, same source (V), ideal bridge 0.954 V | piezo | reported | 0.915 | 0.905 | 0.911 | |
| Pulses a half-cycle, same source | piezo | reported | 4 | 3 | 4 | 3, then 4 |
| Residue on Cp, share of the rail's deficit, same source (%) | piezo | reported | 76 | 86 | 59 | |

The figures come from `signoff run signoff/kustra.toml` of 2026-12-23 (commit d17de42) on the
extracted core. On its settled rail the weak harvester meets 85 % at tt, ss_cold and ff_hot.
Its earlier 10-cycle figures read one phase of a slow relaxation (doc/attempts). At sf_hot the
measured run starts in the 3-pulse state with Cp discharged, falls from 0.940 to 0.883 V over
26 cycles, steps once to 4 pulses and climbs to 0.927 V by cycle 100, so it holds no whole beat
and the bench gives no figure. The two weak-source rows are pending there. Most of what the
weak harvester loses is the residue that Cp keeps above the rail after the last pulse of each
half-cycle, up to the turn-on threshold. The weak point costs about 620 s of CPU at ss_cold,
over the budget of a transient bench, because the short balance runs misjudge this soft source
and the measured run must be long to pass its drift check (pending). The datasheet describes
the source and the recorded grid, which was last run with the 10-cycle window.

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
| Model against transistors, pass current at turn-off at 12.8 kHz (%) | model | at most 25 | 22.6 | | | |
| Model against transistors, turn-on lag at 3.2 kHz (%) | model | at most 25 | 3.9 | | | |

The model rows compare the Python model (kustra/model.py), whose parameters the `model`
bench takes from block simulations at the same corner, with the transistors in the same run.
They are judged at tt. The model bench at the other corners was last run with the first
release's comparator and trim (make sweep), and the datasheet gives those figures as such.

The run ends with SIGNOFF OPEN, because the weak capacitive source gave no figure at sf_hot,
where its settled run held no whole beat (Capacitive source), and both of its rows are on the
pending list. Both planted circuit faults
are caught. bias_startup_gate fails bias_startup, and trim2_steering_swapped, which swaps
SEL2 and SEL2_N on the steering gates of the 4-unit group, fails trim_step. On the first
release's trim the same fault moved the model's turn-off threshold at code 6 from +7.5 to
-1.7 mV, and the model then predicted 1.87% reverse charge at 12.8 kHz against 1.78% on the
transistors (model bench at tt on a patched copy, extracted core). That model run has not
been repeated on the release-2 trim. The layout fault well_tap_on_vrec of
signoff/kustra_active_diode.toml is caught by LVS.

Each drawn block has a configuration of kind analog with DRC, LVS and one row on the block
alone, simulated from its extracted layout (`signoff run signoff/NAME.toml`):

| Figure | Configuration | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| NVC resistance at 1.5 V drive and 1.5 mA (ohm) | kustra_nvc | at most 9 | 6.45 | 7.34 | 5.95 |
| Pass device on-resistance at 1.5 mA (ohm) | kustra_active_diode | 10 to 20 | 14.1 | 16.4 | 12.2 |
| VMAX below the higher side, full swings at 1.2 V (mV) | kustra_sub_bias | at most 100 | 20.2 | 41.6 | 11.4 |
| Comparator turn-off offset at code 7 (mV) | kustra_comparator | 2 to 13 | 6.56 | 7.89 | 4.59 |

The nvc, active_diode and sub_bias figures are those of the first release, whose cells did not
change, and the comparator's come from `signoff run signoff/kustra_comparator.toml` on the
repaired comparator (SIGNOFF PASS). Every met row keeps at least 10% of its limit as margin at
its worst corner, except calibration_trip (0.272 against 0.3 mV at ss_cold, code 15) and
calibration_trip_samples (0.168 against 0.2 mV at tt). The tightest of the others are the
output ratio (87.84% at sf_hot against 80%) and the comparator's offset at ff_hot (4.59 mV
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
extracted core and write the tables in doc/records, failures included. The search and
calibration records of `make record` come from the repaired comparator with the T switch. Its
trim table, reverse codes and quiescent codes come from the comparator before the T switch,
which changes neither the trim law nor the current drawn while CAL is low. The records of
`make sweep` (quiescent split, latch, loads, step checks, crossings and the model sweep) and of
`make piezo` come from the first release's comparator and trim, except crossings_osc and
osc_samples_tt, which come from this release's oscillator. They have not been rerun with the
final cells. The model sweep exits non-zero
after it has written its records when a row failed, so `make sweep` ends with an error while
1.2 V into 500 Ohm is refused.

| Run | Result |
|---|---|
| Trim table, 30 samples at tt, ss_cold and ff_hot, code chosen at tt (make record) | lowest trimmed offset 6.74, 6.07 and 5.13 mV, largest step 2.02, 1.87 and 2.18 mV, coverage within -0.35 and 0.42 |
| Reverse bench at ss_cold, codes 5, 6 and 7 (make record) | 0.241, 0.117 and 0.112%, 20 pulses each |
| Quiescent bench at tt, codes 0 to 15 (make record) | 0.58 to 0.71 uA, no latch at any code |
| Replayed search, 30 samples at ss_cold and ff_hot (make record, doc/records/search_landing_corners.csv) | landing error at most 1.756 mV at ss_cold (codes 4 to 9) and 1.544 mV at ff_hot (codes 6 to 9), no disagreement with the static trips |
| Replayed search at 800 Hz, tt, ss_cold and ff_hot, no mismatch (make record, doc/records/search_800hz.csv) | codes 7, 6 and 8, landing error 0.492, 1.572 and 1.111 mV, no disagreement |
| Calibration against operation, code 7, 30 samples at ss_cold and ff_hot (make record, doc/records/calibration_samples_corners.csv) | worst 0.305 and 0.171 mV |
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
| piezo | 2 (headline harvester, about 80 s, and weak harvester, about 620 s, on the settled rail) | about 700 |
| osc | 2 (0.9 and 1.8 V rails) | 36 |
| calibration | 3 (codes 0, 6 and 15), and 30 samples at tt at code 7 | 17 a run of three codes |
| dec_step | 4 (codes 0, 6 and 15, and code 8 for the step from conduction) | 37 at code 8 |
| search | 1 sample (the replayed search, the operating ramp and two static trips in one deck) | 45 |
| cal_live | 6 (800 Hz and 12.8 kHz, codes 0, 7 and 15) | 17 a run |
| cal_hold | 1 | 4 |

The rows above the piezo bench were timed in the first release. The piezo, dec_step,
search and cal_live times were taken on this release's benches with the same command, on a
machine that other runs shared, so they are upper bounds. The whole `signoff run
signoff/kustra.toml` of 2026-12-23 (commit d17de42) took 39 minutes on 6 cores beside other
runs (199 CPU minutes), its planted faults included. The whole `.ci/run` time is in the
closing lines of this section.

A whole `.ci/run` in a fresh clone with an empty HOME and shared/ beside it (commit ac30e2e),
with the unit tests, every configuration and all three planted faults, took 24 minutes
24 seconds on 8 cores, of which the kustra configuration's rows took 18.6 minutes and its
faults 5. Its figures are those of the tables above, digit for digit.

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
