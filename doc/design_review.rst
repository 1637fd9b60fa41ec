Design review
=============

The plan of KUSTRA was reviewed before any circuit was designed, and a second set of cases
was raised against it later. Each failing case below was worked by hand on the plan. The
table gives its severity, what was done about it, and the bench, row or run that covers it.
Figures in the failing cases are the hand estimates of the reviews. Figures in the fixes come
from the schematic, in the run that each names.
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
     - The trim law is kept logarithmic with 20 units of base current in each branch against
       a 1 unit step, both pair bodies at VREC, and unit sinks matched to about 2.4% (trim
       cell block run, 30 seeds). The centre step is 3.1 mV at tt without mismatch (trim
       bench), above the 2.7 mV budget, and the largest step of the 30 samples of row
       trim_step is 3.8 mV, so its margin is thin.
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
     - The target offset is 6.5 mV. The comparator decides in 0.21 us at tt (comparator block
       run), well inside the 1.1 us that the target was sized for, and the hysteresis is
       105 mV at tt and 102 mV at ss_cold at code 8 (comparator block runs), far above nine
       times the turn-off threshold.
     - Rows reverse_charge and single_pulse_fast at every corner, and the recorded reverse
       bench at ss_cold at codes 7, 8 and 9 (make record).
   * - R7
     - PCE at the terminals hardly moves with turn-off timing, so a model without a
       comparator passes model_agreement.
     - medium
     - The model bench will also print the model's reverse charge at 12.8 kHz against the
       transistors', and the planted model fault will act on a comparator parameter.
     - Not built yet (listed with the model).
   * - R8
     - About 4000 um of power devices in 5 to 10 um fingers extracts to several hundred
       devices and makes a start-up run too slow for CI.
     - medium
     - Power devices use 40 um fingers (94 fingers in NVC and pass device), the start-up run
       is 30 cycles, and faults aim at the short benches.
     - The CPU time of every bench at ss_cold, recorded in the README. The drawn core is not
       built yet (listed).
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
       with no help from delay: 105 mV at tt and 106 mV at ff_hot at code 8 (comparator
       block runs).
     - Project row single_pulse_slow: one pulse per half-cycle at 1.8 V, 800 Hz and ff_hot
       at code 11, whose offset at ff_hot is 12.8 mV (trim bench at ff_hot without
       mismatch).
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
       ss_cold a settled rail at 55 kOhm needs
       charge in only one half-cycle of two, so a sound circuit would fail it.
     - Bench startup, and the unit test of a rail that peaks early and falls back.
