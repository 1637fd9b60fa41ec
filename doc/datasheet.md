# KUSTRA active rectifier

KUSTRA is a full-wave active rectifier IP for SKY130. It takes the AC of a piezoelectric
harvester, 1.2 to 1.8 V in amplitude at 0.8 to 12.8 kHz, and charges the storage rail of your
chip. A cross-coupled negative voltage converter (NVC) folds the floating input onto one node,
VNVC. An active diode then passes charge from VNVC to the rail VREC. The active diode is a large
PMOS pass device whose gate (PG) is driven by a common-gate comparator, so the pass device
conducts with full gate drive while VNVC is above VREC and blocks otherwise. This is the dynamic
threshold cancellation on which the design rests. A dynamic substrate-bias pair ties the body of
the pass device (VMAX) to the higher of VNVC and VREC. A beta multiplier with its own start-up
circuit sets the comparator current, and a 4-bit current-steering trim, set from static pins,
sets the comparator offset.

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

The bias, the comparator and the trim are supplied from VDDC, which you tie to VREC at chip
level. Until the bias is running, its READY output is low and the comparator holds PG low. The
pass device then conducts fully, and the NVC alone lifts the rail to a level at which the
control can start.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| INP, INN | analog input | 1.2 to 1.8 V amplitude, 0.8 to 12.8 kHz, floating | Harvester terminals |
| VREC | power output | up to 1.8 V | Storage rail at the output of the pass device |
| VDDC | power input | tied to VREC | Supply of the bias, the comparator and the trim |
| VSS | ground | | Substrate and low side of the NVC |
| TRIM0 to TRIM3 | static digital input | VSS or VDDC | Offset trim code, TRIM3 is the most significant bit |
| AUTO | static digital input | VSS or VDDC | Trim source. Low selects TRIM0 to TRIM3. High selects the code of the on-chip search, which this top cell does not hold yet, so it holds the nominal code 7. Tie AUTO low |

## Absolute maximum ratings

Every device of the IP is a 1.8 V thin-oxide device of the kit, rated for 1.95 V across any
two terminals. The ratings below hold with respect to VSS. Stress beyond them can damage the
part, and the characteristics are only given within the operating conditions. The IP has no
ESD protection of its own, so you must place the chip's pad clamps on INP, INN and VREC.

| Pin | Min | Max | Note |
|---|---|---|---|
| INP, INN | -0.3 V | 1.95 V | Below VSS the drain junctions of the NVC's NMOS pair and the substrate are forward biased. In operation the low terminal sits below VSS by the pass current times the NMOS on-resistance (about 20 mV at 10 mA, a hand estimate from the NVC's resistance row) |
| INP - INN | -1.95 V | 1.95 V | Peak differential amplitude, which VNVC and VREC follow |
| INP, INN current | | 10 mA peak | Current density of the NVC's and the pass device's straps |
| VREC, VDDC | -0.3 V | 1.95 V | VDDC must be tied to VREC at chip level. Below VSS the n-well junctions conduct |
| TRIM0 to TRIM3, AUTO | VDDC - 1.95 V | 1.95 V | Gate inputs only, so no current flows. The limits keep every gate oxide within its rating. In operation drive them to VSS or VDDC |
| Junction temperature | 0 C | 70 C | The characterised range. Outside it no figure of this datasheet applies |

## Operating conditions

| Parameter | Range | Note |
|---|---|---|
| Input amplitude | 1.2 to 1.8 V | Peak of the differential input, 1.5 V at the headline condition |
| Input frequency | 0.8 to 12.8 kHz | 3.2 kHz at the headline condition |
| Source resistance | 100 Ohm | Every testbench drives the input through 100 Ohm with real edges, and takes input power at INP and INN |
| Load resistance | 0.5 to 15.5 kOhm | Recorded at tt, 5.5 kOhm at the headline condition. At 1.2 V the rail does not start into 500 Ohm at tt, nor into 1 kOhm at ss_cold (see Load) |
| Storage capacitor | 200 nF and 2 uF | 2 uF in the efficiency testbenches, 200 nF with 55 kOhm in the start-up testbench |
| Temperature | 0 to 70 C | |

The specification has three corners: tt (tt process, 27 C), ss_cold (ss, 0 C, high resistor
and capacitor values) and ff_hot (ff, 70 C, low resistor and capacitor values). Every corner
drives the input at 1.5 V unless a row sets another amplitude. The project adds its own corner
sf_hot (sf, 70 C), where a crossing run once found a half-finished turn-off. Every row without
a corner list of its own also runs at sf_hot.

## Characteristics

Unless a figure names another run, every figure in this datasheet comes from
`signoff run signoff/kustra.toml` on 2026-12-23, integrated with gear and trtol=1, on the
extracted core. In the extracted core nvc, active_diode, sub_bias and comparator are simulated
from their extracted layouts (capacitance only), and bias and trim from their schematics, with
the top cell's estimated wire loads between the blocks. Signoff labels this mixed netlist as
schematic. Figures from the model are only in the section Model and sweeps, which says so.
The comparator and the trim changed in release 2 (see Calibration mode). The tables of this
section are those of the first release's full run, and the bench reruns with the new cells are
listed in the README under Results. The sections Trim and Calibration mode give the new
figures of their own benches.

Min and max are taken over tt, ss_cold and ff_hot, with the corner that gives them in
parentheses, and typ is tt. The sf_hot column is the project corner.

| Parameter | Conditions | Min | Typ | Max | sf_hot | Limit | Bench |
|---|---|---|---|---|---|---|---|
| PCE (%) | 1.5 V, 3.2 kHz, 5.5 kOhm, 2 uF | 96.42 (ff_hot) | 97.69 | 97.69 (tt) | 97.55 | at least 70 | pce |
| DC output over input amplitude (%) | 1.5 V, 3.2 kHz, 5.5 kOhm, 2 uF | 88.46 (ss_cold) | 88.48 | 88.52 (ff_hot) | 88.31 | at least 80 | pce |
| PG pulses in 10 cycles | 1.5 V, 3.2 kHz | 20 | 20 | 20 | 20 | exactly 20 | pce |
| PG pulses in 10 cycles | 1.2 V and 1.8 V, 3.2 kHz | 20, 20 | 20, 20 | 20, 20 | 20, 20 | exactly 20 | pce |
| Reverse over forward charge (%) | 1.5 V, 12.8 kHz | 0.103 (ss_cold) | 0.122 | 0.152 (ff_hot) | 0.126 | at most 3 | reverse |
| PG pulses in 10 cycles | 1.5 V, 12.8 kHz | 20 | 20 | 20 | 20 | exactly 20 | reverse |

A PG pulse count of exactly one per half-cycle shows that the comparator neither misses a
half-cycle nor chatters. These rows run at one corner each:

| Parameter | Conditions | Corner | Value | Limit | Bench |
|---|---|---|---|---|---|
| PCE (%, stretch) | 1.2 V, 3.2 kHz, 5.5 kOhm, 2 uF | tt | 96.01 | at least 85 | pce |
| PG pulses in 10 cycles | 1.5 V, 3.2 kHz, 15.5 kOhm | tt | 20 | exactly 20 | pce |
| PG pulses in 3 cycles | 1.8 V, 800 Hz, 5.5 kOhm, code 10 | ff_hot | 6 | exactly 6 | pulses_slow |
| PG pulses in 10 cycles | 1.8 V, 800 Hz, 5.5 kOhm | sf_hot | 20 | exactly 20 | pce |

The row at ff_hot and 800 Hz runs where the pass device has its lowest on-resistance. It uses
code 10, which gives a higher offset than the nominal code (11.8 mV at ff_hot without mismatch).

Each drawn block also has its own configuration of kind analog, with DRC, LVS and one row on the
block alone, simulated from its extracted layout (`signoff run signoff/NAME.toml`). The run date
of these configurations is not recorded.

| Parameter | Conditions | Min | Typ | Max | Limit | Configuration, bench |
|---|---|---|---|---|---|---|
| NVC resistance (Ohm) | 1.5 V drive, 1.5 mA | 5.95 (ff_hot) | 6.45 | 7.34 (ss_cold) | at most 9 | nvc, nvc_drop |
| Pass device on-resistance (Ohm) | 1.5 mA | 12.2 (ff_hot) | 14.1 | 16.4 (ss_cold) | 10 to 20 | active_diode, ron |
| VMAX below the higher side (mV) | full swings at 1.2 V | 11.4 (ff_hot) | 20.2 | 41.6 (ss_cold) | at most 100 | sub_bias, vmax |
| Comparator turn-off offset (mV) | code 7 | 4.40 (ff_hot) | 6.47 | 7.62 (ss_cold) | 2 to 13 | comparator, offset |

### Load

![PCE and output ratio against load at tt](plots/load.png)

The plot is drawn by `doc/plots/load_plot.py` from the recorded load sweep in
doc/records/loads_tt.csv (`make sweep`, which runs
`signoff sim signoff/kustra.toml pce --corner tt --at rload=500,1k,2k,5.5k,15.5k` on the
extracted core). At 1.5 V, PCE is 78.2, 92.0, 96.0, 97.7 and 97.4% and the output is 54.4,
70.5, 80.3, 88.5 and 92.0% of the amplitude at 0.5, 1, 2, 5.5 and 15.5 kOhm, with 20 PG pulses
at every load. At 1.2 V, PCE runs from 76.3% at 1 kOhm to 96.7% at 15.5 kOhm with 20 pulses.
At 1.2 V and 500 Ohm the rail stays at 0.34 V and the comparator never takes over (35.1% PCE,
no PG pulses). These load figures are from tt. At ss_cold a discharged rail at 1.2 V into 1 kOhm
stays low and the comparator never takes over, so at the low end of the amplitude range keep the
load well above 1 kOhm.

At 800 Hz the recorded crossing runs (`make sweep`, doc/records/crossings_pce_800hz.csv, ten
process and temperature corners, 1.2 and 1.8 V, 5.5 and 15.5 kOhm, extracted core) give PCE
from 91.7 to 98.3% and an output from 86.8 to 93.8% of the amplitude, with 20 pulses in every
run.

## Capacitive source

A piezoelectric harvester is a sine current in parallel with its own capacitance Cp, not a
stiff voltage. The testbench benches/piezo.sp models it as a floating current source with Cp
across INP and INN. Its deck parameter vdd is the open-circuit amplitude Voc, so the source
current is 2 pi f Cp Voc, and the parameters cp, freq, rload and cload set the rest of each
point. The testbench judges the settled state. Three short runs of 5 cycles from precharged
rails give the net charge into the storage capacitor, and the rail is interpolated to where it
is zero. The measured run starts from that rail (20 cycles for the headline harvester, 100 for
the weak one), and its window holds whole beats of the pulse count, with the change of the
storage capacitor's energy added to the load's. No figure is given where the rail moves by
more than 0.5 % of the window's forward charge.

Two things differ from the 100 Ohm source. At every turn-on, Cp dumps the comparator's turn-on
overdrive into the rail. And where the source current is below the turn-off current, the
current left after the turn-off recharges Cp, so the pass device turns on again in the same
half-cycle. Several pulses then carry the charge of one half-cycle, which is the intended
behaviour, so this source is judged by energy and the pulse count is only reported.

| Figure | Meaning |
|---|---|
| load_power_pct | Load power against that of an ideal bridge on the same source, whose rail is 4 f Cp Voc / (1/RL + 4 f Cp) |
| pg_low_charge_pct | Share of the forward charge into VREC carried while PG is below 0.2 x VREC, the pass device's channel rather than its body diode |
| overshoot_mv | Largest VNVC - VREC while PG is above 0.8 x VREC |
| gate_pulses | Full PG pulses in the window, reported only |

Where PG makes no full pulse in the window, the testbench prints the load power alone and says
so, because a rail below READY's trip holds PG low without the comparator.

### Binding points

The project rows run at two points, at every corner:

| Point | Cp | Voc | Frequency | Load | Source peak | Ideal rail |
|---|---|---|---|---|---|---|
| Headline | 130 nF | 1.5 V | 3.2 kHz | 5.5 kOhm, 2 uF | 3.9 mA | 1.352 V |
| Weak | 22 nF | 1.2 V | 800 Hz | 55 kOhm, 2 uF | 0.13 mA | 0.954 V |

The headline harvester gives 322 uW into 5.5 kOhm at tt, the load power of the headline
condition on the 100 Ohm source (320 uW). Its current stays above the turn-off current for all
but the end of each conduction, so it makes one pulse a half-cycle. The weak harvester's
current stays below the turn-off current all half-cycle. The rows ask for at least 85% of the
ideal bridge's load power and at least 90% of the forward charge with PG low.

### Results

Every figure in this section comes from the extracted core with bias and trim from their
schematics, which signoff labels schematic, in `signoff run signoff/kustra.toml` of 2026-12-23
(commit d17de42).

| Figure | Point | tt | ss_cold | ff_hot | sf_hot | Limit |
|---|---|---|---|---|---|---|
| Load power against the ideal bridge (%) | headline | 96.27 | 97.12 | 96.40 | 96.05 | at least 85 |
| Forward charge with PG low (%) | headline | 99.98 | 99.98 | 99.97 | 99.97 | at least 90 |
| Largest VNVC - VREC with PG high (mV) | headline | 165.9 | 163.9 | 169.6 | 171.6 | |
| Settled rail (V), ideal bridge 1.352 V | headline | 1.329 | 1.334 | 1.330 | 1.328 | |
| Load power against the ideal bridge (%) | weak | 92.16 | 89.38 | 91.40 | no figure | at least 85 |
| Forward charge with PG low (%) | weak | 99.97 | 99.99 | 99.90 | no figure | at least 90 |
| Settled rail (V), ideal bridge 0.954 V | weak | 0.915 | 0.905 | 0.911 | | |
| PG pulses a half-cycle | weak | 4 | 3 | 4 | 3, then 4 | |

On its settled rail the weak harvester meets its rows at tt, ss_cold and ff_hot. The
comparator works as intended there. Every half-cycle is carried by three or four pulses, and
almost all of the charge flows with PG low. The loss is the turn-on threshold. When the
source's current reverses, the last pulse has ended and Cp is left above the rail by up to the
turn-on threshold, and that charge never reaches the rail. This residue explains 76, 86 and
59 % of the rail's deficit from the ideal bridge at tt, ss_cold and ff_hot. At sf_hot the
measured run starts in the 3-pulse state, falls from 0.940 to 0.883 V over 26 cycles, steps
once to 4 pulses and climbs to 0.927 V by cycle 100, so it holds no whole beat and the bench
gives no figure. That point is open. The earlier 10-cycle window read one phase of the
weak point's slow relaxation and gave 91.18, 84.76, 83.23 and 72.53 % at tt, ss_cold, ff_hot
and sf_hot (doc/attempts), which the settled figures replace.

The mismatch samples, the grid and the step check below were run with that earlier 10-cycle
window, and have not been rerun with the settled-rail bench.

With 30 mismatch samples at tt (`signoff sim sweeps/piezo_samples.toml piezo --corner tt
--samples 30`, run by `make piezo`, doc/records/piezo_samples_tt.csv):

| Figure | Point | Lowest | Mean | Highest | Sigma |
|---|---|---|---|---|---|
| Load power against the ideal bridge (%) | headline | 93.37 | 96.42 | 98.64 | 1.37 |
| Forward charge with PG low (%) | headline | 99.97 | 99.99 | 100.00 | 0.005 |
| Largest VNVC - VREC with PG high (mV) | headline | 134.7 | 143.9 | 152.2 | 4.7 |
| Load power against the ideal bridge (%) | weak | 76.75 | 81.88 | 91.59 | 3.62 |
| Forward charge with PG low (%) | weak | 99.98 | 99.99 | 99.99 | 0.002 |
| Largest VNVC - VREC with PG high (mV) | weak | 107.9 | 116.1 | 124.1 | 4.4 |

The headline harvester makes 20 pulses in every sample. The weak harvester makes 80 to 100
pulses, and 24 of its 30 samples stay below 85%.

The testbench takes 625 points a cycle as its maximum step (deck parameter steps). Halving
the step at tt (doc/records/step_piezo_tt.csv, `make piezo`) moves the headline figure from
96.79 to 96.84%. At the weak point it moves from 81.31 to 81.11%, and 650 and 2500 points a
cycle give 81.12 and 81.41% (`signoff sim signoff/kustra.toml piezo --corner tt --at cp=22n
--at vdd=1.2 --at freq=800 --at rload=55k --at steps=650,2500`). These figures scatter
without a trend, because a change of step moves where the last pulse of each half-cycle ends,
and the charge left on Cp follows it. A smaller step does not remove that scatter of about
0.3 points, so the rows keep the shortest run. On one core at ss_cold the headline point takes
52 s and the weak point 118 s of CPU time.

### Grid

`make piezo` also runs the grid over both harvesters at 800 Hz, 3.2 kHz and 12.8 kHz and at
1.2 and 1.8 V, at tt, ss_cold and ff_hot. Each frequency drives the load that matches the
harvester, 1 / (4 f Cp), where the ideal bridge's rail is half the amplitude, and the binding
points also run into their own loads (`signoff sim sweeps/piezo.toml piezo --corner
tt,ss_cold,ff_hot`, doc/records/piezo_grid.csv, 51 runs). The table gives the load power
against the ideal bridge in percent, where * marks a run in which PG makes no pulse:

| Harvester, frequency, load | 1.2 V, tt / ss_cold / ff_hot | 1.8 V, tt / ss_cold / ff_hot |
|---|---|---|
| 22 nF, 800 Hz, 14.2 kOhm | 87.6 / 66.9 / 89.0 | 94.7 / 96.1 / 89.4 |
| 22 nF, 3.2 kHz, 3.55 kOhm | 69.9 / 49.0* / 92.4 | 94.7 / 97.7 / 95.1 |
| 22 nF, 12.8 kHz, 888 Ohm | 50.0 / 33.9* / 76.6 | 97.2 / 92.0 / 97.8 |
| 22 nF, 800 Hz, 55 kOhm | 81.3 / 92.2 / 76.5 | 89.4 / 92.6 / 80.5 |
| 130 nF, 800 Hz, 2.4 kOhm | 61.1 / 33.6* / 87.4 | 94.0 / 95.4 / 89.2 |
| 130 nF, 3.2 kHz, 601 Ohm | 33.4* / 18.6* / 65.2 | 93.8 / 88.3 / 95.3 |
| 130 nF, 12.8 kHz, 150 Ohm | 14.4* / 6.2* / 30.7* | 76.7 / 60.0 / 85.1 |
| 130 nF, 3.2 kHz, 5.5 kOhm | 96.4 / 96.7 / 95.9 | 98.1 / 98.1 / 98.4 |

Every run in which PG pulses carries at least 99.92% of its forward charge with PG low, so no
point leans on the body diode. PG makes up to 14 pulses a half-cycle (22 nF, 800 Hz, 1.8 V,
ff_hot). The misses fall into three groups:

- At 1.2 V into a matched load, the ideal bridge's rail is 0.6 V, the bottom of the control's
  range. Only 4 of the 21 runs reach 85%. In the eight runs marked *, the rail falls to 0.15
  to 0.45 V and PG stays low for the whole window, as the start-up hold keeps it while READY
  is low, so the pass device conducts without control. At tt with 130 nF at 3.2 kHz into
  601 Ohm, PG makes 15 pulses while the rail falls from its 0.6 V precharge, and after cycle 8,
  at a 0.38 V rail, it stays below 0.01 x VREC while the rail settles at 0.34 V. Where PG still
  pulses, the rail sits at 0.46 to 0.58 V, where the NVC and the pass device have little gate
  drive, and in the three such runs at tt VNVC is 120 to 245 mV above VREC when PG falls,
  against 96 to 110 mV at the binding points.
- The 130 nF harvester at 12.8 kHz into 150 Ohm at 1.8 V (76.7, 60.0 and 85.1%) takes about
  5 mA into a 0.7 to 0.8 V rail, far below the 0.5 kOhm end of the load range. The pass
  device then carries peaks of 14 to 15 mA with VNVC 340 to 610 mV above VREC, about 30 Ohm
  at tt and 43 Ohm at ss_cold at that rail.
- The weak harvester into 55 kOhm misses at tt and ff_hot at 1.2 V and at ff_hot at 1.8 V
  (80.5%), through the charge that the turn-on threshold leaves on Cp, as described under
  Results.

At 1.2 V, keep the load light enough that the rail stays well above 0.6 V. The grid has no
point between the matched loads and the binding points' own loads.

## Start-up

When your chip powers up, VREC and VDDC start from 0 V. The bias asserts READY once its beta
multiplier runs. Until then the comparator holds PG low, so the pass device conducts fully and
the NVC charges the rail on its own. Once READY is high, the comparator takes over and the pass
device switches once in each half-cycle that delivers charge.

![Start-up of the rail and PG at tt](plots/startup.png)

The plot is drawn by `doc/plots/startup_plot.py` from the run folder of
`signoff sim signoff/kustra.toml startup --corner tt` on 2026-12-23 (extracted core). It shows
the rail charging a discharged 200 nF with 55 kOhm at 1.2 V and 3.2 kHz, the settled value of a
precharged twin in the same run (1.0996 V) and 80% of it. The rail passes 80% in the first
cycle. Once the rail has settled at 55 kOhm it needs charge in only one half-cycle of two, so PG
pulses once a cycle.

| Parameter | Conditions | Min | Typ | Max | sf_hot | Limit | Bench |
|---|---|---|---|---|---|---|---|
| Cycles until the rail stays above 80% of its settled value | 1.2 V, 3.2 kHz, 200 nF, 55 kOhm | 1 (tt, ff_hot) | 1 | 2 (ss_cold) | 1 | at most 20 | startup |
| Full PG pulse in both half-cycles of that cycle (1 = yes) | same | 1 | 1 | 1 | 1 | 1 | startup |
| Bias settling after a 1 us rail ramp (us) | ramp to 1.3 V | 11.9 (ff_hot) | 14.6 | 16.6 (ss_cold) | 14.5 | at most 100 | bias_startup |
| Bias settling after a 10 ms rail ramp (us) | ramp to 1.3 V | 0 | 0 | 0 | 0 | at most 100 | bias_startup |

The settled value is taken from the precharged twin, not from the start-up run itself. The
hand-over to the comparator takes place on a low rail, and is checked at ss_cold, where it is
hardest, with bias, trim and comparator on a rail held at 0.6 V:

| Parameter | Corner | Value | Limit | Bench |
|---|---|---|---|---|
| Bias current (nA) | ss_cold | 69.1 | at least 53.5 | low_rail |
| READY over the rail | ss_cold | 1.00 | at least 0.8 | low_rail |
| PG over the rail, VNVC 0.2 V above the rail (pass device on) | ss_cold | 0.00 | at most 0.2 | low_rail |
| PG over the rail, VNVC 50 mV below the rail (pass device off) | ss_cold | 1.00 | at least 0.8 | low_rail |

## When the input stops

When the harvester stops, the rail is held by your storage capacitor, and the rectifier draws
only its idle current (see Quiescent current). The hazard is a comparator that keeps the pass
device on after the input has stopped, because charge would then flow back from the rail
through the pass device and the NVC into the harvester. The latch testbench enters the idle
state in both ways in which the pass device still conducts: the input held idle while the rail
ramps to 1.3 V, and the source stopped at a peak. It runs at ss_cold and ff_hot at code 5,
whose offset there lies below that of every trimmed part of the mismatch run. The restart
testbench then starts the source again into 5.5 kOhm and 2 uF.

| Parameter | Conditions | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| Current into VREC and VDDC after 20 idle cycles (uA) | rail 1.3 V, code 5, both entries | 0.53 | 0.79 | at most 3 | latch |
| PG pulses in cycles 4 to 6 after a restart | 1.5 V, 3.2 kHz, code 5 | 6 | 6 | exactly 6 | restart |

The recorded latch run at code 1 (`make sweep`, doc/records/latch_code1.csv, extracted core),
whose offset is -4.5 mV at tt, draws 0.67, 0.56 and 0.85 uA at tt, ss_cold and ff_hot with
both entries, so the comparator does not latch on even there.

## Quiescent current

With the input idle and the rail held at 1.3 V, the rectifier draws 0.61 uA at tt at code 7
(row quiescent, limit 3 uA, tt only, `signoff sim signoff/kustra.toml quiescent --corner tt`,
2026-12-23, comparator extracted, 0.37 uA into VREC and 0.24 uA into VDDC). The records below
were made in the first release and have not been rerun. The recorded quiescent testbench at each corner
(`make sweep`, which runs `signoff sim signoff/kustra.toml quiescent --corner tt,ss_cold,ff_hot`
into doc/records/quiescent_corners.csv, extracted core) splits the current between the two
supply pins:

| Corner | Total (uA) | Into VREC (uA) | Into VDDC (uA) |
|---|---|---|---|
| tt | 0.61 | 0.37 | 0.24 |
| ss_cold | 0.52 | 0.32 | 0.20 |
| ff_hot | 0.78 | 0.47 | 0.31 |

With the input idle only one comparator branch draws trim current, so the current moves with
the code. Over codes 0 to 15 at tt it lies between 0.52 and 0.68 uA, highest at code 0
(`make record`, doc/records/quiescent_tt_codes.csv), and no code latches.

## Trim

The comparator offset is VNVC - VREC at its turn-off trip point. Its target is +7.5 mV, so the
pass device turns off slightly before its current reverses. The nominal code is 7 (TRIM0,
TRIM1 and TRIM2 high), at which a comparator without mismatch sits at 7.42 mV at tt. Each code
moves the offset by about 1.68 mV at the centre of the range, and eight fixed units on ITA
centre the window of the trim on the target. Both figures come from the trim search without
mismatch (`signoff sim signoff/kustra.toml trim --corner tt,ss_cold,ff_hot,sf_hot --samples 0`,
2026-12-23, comparator extracted, bias and trim from their schematics):

| Corner | Code 0 (mV) | Code 6 (mV) | Code 7 (mV) | Code 15 (mV) | Largest step (mV) |
|---|---|---|---|---|---|
| tt | -4.25 | 5.74 | 7.42 | 20.74 | 1.70 |
| ss_cold | -3.64 | 5.54 | 7.08 | 19.29 | 1.64 |
| ff_hot | -6.80 | 4.25 | 6.04 | 20.85 | 1.92 |
| sf_hot | -4.14 | 6.48 | 8.25 | 22.62 | 1.85 |

### Finding the code

The code of a part is found by the trim search,
`signoff sim signoff/kustra.toml trim --corner tt --samples 30`, whose deck is written and
measured by kustra/trim.py. It holds bias, trim, comparator and
active_diode of the extracted core, and runs one mismatch sample at a time. For each sample it
takes these steps:

1. Ramp VREC and VDDC to 0.9 times the amplitude in 10 us (1.35 V at tt), with the trim pins
   following the rail.
2. Hold VNVC 200 mV above the rail for 150 us, so that the bias starts and the pass device
   conducts.
3. Check that READY is high and PG is low, and stop with an error if not.
4. Ramp VNVC from 60 mV above the rail to 50 mV below it at 0.2 mV/us.
5. Take the offset as VNVC - VREC at the point where PG rises through half the rail.
6. Repeat steps 1 to 5 for all 16 codes in the same ngspice run, so that every code sees the
   same mismatch draw, and write the 16 offsets to trim_offsets.csv in the run folder.
7. Choose the code whose offset is nearest 7.5 mV, and tie TRIM0 to TRIM3 to VSS or VDDC for
   that code.

The search prints the residual from the target, the largest step between adjacent codes, the
offset at the mid-scale code 8 (untrimmed), the coverage and the chosen code. Coverage is the
untrimmed offset placed in the window of untrimmed offsets that the trim can bring to the
target, as a fraction of the half window, so a value within -1 and 1 can be trimmed. VNVC and
PG are internal nodes, so the code is found in simulation until the on-chip search of the
calibration mode (see Calibration mode) is built. The search also prints the calibration
shift at the nominal code as shift_mv.

![Comparator offset against trim code for 30 samples at tt](plots/trim.png)

The plot is drawn by `doc/plots/trim_plot.py` from doc/records/trim_codes_tt.csv, the 16 code
offsets of 30 mismatch samples at tt, which `make record` wrote on 2026-12-23 with the
release-2 trim. The table below comes from `signoff run signoff/kustra.toml` on 2026-12-23
(comparator extracted, bias and trim from their schematics), in which the trim bench chose
codes 4 to 10.

| Parameter | Limit | tt, 30 samples | Bench |
|---|---|---|---|
| Trimmed offset from the target, worst sample (mV) | at most 2 | 0.78 | trim |
| Largest step between adjacent codes, worst sample (mV) | at most 4 | 2.02 | trim |
| Coverage, mean minus and plus 3 sigma | within -1 and 1 | -0.47 to 0.55 | trim |
| Untrimmed offset at code 8, one sigma (mV) | reported | 2.11 | trim |
| Calibration shift at code 7, one sigma (mV) | at most 0.2 | 0.098 | trim |

Each sample's mismatch draw depends on the devices of the netlist, so the
30 samples of this run are not those of the first release. On an earlier cut of the trim with
the same unit (code 6 nominal) one sample sat 22 mV high at code 8 and the coverage reached
1.06 (see the failure notes).

### Codes you must not set by hand

Without mismatch, codes 0 to 2 give a negative offset at tt, ss_cold and sf_hot, and codes 0
to 3 at ff_hot (trim bench with `--samples 0`, the run
above). With a negative offset the pass device can stay on and drain the rail back into the
source, so never set these codes by hand. Mismatch widens the range. Set a code other than the
nominal code 7 only when the trim search has chosen it for that part. A code that puts the
offset well above the target makes PG pulse several times a half-cycle at 800 Hz into a light
load (15.5 kOhm). The per-code record of the 30 samples (doc/records/trim_codes_tt.csv) and the
trim table below were rerun by `make record` on 2026-12-23 with the release-2 trim.

### Offset over temperature

The code is chosen at tt and kept at every temperature. The recorded trim table
(`make record`, doc/records/trim_corners.csv, extracted core) runs the same 30 samples at
ss_cold and ff_hot with the code that each sample chose at tt:

| Corner | Lowest offset (mV) | Highest offset (mV) | Largest step (mV) | Coverage, mean minus and plus 3 sigma |
|---|---|---|---|---|
| tt | 6.74 | 8.28 | 2.02 | -0.46 to 0.54 |
| ss_cold | 6.07 | 7.97 | 1.87 | -0.54 to 0.54 |
| ff_hot | 5.13 | 7.50 | 2.18 | -0.50 to 0.40 |

From tt to ff_hot the trimmed offset falls by 0.8 to 1.9 mV, and the lowest trimmed offset at
ff_hot is 5.13 mV, so no trimmed part of the run reaches a negative offset (trim table of
`make record`, 2026-12-23, release-2 trim). Note that at ff_hot
the trimmed offset can leave the 2 mV window, which the specification sets at tt only. The trim
table takes sigma over the 30 samples as a population, while signoff takes the sample sigma, so
the coverage at tt reads slightly narrower here than in the table above.

## Trim oscillator

The cell osc is the clock of the start-up trim search that a later release adds, and it is not
placed in the top cell kustra. It is a relaxation oscillator with two timing capacitors, run
from the bias current. A PMOS mirror of four bias units charges one capacitor from 0 V at about
20 nA. When that capacitor reaches the threshold of its NMOS detector, about 0.5 V on any
rail, a NAND latch turns, empties it and starts the other. Each half-period is therefore set by
a threshold that does not follow VDDC. The timing capacitors are the gates of LVT PMOS devices
tied to VDDC. Their capacitance rises with the rail, which offsets the rise of the bias current
with the rail (about 20% from 0.9 to 1.8 V). The cell has 29 MOSFETs, two of which are the
timing capacitors.

| Port | Direction | Range | Function |
|---|---|---|---|
| VDDC | power input | 0.9 to 1.8 V, tied to VREC | Supply |
| NBIAS | analog input | from the bias cell | Gate line of the bias cell's NMOS mirror |
| EN | digital input | VSS or VDDC | Runs the oscillator while high |
| CLK | digital output | VSS to VDDC | Clock for standard cells on VDDC |
| VSS | ground | | |

While EN is high, CLK runs with a duty cycle of 49 to 50%. After power-up the first rising edge
can come with EN. At later enables it follows EN by one low phase plus the settling of the
mirror. When EN falls during a high phase of CLK, that high phase ends at its normal length and
CLK then stays low, so the cell makes no runt pulse when a registered DONE stops it just after a
rising edge. When EN falls during a low phase, CLK stays low. While EN is low the mirror carries
no current, both capacitors are empty and CLK is held low.

The figures below come from `signoff sim signoff/kustra.toml osc --corner CORNER`, which runs
both rails of the rows, on the schematics of osc and bias and the kit's SPICE netlists of the
standard cells. The testbench drives EN through 10 kOhm and a sky130_fd_sc_hd__buf_1 on the
rail, and loads CLK with the input of a sky130_fd_sc_hd__clkbuf_1 and 20 fF. Frequency, duty
cycle and current on are taken over five periods from the third rising edge after EN rises.
The current off is the mean over 50 to 70 us after EN falls, from the transient. Both currents
are the oscillator's own, apart from the bias cell and the standard cells.

| Corner | Rail (V) | Frequency (kHz) | Duty cycle | Current on (uA) | Current off (nA) | CLK rise, 10 to 90% (ns) | First edge after EN (us) |
|---|---|---|---|---|---|---|---|
| tt | 0.9 | 200.1 | 0.499 | 0.076 | 0.020 | 36 | 4.5 |
| tt | 1.8 | 188.4 | 0.500 | 0.118 | 0.031 | 0.5 | 4.1 |
| ss_cold | 0.9 | 181.0 | 0.491 | 0.062 | 0.021 | 145 | 6.5 |
| ss_cold | 1.8 | 153.5 | 0.499 | 0.099 | 0.031 | 0.5 | 5.8 |
| ff_hot | 0.9 | 229.3 | 0.500 | 0.099 | 0.030 | 8 | 3.8 |
| ff_hot | 1.8 | 251.1 | 0.500 | 0.163 | 0.060 | 0.5 | 3.2 |
| sf_hot | 0.9 | 258.8 | 0.500 | 0.082 | 0.031 | 24 | 4.0 |
| sf_hot | 1.8 | 222.7 | 0.500 | 0.134 | 0.056 | 0.6 | 3.8 |

The limits of the project rows are 100 to 500 kHz, at most 0.5 uA on and at most 1 nA off. The
shortest period is 3.86 us (sf_hot, 0.9 V) and the longest 6.52 us (ss_cold, 1.8 V), so a
search of 20 periods takes at most 130 us at these corners. Over the crossings of
sweeps/crossings.toml (doc/records/crossings_osc.csv, `make sweep`, schematic) the frequency
stays within the same 153.5 to 258.8 kHz, so the three corners and sf_hot hold both ends.
The testbench also raises EN four times, and CLK starts each time within 6.5 us (row
osc_start). A second run drops EN 20 ns after a rising edge of CLK, and the last high pulse is
then as long as the others (row osc_stop). While the rail ramps from 0 V in 5 us with EN low,
CLK stays below 15% of the final rail.

Over 30 mismatch samples at tt (doc/records/osc_samples_tt.csv, `make sweep`, schematic) the
frequency has a sigma of 6.5% on a 0.9 V rail and 6.1% on 1.8 V, the duty cycle stays within
48.7 and 50.4%, and every sample starts, stops without a runt pulse and draws at most 0.03 nA
while stopped. If the same sigma holds at the other corners, the fastest part lies near 310 kHz at 3 sigma
(a period of 3.2 us) and the slowest near 124 kHz.

Note that the rising edge of CLK is slow on a 0.9 V rail at the cold corners (145 ns at
ss_cold, 282 ns at sf_cold), because the standard-Vt output PMOS is close to its threshold
there. An LVT output PMOS would be faster, but it leaks 23 to 37 nA at ff_hot.

The testbench limits the time step to 5 ns. With 50 ns, ngspice can step across a turn of the
latch and hold it at its midpoint (see doc/failures.rst). The frequency does not depend on the
step, but the current on does: at tt and 1.8 V it reads 114, 114, 118 and 123 nA with a limit of
50, 10, 5 and 2 ns, while the frequency stays within 0.3%. These step runs were made by hand on
the deck that signoff wrote, with its start-up file, and are not a signoff record.
## Calibration mode

The comparator and the trim hold the analog half of an on-chip trim search, which a later
logic block runs as a 4-bit successive approximation. The top cell kustra holds no logic, so
it ties CAL low, VCAL to VREC and the CODE inputs to the nominal code 7, and AUTO must be tied
low. The block ports are listed in the port order of the cells:

| Cell | Ports |
|---|---|
| kustra_comparator | VNVC VREC VDDC NBIAS READY ITA ITB PG VSS CAL VCAL DEC |
| kustra_trim | VDDC NBIAS TRIM0 TRIM1 TRIM2 TRIM3 ITA ITB VSS AUTO CAL CODE0 CODE1 CODE2 CODE3 |

| Port | Cell | Function |
|---|---|---|
| CAL | comparator | Calibration mode while CAL and READY are high. With READY low CAL does nothing, so the start-up hold always wins |
| VCAL | comparator | Input of the calibration path, tied to VREC in the top cell |
| DEC | comparator | The comparator's decision, rail to rail for a standard-cell input. High means "off", the state that raises PG in operation. Low while CAL is low |
| AUTO | trim | Low: TRIM0 to TRIM3 steer the trim. High: CODE0 to CODE3 steer it |
| CAL | trim | High moves the calibration group from ITB to ITA |
| CODE0 to CODE3 | trim | Code from the search, CODE3 the most significant bit |

While CAL and READY are high, the comparator holds PG high, so the pass device is off. A T
switch cuts SB, the source of the sense side of the common-gate pair, from MSW and the
hysteresis resistor: MISOA and MISOB sit in series, and MTI holds their middle node on VREC
while CAL is high. Whatever the outer half passes while VNVC swings with the harvester flows
into VREC, and the inner half never has more than a few millivolts across it. SB is tied to
VCAL through MCS, a copy of MSW, and MICOA and MICOB, copies of the T switch, with MTC, a copy
of MTI that is held off, so that SB sees the same load in both modes. Both paths then carry
the same switch drops at the trip, and the calibration path has no hysteresis resistor, as the
operating path has none at turn-off. The gates of the T switches are driven from VDDC, so no
gate of the sense path rests on a node that floats when VNVC equals VDDC. A copy of the keeper MKS holds STOP as MKS does up to turn-off,
and MKSP is held off, so that DEC has no hysteresis and follows its input both ways. DEC is
taken from a copy of the gate that drives GATEB. At turn-off the keeper loop regenerates about
0.55 mV above the static trip that this copy sees, so a small sink of about 7 nA (MCO1) is
switched onto ITB in calibration to lift the calibration trip by the same amount. While CAL is
low none of these devices draws static current, and DEC does not toggle.

The trim's calibration group is 5 units of the trim's own unit sink. While the trim's CAL is
low they sink from ITB, as part of that branch's fixed current, and while it is high they
sink from ITA, which moves the trip down by the calibration shift. Moving the group adds no
current, and the shift is then five steps of the trim's own law, which hardly varies over the
codes where parts land. With VCAL at VREC, DEC is high exactly when the code's offset exceeds
the shift. The search keeps a trial bit while DEC reads low, so it lands on the largest code
whose offset does not exceed the shift. The shift is therefore placed half a centre step above
the 7.5 mV target, at a design value of 8.34 mV, and the search lands on the code nearest the
target. A first group of 10 units that was added to ITA gave a shift that grew by about
0.18 mV a code, because the ITA current falls as the code rises (see the failure notes).

The calibration bench, `signoff sim signoff/kustra.toml calibration --corner tt,ss_cold,ff_hot,sf_hot --at code=0,6,15`
(kustra/calibration.py), takes the turn-off offset as the trim search does, with VNVC falling
at 0.2 mV/us through 100 Ohm, and the calibration trip with VCAL falling at the same rate
through 100 Ohm, CAL high and the group off. Both trips are read at the source side of the
100 Ohm. It then repeats the calibration ramp with the group on, and the difference is the
shift. The figures below come from `signoff run signoff/kustra.toml` of 2026-12-23 (commit d17de42) (comparator
extracted, bias and trim from their schematics).

| Corner | Code | Offset in operation (mV) | Calibration trip (mV) | Difference (mV) | Shift (mV) |
|---|---|---|---|---|---|
| tt | 0 | -3.974 | -3.990 | -0.016 | 8.44 |
| tt | 6 | 6.005 | 5.941 | -0.064 | 8.27 |
| tt | 15 | 21.032 | 20.950 | -0.082 | 8.39 |
| ss_cold | 0 | -3.500 | -3.568 | -0.068 | 7.74 |
| ss_cold | 6 | 5.697 | 5.570 | -0.127 | 7.61 |
| ss_cold | 15 | 19.682 | 19.410 | -0.272 | 7.74 |
| ff_hot | 0 | -6.514 | -6.463 | +0.051 | 9.41 |
| ff_hot | 6 | 4.635 | 4.590 | -0.045 | 9.20 |
| ff_hot | 15 | 21.264 | 21.260 | -0.004 | 9.31 |
| sf_hot | 0 | -3.879 | -3.866 | +0.013 | 8.99 |
| sf_hot | 6 | 6.809 | 6.726 | -0.083 | 8.82 |
| sf_hot | 15 | 22.981 | 22.774 | -0.207 | 8.98 |

The row calibration_trip holds the difference within 0.3 mV at every corner, and the largest
of these runs is 0.272 mV at ss_cold and code 15. The shift follows the trim's own law and
scales with absolute temperature, so it moves by less than 0.2 mV over the codes at each
corner. Under mismatch, at the nominal code 7, the difference is at most 0.168 mV over 30
samples at tt (row calibration_trip_samples, at most 0.2 mV), and 0.305 and 0.171 mV at
ss_cold and ff_hot (make record, doc/records/calibration_samples_corners.csv). The shift's
sigma over 30 samples at tt is 0.096 mV (row calibration_shift_sigma).

The live input must not reach the decision. The bench benches/cal_live.sp takes the
calibration trip with VNVC held 50 mV below the rail, then holds VCAL 0.1 mV to either side
of it while a 1.8 V harvester drives the NVC through 100 Ohm with PG held high by CAL, so
that VNVC swings from about 0 V to 0.45 V above the rail. Over one whole harvester cycle after
settling DEC never leaves its side, at 800 Hz and 12.8 kHz, codes 0, 7 and 15 and every
corner (row calibration_live_input).

### DEC settling

The DEC bench, `signoff sim signoff/kustra.toml dec_step --corner tt,ss_cold,ff_hot,sf_hot --at code=0,6,15`
(kustra/dec_step.py), runs in calibration mode with the group on. It finds the static trip as
the mean of the trips of a falling and a rising VCAL ramp, first over 35 mV at 0.2 mV/us and
then over 2 mV at 0.02 mV/us about the first result. It then holds VCAL 0.5 mV below the trip
and steps it to 0.5 mV above, below and above again, with 100 ns edges through 100 Ohm and
10 us between steps. In a second run it steps CODE0 to CODE3 from code 0 to 15 and back with
AUTO high, VCAL on the rail and 1 ns edges through 1 kOhm. DEC drives the input of the kit's
sky130_fd_sc_hd__inv_1 transistor netlist and 20 fF of wire. The settling time of a step is
the time until DEC passes half the rail, and a step counts only if DEC ends it in the outer
fifth of the rail on the right side. The bench repeats the VCAL steps at 0.3, 0.2, 0.1 and
0.05 mV. At codes 0, 8 and 15 it also steps from conduction: the comparator holds PG low with
VNVC 0.2 V above the rail, CAL rises through 1 kOhm with a 5 ns edge, VNVC stays there or
climbs to 0.5 V above the rail within 1 us, and VCAL sits at a small overdrive to either side
of the trip. The figure is the time to DEC's last crossing of half the rail.

| Corner | 0.5 mV and code steps, worst (us) | 0.05 mV steps, worst (us) | From conduction, codes 0, 8, 15 (us) |
|---|---|---|---|
| tt | 0.95 | 1.69 | 6.3, 10.6, 8.6 |
| ss_cold | 1.28 | 3.41 | 7.3, 5.7, 5.8 |
| ff_hot | 0.77 | 1.08 | 7.7, 11.4, 14.0 |
| sf_hot | 0.97 | 1.89 | 6.8, 11.8, 9.7 |

These figures come from `signoff run signoff/kustra.toml` of 2026-12-23 (commit d17de42). The rows dec_settling
(at most 1.5 us) and dec_conduction_settling (at most 20 us) hold them at every corner. The
settling from conduction is set by STOP following NBIAS, which CAL's rise kicks down by about
0.7 mV for about 20 us at ff_hot. The search waits 8 clock periods (at least 30.9 us) for it,
and two periods (at least 7.7 us) for every later trial, so even a 0.05 mV overdrive has
settled when DEC is sampled.

### Trim search

The search logic of a later release keeps the code contract of the README (Calibration mode
and the trim search). In short, CAL rises with code 8 on CODE0 to CODE3, three clock periods
after a turn-on of the pass device. The first of two synchroniser flops samples DEC 8 periods
later. Each later trial holds its code for 4 periods, and DEC is sampled 2 periods after each
code change. A trial bit stays while DEC reads low. DONE rises 22 periods after CAL, CAL falls
and CODE carries the result until READY falls. The search takes 143 us at the slowest clock.

The search bench (`signoff sim signoff/kustra.toml search --corner tt`, kustra/search.py)
replays that sequence on the transistors, one mismatch sample a run, with a harvester at
12.8 kHz driving the NVC through 100 Ohm on a rail held at 0.88 x the amplitude. It measures
the offset in operation at the chosen code and checks the search against the long-settled
calibration trips at the chosen code and the next one up. Over 30 samples at tt the search
chose codes 5 to 9 and landed at most 1.173 mV from the target (row search_landing), and
every sample agreed with its static trips (row search_agreement). At ss_cold and ff_hot the
same run lands up to 1.756 and 1.544 mV from the target, again with no disagreement (doc/records/search_landing_corners.csv,
make record). The README gives the landing budget at each corner. The shift follows absolute
temperature while the target does not, so a part searched at 0 C can land up to about 2.4 mV
from the target and one searched at 70 C up to about 2.9 mV by that budget.

## Model and sweeps

The Python model in kustra/model.py gives the periodic steady state of the rectifier for a
floating sine of amplitude A and frequency f behind 100 Ohm, into a rail with a resistive load
and a capacitor. It is fast enough to sweep the whole operating range, and its parameters come
from block simulations of the extracted core at the corner that you ask for. You can run it on
a parameter file that the model testbench wrote:

```
python3 -m kustra.model doc/records/model_parameters_tt.toml --amplitude 1.2 --frequency 800 --rload 5500 --cload 2e-6
```

### Equations

The NVC folds both half-cycles onto VNVC, so the model solves one half-cycle, with the source
e = A sin(wt) for 0 <= wt <= pi. While PG is high no current flows through the pass device,
and the comparator sees x = e - v, where v is the rail. The comparator asks for turn-on once
x reaches the turn-on threshold V_on (offset plus hysteresis), and PG falls a delay t_on
later. While PG is low the current is

    i = (e - v) / (R_s + R_nvc(v) + R_pass(v)),   R_s = 100 Ohm,

and the comparator sees the pass device's drop x = i R_pass. Once x has risen above the
turn-off threshold V_off (the offset) and falls back through it, PG rises a delay t_off later.
Both delays depend on how fast x moves at the threshold, and the current can reverse during
t_off if e falls below v. The rail follows

    C dv/dt = i - v / R_L - I_q,VREC - I_q,VDDC,

and each PG pulse takes the gate charge Q_g from it. The source also supplies the NVC's
leakage I_leak(e), which matters only when hot. The steady state is the rail v(0) at which
the half-cycle returns to v(0), found by bisection with secant steps on 6000 time steps a
half-cycle. R_nvc is taken at the input terminal voltage, which drives the NVC's gates, and
R_pass at the rail. A steady state whose rail lies below the tables (0.6 V) is refused, because
the comparator may not run there at all. Then

    PCE = integral(v^2 / R_L) / integral((e - i_s R_s) i_s),   i_s = i + I_leak,

over the half-cycle, the output ratio is the mean of v over A, and the reverse charge is the
charge that leaves the rail pin, i - I_q,VREC below zero, over the charge that enters it. The
part of it while PG is high is the static part, the comparator's own current out of VREC, and
the rest is the timing part, after the current reversed with PG still low.

### Parameters

The command testbench `model` (kustra/model_bench.py, one run a corner) simulates the blocks
through the corner's header and netlist and writes model_parameters.toml into its run folder.
Every parameter carries its unit and the testbench that gave it. The values below come from
the run of `make sweep` on 2026-12-23 (doc/records/model_parameters_CORNER.toml), with nvc,
active_diode, sub_bias and comparator extracted and bias and trim from their schematics.

| Parameter | Unit | Testbench | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| R_nvc at 1.3 V drive | Ohm | DC sweep of nvc, 0.5 to 1.5 mA, both polarities averaged, table over 0.6 to 1.8 V | 7.00 | 8.11 | 6.33 |
| R_pass at a 1.3 V rail | Ohm | DC sweep of active_diode with sub_bias, PG at VSS, 0.5 to 1.5 mA, table over 0.6 to 1.8 V | 14.47 | 16.87 | 12.51 |
| I_leak at 1.4 V | uA | DC sweep of nvc without load, table over 0.2 to 1.8 V | 0.040 | 0.0008 | 7.13 |
| V_on | mV | comparator with bias, trim (code 6) and pass device, input ramped up at 0.5 mV/us | 110.5 | 107.5 | 114.9 |
| V_off | mV | the same, input ramped down at 0.2 mV/us | 7.50 | 7.14 | 5.94 |
| t_on at about 8 and 33 mV/us | us | the same, input following the model's waveform at 3.2 and 12.8 kHz | 2.72, 1.89 | 2.86, 1.92 | 2.61, 1.90 |
| t_off at about 1.2 and 5 mV/us | us | the same | 0.63, 0.56 | 0.79, 0.67 | 0.58, 0.49 |
| I_q,VREC | uA | quiescent testbench, rail at 1.3 V | 0.372 | 0.318 | 0.469 |
| I_q,VDDC | uA | the same | 0.241 | 0.200 | 0.312 |
| Q_g | pC | VDDC charge at both PG edges at 12.8 kHz | 2.96 | 2.13 | 4.37 |

The delays are taken with the comparator in operation. Its input is driven with the model's
own waveform over two half-cycles, the source less the rail while PG is high and the pass
device's drop while PG is low, switched by PG itself. A turn-off delay taken from a slow ramp after a
long conduction came out about 0.1 us longer at tt than the whole circuit's (model bench and
a scratch rerun of its reverse deck, extracted core, see the failure notes), because the comparator's nodes are driven far
below their trip point while the source is below the rail.

### Agreement with the transistors

In the same run the `model` testbench simulates the whole circuit at the headline condition
(the pce testbench) and at 12.8 kHz (the reverse testbench), and compares the model with the
transistors. Besides PCE, it compares two figures that only the comparator sets: the pass
current when PG starts to rise at 12.8 kHz (read 10 ns before PG passes 10% of VREC, ahead of
the gate's own spike into VREC) and the lag from the source reaching VREC to PG starting to
fall at 3.2 kHz. A model without offset, hysteresis and delay gives 0.03 us and -0.003 mA for
these two, against 12.0 us and 0.30 mA with the tt parameters (unit test of the model).

| Figure, model / transistors | tt | ss_cold | ff_hot | sf_hot |
|---|---|---|---|---|
| PCE at 1.5 V, 3.2 kHz (%) | 97.91 / 97.69 | 97.68 / 97.61 | 96.60 / 96.42 | 97.65 / 97.55 |
| PCE error (points, limit 3 at tt) | 0.22 | 0.08 | 0.18 | 0.11 |
| Output over amplitude (%) | 88.46 / 88.48 | 88.42 / 88.46 | 88.54 / 88.52 | 88.29 / 88.31 |
| Turn-on lag at 3.2 kHz (us) | 12.03 / 11.52 | 11.82 / 11.51 | 12.47 / 12.02 | 12.47 / 12.15 |
| Lag error (%, tolerance 25 at tt) | 4.4 | 2.7 | 3.8 | 2.7 |
| Pass current at turn-off, 12.8 kHz (mA) | 0.296 / 0.356 | 0.149 / 0.200 | 0.272 / 0.347 | 0.293 / 0.348 |
| Current error (%, tolerance 25 at tt) | 16.9 | 25.5 | 21.5 | 16.0 |
| Reverse charge at 12.8 kHz (%) | 0.125 / 0.122 | 0.105 / 0.103 | 0.158 / 0.152 | 0.129 / 0.126 |

These figures come from the model bench on 2026-12-23, model against extracted core: at tt,
ss_cold and ff_hot from the run of `make sweep`
(`signoff sim signoff/kustra.toml model --corner tt,ss_cold,ff_hot`, whose parameter files are
in doc/records), and at sf_hot from `signoff sim signoff/kustra.toml model --corner sf_hot`.
The tt column is also that of `signoff run signoff/kustra.toml`, which judges the rows model_agreement (at most 3 points),
model_turnoff_current and model_turnon_lag (each at most 25%) at tt. At ss_cold the turn-off
current is 25.5% below the transistors', outside the 25% that holds at tt, and the model's
turn-off current is low at every corner. The figure is the small difference of the threshold
current (about 0.53 mA at tt) and the fall of the current during t_off, so a 10% error in
t_off moves it by about 8%. All of the reverse charge is static at every corner, in the
model and on the transistors, because the comparator turns the pass device off before its
current reverses.

### Sweeps

`make sweep` reruns the model testbench at tt, ss_cold and ff_hot and solves the model with
each corner's parameters over 1.2 to 1.8 V in 0.1 V steps and 0.8, 1.6, 3.2, 6.4 and
12.8 kHz into 5.5 kOhm and 2 uF, and over 0.5, 1, 2, 5.5 and 15.5 kOhm at 1.5 and 1.2 V and
3.2 kHz (doc/records/model_sweep.csv, model figures, 129 rows). Over the amplitude and
frequency range at 5.5 kOhm it gives:

| Corner | PCE (%) | Output over amplitude (%) | Reverse charge (%) |
|---|---|---|---|
| tt | 95.6 to 98.5 | 86.0 to 89.1 | at most 0.16 |
| ss_cold | 94.5 to 98.5 | 85.4 to 89.2 | at most 0.15 |
| ff_hot | 95.3 to 96.7 | 86.3 to 89.2 | at most 0.20 |

The lowest PCE and output are at 1.2 V and 12.8 kHz at every corner, and every point has
exactly one pulse a half-cycle. The timing part of the reverse charge is zero everywhere
except at ss_cold, where it reaches 0.02%.

![PCE and output ratio against amplitude, model and transistors](plots/amplitude.png)

The plot is drawn by `doc/plots/amplitude_plot.py` from the model sweep (lines, tt) and the
spot checks (points). The spot checks run the pce testbench on the extracted core at tt at the
four corners of the amplitude and frequency range and at 3.2 kHz, with a 0.2 us maximum step
at 12.8 kHz (doc/records/model_spot_tt.csv; doc/records/step_pce_12k8_tt.csv shows that the
testbench's 0.5 us step reads PCE about 0.3 points low at 12.8 kHz):

| Amplitude, frequency | PCE, model / transistors (%) | Output, model / transistors (%) |
|---|---|---|
| 1.2 V, 800 Hz | 96.26 / 96.21 | 87.58 / 87.52 |
| 1.8 V, 800 Hz | 98.45 / 98.20 | 89.06 / 89.39 |
| 1.2 V, 12.8 kHz | 95.61 / 95.64 | 85.97 / 86.31 |
| 1.8 V, 12.8 kHz | 98.31 / 98.00 | 88.25 / 88.42 |
| 1.2 V, 3.2 kHz | 96.07 / 96.01 | 87.11 / 87.15 |
| 1.5 V, 3.2 kHz | 97.91 / 97.69 | 88.46 / 88.48 |
| 1.8 V, 3.2 kHz | 98.44 / 98.14 | 88.97 / 89.14 |

At 5.5 kOhm the model is within 0.31 points of the transistors in PCE and 0.34 points in
output. Into 15.5 kOhm it reads PCE high, by up to 1.23 points at 1.8 V and 800 Hz. The cause of that
difference has not been traced.

At heavy loads the model is a guide only. At 1.5 V it gives 75.7, 91.1 and 95.9% PCE at 0.5, 1
and 2 kOhm at tt, against 78.2, 92.0 and 96.0% on the transistors (doc/records/loads_tt.csv).
At 1.2 V and 1 kOhm it gives 81.9% against 76.3%. At 1.2 V and 500 Ohm the model refuses the
point at tt and ss_cold, because its rail settles below its tables. On the transistors the
rail stays at 0.34 V there and the comparator never takes over.

## Layout

The four power and comparator blocks are drawn by Magic Tcl scripts with the kit's device
generators (`make layout`). Bias and trim stay schematics in this release. The areas are those
that `signoff run signoff/NAME.toml` reports, the sizes are printed by `doc/plots/layout_png.py`,
and the device counts are those of the extracted netlists in `signoff run signoff/kustra.toml`.

| Block | Size (um) | Area (um2) | Extracted devices |
|---|---|---|---|
| nvc | 53.2 x 115.0 | 6113 | 84 |
| active_diode | 18.6 x 42.2 | 783 | 12 |
| sub_bias | 6.5 x 6.5 | 42 | 2 |
| comparator | 124.8 x 92.7 | 11564 | 71 |

Every device of the NVC sits in its own guard ring, p+ to VSS around the NMOS and n+ to VNVC
around the PMOS, and a p+ ring to VSS separates the PMOS well from the NMOS row. The power straps
of the NVC and of the pass device are sized for 10 mA, above the peaks of a 500 Ohm load at
1.8 V. The common-gate pair of the comparator is one row of seven equal units (A B A B A B A),
and its current sinks are one interdigitated row (B A B A B A B A B), each row with a dummy at
both ends. The isolating switches MISO and MICO share the well of the pair, and the
calibration logic fills two rows of its own, with wells at VDDC, GMAX and VCAL.

| nvc | active_diode | sub_bias | comparator |
|---|---|---|---|
| ![nvc layout](plots/kustra_nvc.png) | ![active_diode layout](plots/kustra_active_diode.png) | ![sub_bias layout](plots/kustra_sub_bias.png) | ![comparator layout](plots/kustra_comparator.png) |

## Open items

Every row of the specification has a figure and is met, and the project's pending list holds
no part of it. These limits of this release remain:

- The model's pass current at turn-off misses the transistors' by 25.5% at ss_cold, outside
  the 25% that the project row allows at tt (see Model and sweeps). It is recorded, not a row.
- The model is a guide only below 2 kOhm, and it refuses a steady state whose rail lies below
  0.6 V.
- Bias and trim are simulated from their schematics and are not drawn. So is the trim
  oscillator, which is characterised at the corners, over the crossings and with 30 mismatch
  samples at tt, but not with ripple on the rail.
- The code is found in simulation, as described under Trim. The search in calibration mode
  runs in a Python bench on the transistors, and its logic follows in a later release. It
  lands within 2 mV of the target on every one of 30 samples at tt, ss_cold and ff_hot, but
  its closed landing budget exceeds 2 mV at ss_cold and ff_hot (see Trim search).
- The weak capacitive harvester gives no settled figure at sf_hot, and its settled-rail run is
  long (see Capacitive source and the README).
