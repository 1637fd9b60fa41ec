Design review
=============

The plan of KUSTRA was reviewed before any circuit was designed, and a second set of cases
was raised against it later. Each failing case below was worked by hand on the plan. The
table gives its severity, what was done about it, and the bench, row or run that covers it.
The failing cases of R1 to R9 are hand estimates on the plan. Those of C1, C2 and D1 to D8
come from reruns of the first circuit, and those of D9 and D10 from the plan for the model
and the drawn core. E1 to E5 were raised against the plan of the second release and F1 to F5
against its first work, and their failing cases are hand estimates, except where a fix names
a run. G1 to G5 come from a reading of the first release-2 landing with diagnostic runs, and
H1 to H5 from a reading of the plan to repair it. Each figure in the fixes names the run that
made it and its netlist: the schematic, or
the extracted core (nvc, active_diode, sub_bias and comparator drawn, bias and trim from
their schematics).
A case that is still open is listed in ``signoff/pending`` as well.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - At 1.2 V, 3.2 kHz, 200 nF and 55 kOhm at ss_cold, the pass device used as a diode
       lifts the rail to only about 0.45 V, below what the bias and the comparator need, so
       the active diode never takes over.
     - high
     - The comparator holds PG low until the bias asserts READY, so the pass device conducts
       fully and the NVC lifts the rail to about one PMOS threshold plus 0.15 V. READY is a
       port of bias and comparator.
     - Rows startup_cycles and startup_active at every corner, and the project rows of bench
       low_rail (bias, trim and comparator on a rail held at 0.6 V at ss_cold).
   * - R2
     - A start-up bench that takes the settled value from its own run passes a rail stalled
       at 0.47 V, a bias stuck at zero passes a 10% settling test at once, and one PG edge of
       an unbiased comparator counts as switching.
     - medium
     - The startup bench takes the settled value from a precharged twin at the same corner,
       active_at_80pct needs a full PG pulse in both half-cycles, and bias_startup gives no
       figure below half the nominal bias current.
     - Benches startup and bias_startup, with the unit tests of their measurements, and the
       planted fault bias_startup_gate, which gates the bias start-up device with READY
       instead of its complement and must fail bias_startup.
   * - R3
     - At 12.8 kHz a rail that still charges inflates the forward charge, so a true 3.9%
       reverse charge reads 3.0%.
     - medium
     - The reverse bench precharges the rail to 0.9 times the amplitude, subtracts C x dV of
       the window from the forward charge, and gives no figure if the rail drifts more than
       10 mV.
     - Row reverse_charge, and the unit test of the reverse-charge arithmetic on a waveform
       with a known answer and a drifting rail.
   * - R4
     - With a 4 mV centre step, the logarithmic trim law and 3% unit mismatch make the
       largest step about 5.1 mV.
     - high
     - The trim law is kept logarithmic, both pair bodies sit at VREC, and the unit sinks are
       matched to about 2.4% (a scratch run of the trim cell with 30 seeds in the first
       release, not kept). The base sinks were raised
       under D5, so the centre step is 2.3 mV at tt without mismatch (trim bench, extracted
       core) and the largest step
       of 30 samples is 2.84 mV at tt (row trim_step, extracted core).
     - Rows trim_step, trimmed_offset and trim_range, and the trim search test on a
       synthetic logarithmic law.
   * - R5
     - Coverage measured against a window centred on zero passes a trim that leaves a 4.3 mV
       residual when the target is off centre.
     - medium
     - Coverage is taken against the window of untrimmed offsets that the sample's own trim
       can bring to the target.
     - Row trim_range, and the trim search test with an off-centre target.
   * - R6
     - At ss_cold the comparator delay, the PTAT offset and the code error leave about 2.8%
       reverse charge against 3%, and 3.3% if the delay is 1.5 us.
     - medium
     - The target offset is 7.5 mV (raised under D3). The comparator decides in about
       0.21 us at tt, well inside the 1.1 us that the target was sized for, and the
       hysteresis is 104 mV at tt at code 8 (a scratch run of the comparator schematic, not
       kept), far above nine
       times the turn-off threshold. Reverse charge is 0.12, 0.10 and 0.15% at tt, ss_cold
       and ff_hot (row reverse_charge, extracted core).
     - Rows reverse_charge and single_pulse_fast at every corner, and the recorded reverse
       bench at ss_cold at codes 5, 6 and 7 (make record).
   * - R7
     - PCE at the terminals hardly moves with turn-off timing, so a model without a
       comparator passes model_agreement.
     - medium
     - The model bench compares two figures that only the comparator sets (see D9), and
       splits the reverse charge at 12.8 kHz into the part while PG is high and the part
       after the current reverses, for model and transistors. The planted fault of D10 acts
       on the comparator's offset.
     - Rows model_turnoff_current and model_turnon_lag at tt, the model's unit tests, and the
       planted fault trim2_steering_swapped.
   * - R8
     - About 4000 um of power devices in 5 to 10 um fingers extracts to several hundred
       devices and makes a start-up run too slow for CI.
     - medium
     - Power devices use 40 um fingers, the start-up run is 30 cycles, and faults aim at the
       short benches. The drawn core extracts to 137 devices (84 in nvc, 12 in active_diode,
       2 in sub_bias, 39 in comparator with its dummies).
     - The CPU time of every bench at ss_cold on the extracted core, in the README. The
       longest is pce at 46 s a run and startup at 108 s.
   * - R9
     - With the input idle only one comparator branch draws trim current, so the quiescent
       current moves with the trim code.
     - low
     - The quiescent row is measured at the nominal code.
     - Row quiescent, and the recorded sweep of quiescent current over all codes at tt
       (make record).
   * - C1
     - Hysteresis sized for 15 ohm and a 7 mV offset lets the diode chatter at 1.8 V and
       800 Hz, where the on-resistance falls to about 10 ohm and a trimmed offset of 9 mV
       trips at 0.9 mA. After turn-off VNVC jumps by 0.9 mA x 116 ohm, above a 70 mV
       turn-on threshold.
     - medium
     - The hysteresis is sized for the lowest on-resistance and the largest trimmed offset,
       with no help from delay: 104 mV at tt and 114 mV at ff_hot at code 8 (scratch runs
       of the comparator schematic, not kept).
     - Project row single_pulse_slow: one pulse per half-cycle at 1.8 V, 800 Hz and ff_hot
       at code 8, whose offset at ff_hot is 10.7 mV (trim bench at ff_hot without mismatch,
       extracted core), above the highest trimmed offset of 7.19 mV there (trim table).
   * - C2
     - With READY low the pass device is held on, so the 200 nF rail follows the input and
       passes 80% of its settled value in the first cycle, before the comparator is alive. A
       first-crossing definition then reports about one cycle with PG still held low, and
       fails startup_active for a circuit that starts properly.
     - medium
     - The crossing is the last upward crossing of 80% of the settled value, after which the
       rail stays above it to the end of the run. cycles_to_80pct is the end of the cycle that
       holds it, and active_at_80pct checks PG in both halves of that cycle. A rail that ends
       below 80% gives no figure, which fails the row. The suggested rule (a whole cycle above
       80% with pulses in both halves) was not taken, because in the startup bench at tt and
       ss_cold a settled rail at 55 kOhm needs charge in only one half-cycle of two, so a
       sound circuit would fail it.
     - Bench startup, and the unit test of a rail that peaks early and falls back.
   * - D1
     - At the 0.5 us maximum step the trapezoidal rule makes the pass current alternate by
       about 0.1 mA from point to point. Reverse charge at 12.8 kHz read 0.63, 0.39 and
       0.79% at tt, ss_cold and ff_hot, against 0.091, 0.075 and 0.21% under gear, and a
       capacitive-source run at ff_hot counted 27 pulses in 20 half-cycles.
     - high
     - Every configuration integrates with gear and trtol=1 (``[spice] options``), and the
       trim search's deck takes the same options from its header. trtol=1 was added because
       under the default a run at ff_hot and 1.8 V jumped within one 12 ns step from forward
       conduction to 28 mA flowing back through the NVC, a state that a 50 ns maximum step
       never reached. Halving the maximum step at tt moves PCE from 97.69 to 97.71% and
       reverse charge from 0.1221 to 0.1218% (step checks, make sweep, extracted core). Most of the reverse charge
       that remains is the comparator's static current leaving through VREC while the diode
       is off.
     - The recorded step checks in doc/records (make sweep), and the old and new figures of
       every row in the README.
   * - D2
     - Under gear the headline bench at tt counts 21 pulses in 20 half-cycles. Right after
       turn-on VNVC - VREC is only about 8 mV above the turn-off threshold, ITB sits at the
       first inverter's trip point, and a small kick undoes the decision within 70 ns. Also
       seen at 1.8 V on ss with low resistors and at 15.5 kOhm at tt.
     - high
     - Two weak keepers on STOP, driven from GATEB (MKS pulls it low while PG is low, MKSP
       pulls it high while PG is high), make the first inverter and the gate a latch in both
       directions, so a kick at turn-on or turn-off no longer reverses a decision. The
       off-state hysteresis is not widened. MKSP is a low-threshold device, because the
       crossing runs found a half-finished turn-off at sf, 70 C, 1.8 V and 800 Hz with a
       standard one (failure notes). Exactly one pulse per half-cycle at 1.2, 1.5 and
       1.8 V at every corner and at 15.5 kOhm at tt (``signoff run signoff/kustra.toml``,
       extracted core).
     - Project rows single_pulse_amplitude (1.2 and 1.8 V at 3.2 kHz, every corner) and
       single_pulse_light_load (15.5 kOhm at tt), with the locked rows active_switching and
       single_pulse_fast.
   * - D3
     - The offset falls by about 3.1 mV from 27 to 70 C. At the code chosen at tt, the lowest
       of 30 samples is 2.32 mV at ff_hot, and a part that reaches a negative offset latches
       on and drains the rail (950 uA at code 1).
     - high
     - The target offset was raised from 6.5 to 7.5 mV, and the nominal code is now 6. At each
       sample's tt code the lowest trimmed offset of 30 samples is 6.34, 5.79 and 3.98 mV at
       tt, ss_cold and ff_hot (trim table, extracted core). With the latching comparator of
       D2, code 1 (offset -4.5 mV at tt) no longer latches on in the latch bench.
     - The recorded trim table over corners in doc/records (make record), and the
       comparator's own row comparator_offset (2 to 13 mV at every corner).
   * - D4
     - A latch needs the pass device conducting when the input goes idle. A source stopped at a
       zero crossing leaves PG high, so even code 1 passes, and with a light load no restart
       pulse is due, so a restart clause there fails a sound circuit.
     - high
     - Bench latch enters the idle state both ways (input idle while the rail ramps to 1.3 V,
       so READY takes over while PG is held low, and the source stopped at a peak while the
       pass device conducts). It gives no figure unless PG was low at the entry. It runs at
       code 5, whose offset without mismatch (4.7 mV at ss_cold, 2.9 mV at ff_hot, trim bench
       with --samples 0, extracted core) lies below that of every trimmed sample. The current into VREC and VDDC after 20 idle cycles is
       0.53 uA at ss_cold and 0.79 uA at ff_hot (``signoff run signoff/kustra.toml``, extracted
       core). At code 1 it is 0.56 to 0.85 uA, so this
       comparator does not latch there either. Bench restart checks one pulse per half-cycle
       in cycles 4 to 6 after the source restarts, with 5.5 kOhm.
     - Project rows idle_after_stop and restart_pulses at ss_cold and ff_hot, and the recorded
       latch run at code 1 (make sweep).
   * - D5
     - The largest step of 30 samples is 3.8 mV at tt and 4.06 mV at ff_hot against 4 mV,
       while coverage (-0.38 to 0.18) shows the window three times wider than the spread.
     - medium
     - The base sinks were raised to four 10/8 devices in MNA and five in MNB, so one trim
       unit moves the branch ratio less, and RH was shortened to 238 um to keep the
       hysteresis near 104 mV. The largest step of 30 samples is 2.84, 2.65 and 3.12 mV at
       tt, ss_cold and ff_hot, and coverage lies within -0.26 and 0.67 (trim table,
       extracted core).
     - Rows trim_step and trim_range at tt, and the recorded trim table at ss_cold and
       ff_hot.
   * - D6
     - With the input stopped, the rail loses 1.6 uA at ff_hot (1.3 uA back through the pass
       device at Vgs = 0) against 0.52 uA at tt.
     - low
     - The pass device was lengthened from 0.15 to 0.18 um and widened from 400 to 480 um,
       which keeps its on-resistance (16.4 ohm at ss_cold, row diode_ron of
       ``signoff run signoff/kustra_active_diode.toml``, extracted) and cuts its
       off-state leakage. Quiescent current is 0.61, 0.52 and 0.78 uA at tt, ss_cold and
       ff_hot, of which 0.37, 0.32 and 0.47 uA enter at VREC (quiescent bench over corners,
       make sweep, extracted core).
     - Row quiescent at tt, and the recorded quiescent bench at every corner with its split
       (make sweep).
   * - D7
     - Reverse charge rises with amplitude, to 1.61% at 1.8 V and 12.8 kHz on ff with high
       resistors under gear.
     - low
     - No fix is needed against the 3% limit, and it is kept as a recorded crossing. With
       the changes of this release the same case (ff with high R and C, 70 C, 1.8 V,
       12.8 kHz) gives 0.42%, the highest of the crossings, against 0.13% at ff_hot
       (crossings of the reverse bench, extracted core).
     - The recorded reverse bench at 1.2 and 1.8 V over the crossings (make sweep).
   * - D8
     - A swapped common-centroid unit or a missing contact changes neither connectivity nor
       size, so DRC, LVS and a capacitance-only extraction all pass it.
     - low
     - The planted layout fault lands the pass device's well tap on VREC instead of VMAX.
       Magic's DRC still passes it, and LVS reports VREC with an extra pfet body and VMAX
       with one missing.
     - The [[fault]] well_tap_on_vrec in signoff/kustra_active_diode.toml, caught by check lvs.
   * - D9
     - Most of the reverse charge at 12.8 kHz is the comparator's own current leaving
       through VREC while PG is high, and a model without offset, hysteresis or delay gives
       the same PCE and output ratio within a point, so model_agreement cannot tell whether
       the model sees the comparator.
     - medium
     - The model bench prints, for model and transistors, the pass current when PG starts to
       rise at 12.8 kHz and the lag from the source reaching VREC to PG starting to fall at
       3.2 kHz, and the reverse charge split into its static and timing parts. The model
       takes its offset, hysteresis and slope-dependent delays from the comparator with
       bias and trim, driven by the model's own input waveform. At tt the model gives 0.30
       against 0.36 mA and 12.0 against 11.5 us, so errors of 17 and 4% against a
       tolerance of 25% (model bench of ``make sweep``, 2026-12-23, extracted core). At
       ss_cold the turn-off current is 0.15 against 0.20 mA, 25.5% and outside the
       tolerance, which is recorded, not a row.
     - Rows model_turnoff_current and model_turnon_lag at tt (tolerance 25%), and the unit
       test in which zero offset, hysteresis and delay move both figures by more than 25%.
   * - D10
     - Once the core is drawn, a fault on a drawn cell's schematic breaks only LVS, and a
       quarter-width pass device or halved trim sinks pass every row, so no planted circuit
       fault moves a figure of the model.
     - medium
     - The fault is planted in trim, which stays a schematic. Swapping the two steering
       gates of the 4-unit group made the offset step by 16 to 21 mV between codes 3 and 4,
       7 and 8, and 11 and 12 on the first release's trim (trim search without mismatch at
       tt on a patched copy, extracted core, 21.0 mV largest step), and 16.4 mV on the
       release-2 trim, whose patch swaps SEL2 and SEL2_N (same run, comparator extracted,
       2026-12-23). On the first release's trim it moved the model's turn-off threshold at the nominal code from
       +7.5 to -1.7 mV. The model then predicts a turn-off current of -0.41 mA and a reverse
       charge of 1.87% at 12.8 kHz against -0.39 mA and 1.78% on the transistors (model
       bench at tt on a patched copy, extracted core).
     - The [[fault]] trim2_steering_swapped in signoff/kustra.toml, which must fail
       trim_step.
   * - E1
     - A re-arm lockout that allows one turn-on a half-cycle would hold the first "off"
       decision of a calibration, so every later trial would read "off" and the search would
       end at code 0 to 3.
     - high
     - There is no lockout. DEC is taken from the decision itself, ahead of anything that
       holds it, and in calibration MKSP is held off and a copy of MKS stays on, so the
       decision has no hysteresis and follows its input both ways. A calibration entered
       while the pass device conducts starts with the decision far on the "on" side, and DEC
       then took 2.6 us at tt to fall back to the trip, longer than the settling time within
       calibration. The search therefore raises CAL three settling times ahead of its first
       trial code.
     - Row dec_settling (VCAL steps of 0.5 mV to either side of the calibration trip and the
       code steps 0, 15, 0, at codes 0, 6 and 15 at every corner), and row search_landing,
       whose first trial enters calibration from conduction with VNVC 0.2 V above the rail.
   * - E2
     - A lockout of one pulse a half-cycle turns the active diode passive on a weak
       capacitive source, whose current stays below the turn-off current, and a pulse count
       would pass it.
     - high
     - There is no lockout, and the capacitive source is judged by energy: load power
       against an ideal bridge on the same source, and the share of the forward charge
       carried with PG low. At the weak source (22 nF, 1.2 V, 800 Hz, 55 kOhm) four or five
       pulses carry each half-cycle and more than 99.9% of the charge flows with PG low at
       every corner. The load power misses 85% at tt and ff_hot, because after the last
       pulse of each half-cycle Cp keeps a residue of up to the turn-on threshold, which is
       lost twice, and the rail relaxes between four and five pulses a half-cycle with a
       110 ms time constant. Three attempts are recorded in doc/attempts.
     - Rows piezo_active_weak and piezo_power_weak at every corner (the latter pending), the
       recorded grid and 30 samples at tt (make piezo).
   * - E3
     - A CAL that powers up high beats the start-up hold, the pass device becomes a plain
       diode and the rail stalls below the level at which READY rises.
     - high
     - The comparator takes CAL through a gate with READY, with low-threshold pull-ups that
       hold the calibration enable low on any rail while READY is low, so PG stays held low
       during start-up. The oscillator has its own enable and stop keeper, for a start flag
       from the turn-on count and a glitch-free stop from a registered DONE.
     - Rows cal_start_hold and cal_after_ready of bench cal_hold (CAL high from power-up on a
       1 ms rail ramp) at every corner, and rows osc_start and osc_stop. The start-up bench
       with the logic set high through .ic belongs to the search logic, which is not built
       yet (pending).
   * - E4
     - A reference above the rail cannot be made, and with the first steps of up to 2.84 mV
       the search's landing error does not close within 2 mV.
     - high
     - The calibration shift is a group of 5 trim units that sits on ITB while CAL is low and
       moves to ITA while CAL is high, with VCAL tied to VREC, so no node lies above the rail.
       A first group of 10 units added to ITA gave a shift that grew with the code (8.10 mV
       at code 6 and 9.70 mV at code 15 at tt, calibration bench), and a part whose crossing
       lay at code 12 landed 2.75 mV from the target. Moving the group makes the shift five
       steps of the trim's own law, which vary by little over the codes where parts land.
       The unit is 3/16 with eight fixed units on ITA, for a centre step of about 1.65 mV
       with code 7 nominal, and the shift is placed half a centre step above the target.
     - Rows calibration_trip (within 0.3 mV), calibration_shift_sigma (at most 0.2 mV),
       search_landing (at most 2 mV on 30 samples at tt, worst 1.79 mV), the trim rows, and
       the landing sum in the README. The recorded search at ss_cold and ff_hot (make record)
       lands beyond 2 mV on 9 and 1 of 30 samples. A VNVC 50 mV above the rail moves the
       calibration decision by more than 0.8 mV at tt, which the calibration and dec_step
       benches, with VNVC at the rail, cannot see. That is open and pending.
   * - E5
     - The drawn IP and the new rows overrun CI.
     - medium
     - The capacitive-source rows run at their two binding points from a precharged rail,
       and the grid over capacitance, frequency and amplitude is the make target piezo. The
       top cell kustra keeps no logic and no oscillator, and the AUTO selector sits in the
       analog trim cell.
     - The CPU times at ss_cold in the README. The device counts and CPU time per time point
       before and after bias, trim and osc are drawn belong to the drawing of those blocks,
       which is not done yet (pending).
   * - F1
     - A source that gives the headline's power (110 to 130 nF, near 4 mA peak) reaches the
       turn-off current only at the end of each conduction, so a lockout would lose only
       about 4% of the charge and pass both energy rows. The weak source was in no row.
     - high
     - Rows at two binding points, the headline source (130 nF, 1.5 V, 3.2 kHz, 5.5 kOhm) and
       the weak source (22 nF, 1.2 V, 800 Hz, 55 kOhm), and a recorded grid with capacitance
       as an axis.
     - Rows piezo_power_headline, piezo_active_headline, piezo_power_weak and
       piezo_active_weak at every corner, and make piezo.
   * - F2
     - With both inputs on VREC inside the cell, no bench can ramp the calibration input,
       and an error of the matched switch is never measured.
     - high
     - VCAL is a comparator port, tied to VREC in the top cell. The calibration path has a
       copy of each switch of the operating path, and a small sink on ITB makes up for the
       regeneration of the keeper loop at turn-off, which the calibration trip does not have.
     - Rows calibration_trip at codes 0, 6 and 15 at every corner, and
       calibration_shift_sigma on 30 samples at tt.
   * - F3
     - The search's last decisions sit within about 1 mV of the shift, where DEC is slowest,
       and a settling time taken at codes 0 and 15 alone would let the search read a stale
       DEC.
     - medium
     - The DEC bench finds the static trip from a fast and then a slow pair of ramps in both
       directions and steps VCAL 0.5 mV to either side of it. It also prints the smallest
       of 0.5, 0.3, 0.2, 0.1 and 0.05 mV that settles within the row's limit, and that
       overdrive joins the landing sum in the README. The Python search reads DEC at the
       row's limit of 1.5 us, and the oscillator's shortest period is 3.86 us (sf_hot, 0.9 V
       rail).
     - Rows dec_settling, search_landing and osc_frequency.
   * - F4
     - "CODE stays nominal until DONE" keeps the trial codes from the trim, and a bench that
       compares with the nearest code fails a correct search on the samples where the first
       code past the crossing is not the nearest.
     - medium
     - The trim's selector passes CODE while AUTO is high, so the search's trial codes reach
       the sinks while CAL is high. The Python search keeps a trial bit while DEC reads low
       and is judged on the offset it lands on, not on a code.
     - Row search_landing. The code contract of the logic (trial code while CAL is high,
       nominal code until DONE, the result after it) and its bench against a reference
       search belong to the search logic, which is not built yet (pending).
   * - F5
     - Logic in the top cell would label every figure of the specification schematic and
       slow every bench.
     - high
     - The top cell kustra keeps no logic. It ties CAL low, CODE to the nominal code and VCAL
       to VREC, and its new port AUTO is tied low in every bench of the specification's rows.
       The oscillator is a cell of its own and is not placed in kustra.
     - The port table in the README. The second top cell kustra_auto, with search and osc,
       belongs to the search logic (pending).
   * - G1
     - With VNVC equal to VDDC, MXA and MXB are both off and GMAX floats (1.11 V on a 1.35 V
       rail at tt, code 8, CAL high), so MISO's gate sits below its source and MISO leaks
       from VNVC into SB. At ff_hot with VNVC at 1.8 V it leaked 103 nA and moved the
       calibration trip by 0.31 mV.
     - high
     - The sense input is isolated by a T switch, MISOA and MISOB in series, whose middle node
       MTI holds on VREC while CAL is high. Both gates are driven from VDDC, and the VCAL path
       has the same devices, so no gate in the sense path rests on a floating node. The
       maximum selector that made GMAX is gone.
     - Row calibration_live_input at codes 0, 7 and 15, 800 Hz and 12.8 kHz, every corner
       (the old cell kept DEC on the wrong side for 0.335 of the cycle at ff_hot, code 7,
       800 Hz), and calibration_trip at every corner.
   * - G2
     - Each trial of the search bench started in conduction from an ideal VNVC source, while
       on chip CAL rises once, the pass device stays off and VNVC follows the harvester.
     - high
     - The search bench drives VNVC from a harvester through 100 ohm and the NVC, with the pass
       device and the substrate-bias pair as on chip. CAL rises once, three clock periods
       after a turn-on, and each trial's transient replays the trials already decided at the
       contract's edges.
     - Rows search_landing and search_agreement on 30 samples at tt.
   * - G3
     - The first decision after CAL rises leaves the state of conduction slowly, and slower
       the higher VNVC sits (ss_cold sample 25: 3 us at the rail, 10 us with VNVC 0.2 V above
       it), so the search kept code 8 wrongly on the worst samples.
     - high
     - The cause was MISO's gate charging from GMAX when CAL rose, which collapsed GMAX for
       about 12 us while MISO passed 0.77 uA from VNVC into SB (failure notes). The T switch
       driven from VDDC removes it. The code contract waits W = 8 clock periods from CAL to
       the first sample, about twice the slowest settling from conduction at the fastest
       clock.
     - Row dec_conduction_settling at codes 0, 8 and 15, every corner, and the recorded
       30-sample searches at ss_cold and ff_hot (make record).
   * - G4
     - The weak-source row read 10 cycles of a rail that relaxes with 110 ms while the pulse
       count beats between four and five a half-cycle, so it said where the beat sat, not
       what the part delivers.
     - medium
     - The piezo bench finds the rectifier's own settled rail from short precharged runs,
       interpolated to zero net charge into the storage capacitor, and measures a window of
       whole beats of the pulse count. It gives no figure where the rail moves by more than
       0.5 % of the window's forward charge. The 85 % limit and the four corners stand.
     - Rows piezo_power_weak and piezo_active_weak at every corner, and the settled-state
       tests in tests/test_piezo.py.
   * - G5
     - The shift follows absolute temperature while the target does not, so the landing sum
       with the step term of tt exceeds 2 mV at ss_cold and ff_hot.
     - medium
     - The README states the landing sum at tt, ss_cold and ff_hot with every term from a run
       at that corner, and says plainly by how much 2 mV is not held at ss_cold and ff_hot.
     - The README's landing budget and the recorded 30-sample searches at ss_cold and ff_hot
       (make record). The searches at one temperature and operation at another belong to the
       search logic (pending).
   * - H1
     - A worst-case landing bound passed searches whose first bit was wrong.
     - high
     - A per-sample agreement figure: the long-settled calibration trips at the chosen code
       and at the next code up must straddle the shift, as the search rule requires, except
       where the deciding trip lies within the corner's resolved overdrive.
     - Row search_agreement on 30 samples at tt, and the recorded searches at ss_cold and
       ff_hot with the same figure (make record).
   * - H2
     - A ramped trip crosses in about 1.5 us at whatever phase of VNVC the deck gives, while a
       leak can act only near VNVC's peak, so a ramp could pass a circuit that leaks.
     - high
     - VCAL is held 0.1 mV to either side of the trip taken with VNVC 50 mV below the rail
       for one whole harvester cycle after settling, at 800 Hz and 12.8 kHz.
     - Row calibration_live_input at codes 0, 7 and 15 and both frequencies, every corner.
   * - H3
     - The step from conduction was tested milder than on chip, where VNVC climbs to about
       0.5 V above the rail once the pass device is held off and CAL rises a few
       microseconds after a turn-on.
     - high
     - dec_step steps from conduction into calibration with VNVC then at 0.2 and 0.5 V
       above the rail, and the search bench raises CAL three clock periods after a PG
       falling edge.
     - Rows dec_conduction_settling at codes 0, 8 and 15, every corner, and search_landing.
   * - H4
     - The plan's allotments add to about 2.45 mV, so the landing budget does not close at
       the limits the plan sets, and the shift's temperature law puts it above 2 mV at
       ss_cold and ff_hot.
     - medium
     - The README's landing budget takes every term from this release's runs, including
       calibration against operation under mismatch and the overdrive left at the
       contract's read time, and states the sum at tt, ss_cold and ff_hot.
     - Rows calibration_trip_samples (worst of 30 samples at tt, at most 0.2 mV),
       search_landing and search_agreement, and the README's landing budget.
   * - H5
     - The work order contradicted the code contract, and the search bench read DEC 1.5 us
       after each change while the logic samples it through two flops periods later.
     - medium
     - The code contract is stated once in CLK edges in the README, and the search bench
       replays exactly those edges at each corner's fastest clock period.
     - Row search_landing and the README's code contract. The logic's own bench belongs to
       the search logic (pending).
