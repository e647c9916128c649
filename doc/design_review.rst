.. ---------------------------------------------------------------- design_review.rst
.. Design review findings and their coverage
.. ----------------------------------------------------------------

=======================
Dig-Ramp design review
=======================

1. Scope
========

The converter's plan was reviewed before any circuit was drawn, by reading and
hand calculation only. Each finding below gives the case that breaks the plan,
its severity, the change made to the plan and the bench or run that now covers
it. A second reading of the plan added the cases of section 3. No limit of the
specification was eased by any of them.

2. First review
===============

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim spanned 0.6 to 1.55 of the untrimmed current while the
       untrimmed slope could fall to 0.62 of nominal, so the top code reached
       19.2 mV/us and inputs above about 1.47 V overflowed.
     - serious
     - Trim covers 0.64 to 1.70 of the untrimmed current in steps of 5.5 % or
       less. The untrimmed slope is held within 0.62 to 1.50 of nominal. The
       trim search fails when code 31 stays below 20 mV/us.
     - ramp bench at every corner (trim code, slope, untrimmed ratio); the
       search's own error; row bias_current
   * - R2
     - An input pair with its n-well on the common source couples the ramp
       into the floating held node through the whole gate-to-well capacitance,
       3.5 LSB at 0.85 V.
     - serious
     - The pair's n-well is on vdd, so only the overlap capacitance couples.
       The model fits the hold shift from a joint run of track-and-hold,
       comparator and ramp.
     - conversion bench (codes on transistors); model bench's hold-shift run
       and model_agreement, not built yet
   * - R3
     - With the ramp on the mirror's output side, the first-stage swing
       follows the common mode, which gives about 34 ns of delay spread.
     - serious
     - The ramp drives the diode side and the held input the output side, so
       the first-stage output starts near vss at every common mode.
     - comparator_delay at every corner
   * - R4
     - An input below the ramp start read full scale, and inputs up to 2 LSB
       above it wrapped through the latency correction.
     - serious
     - The logic samples the synchronised comparator in the hold clock and
       stores 0 with underflow. The latency correction is clamped at 0.
     - Icarus sequence test: below vramp0, at vramp0, vramp0 plus 1 LSB, above
       the ramp's end
   * - R5
     - The level shifter's worst case, 1.08 V logic against a 3.6 V rail with
       slow NMOS at -40 C, was never simulated.
     - serious
     - A level_shifter bench with its own row at vdd 3.6 V against each
       corner's logic rail, and a run at sf, -40 C.
     - row level_shifter_delay; the sf run, recorded with the results
   * - R6
     - Grounding the hold capacitor's bottom plate again does not remove the
       top switch's input-dependent charge.
     - minor
     - The bottom plate stays on vss. The top-plate switch is small with
       half-size dummies, and the pedestal is fitted at each corner.
     - track_hold bench (pedestal_mv); model bench, not built yet
   * - R7
     - 70 dB of CMRR over 1.2 V is 0.38 mV, which shows as 19 ns of delay
       spread, and the INL split had no share for the delay.
     - minor
     - The comparator is budgeted 15 ns of spread with 78 dB of CMRR. The INL
       split is 0.18, 0.12, 0.1 and 0.1 LSB for ramp, delay, pedestal and
       hold shift.
     - comparator_delay_spread; model_inl, not built yet
   * - R8
     - 1 GOhm changes 0.4 uA by 0.34 % over 0.25 to 1.6 V, not 0.2 %.
     - minor
     - Text corrected. The bow is 0.45 mV, inside its share.
     - ramp_linearity
   * - R9
     - From 200 kOhm with the slow capacitor, 4 us of tracking leaves 0.30 mV
       of a 1.2 V step.
     - minor
     - The source impedance limit is 100 kOhm. The conversion bench drives
       100 kOhm and converts 0.85, 0.35 and 0.6 V, so each conversion follows
       a channel step.
     - conversion bench; row hold_settle

3. Second review
================

The table below lists the cases of the second reading and what became of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Every bench converted a constant input, so the hold switch never had a
       voltage across it. A leaky or stuck switch gave correct codes, and
       200 pA on 2 pF moves a 1.45 V sample by 6 mV over 60 us.
     - serious
     - The conversion bench moves each input across the range three clocks
       after its hold edge, which the mux (off during conversion) and the
       hold switch must both block. The track_hold bench keeps the mux on,
       samples 1.45 V and drives the input to 0.3 V for 64 us at every
       corner, 85 C included, so the hold switch alone stands the voltage.
     - rows hold_droop and conversion_corners
   * - S2
     - The start-up figure measured settling to the bias's own final value,
       so a bias stuck at zero current passed.
     - serious
     - The startup bench fails unless the current after each supply ramp
       matches the live operating point within 2 %, and the live current
       itself must lie within 3.1 to 7.5 uA.
     - rows bias_startup and bias_current
   * - S3
     - Trim was called static, but one trim setting holds the slope only over
       a few degrees, so a part trimmed at 27 C loses the top of the range at
       -40 C.
     - serious
     - The pin table and the datasheet state that trim is set again after a
       temperature change, with a procedure on the spare input.
     - README, section on trim; no bench

4. Points found while building
==============================

Two statements of the plan did not hold once the blocks were simulated.

The plan's block table has the comparator's output falling at the trip. With a
common-source stage and an inverter after the first stage, whose output rises
at the trip, the comparator's output rises. level_down inverts it, so cmp falls
at the trip, and the logic counts until the synchronised cmp falls. The design
follows this chain.

The plan puts the hold shift at about 0.3 % of the ramp's travel. With vhold
floating on 2 pF at tt, the comparator moved it by 6.7 mV for a 0.9 V input,
about 1 % of the travel (hand run of the comparator with the track-and-hold's
capacitor). Only 0.43 mV of it builds up between 0.25 and 0.5 V, and about
4 mV builds up in the last 0.35 V before the trip, as the hold-side channel
forms. The near-trip part is much the same at every input and acts mostly as
an offset. The model's fit of p(vin), which is not built yet, must absorb it,
and model_agreement will show whether it does.
