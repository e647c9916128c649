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
     - conversion bench (codes on transistors); model bench's hold-path run
       and model_agreement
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
     - track_hold bench (pedestal_mv); model bench
   * - R7
     - 70 dB of CMRR over 1.2 V is 0.38 mV, which shows as 19 ns of delay
       spread, and the INL split had no share for the delay.
     - minor
     - The comparator is budgeted 15 ns of spread with 78 dB of CMRR. The INL
       split is 0.18, 0.12, 0.1 and 0.1 LSB for ramp, delay, pedestal and
       hold shift.
     - comparator_delay_spread; model_inl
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
an offset. The model's fit of p(vin) absorbs it, and model_agreement is 1 LSB
or less at every corner (signoff sim of the model bench at each corner on
commit f068988).

5. Review of the first transistor cut
=====================================

The first cut that converted at every corner was simulated again outside
sign-off, on copies of its schematic netlists, with the held node floating as
in the converter. The change that this forced to the plan (section 3 of the
architecture, the comparator held through tracking) was then read once more.
The table below lists the findings on the cut. Figures marked with a run name
come from ``signoff sim`` of that bench at that corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With vhold floating on 2 pF the held node rose between the hold edge
       and the trip by 0.47 mV at 0.26 V, 6.10 mV at 0.60 V and 7.18 mV at
       1.50 V (tt, trim 11). The trip level less the input bowed by 1.56 LSB
       against its end-point line at tt and 1.11 LSB at ss_cold, and 1.50 V
       read 493 at ff_cold where the line through 0.35 and 0.85 V gives 495.4.
       comparator_delay missed it, because its 10 kOhm source restores vhold.
     - serious
     - The comparator is clamped through tracking (clamp_h pulls its common
       source and its first-stage output to vss) and released one clock
       after the hold edge. The logic samples underflow four clocks after the
       release. The cut with the comparator live through tracking bowed
       2.92 mV with a three-point error of 0.54 LSB (signoff sim of hold_shift at tt on the schematic, the
       low-overdrive tail in place). Clamped, it bows 0.45 to 0.63 mV with
       0.009 to 0.025 LSB at the four corners, with the comparator, bias and
       ramp source extracted (CI run on commit eb16a8b), and 0.40 to 0.55 mV
       at the six crossings.
     - rows hold_path_bow and hold_path_three_point at every corner; planted
       fault comparator_live_in_track
   * - H2
     - At ff_cold the hold edge stepped the held node by -2.6 mV at 0.35 V
       and -1.7 mV at 0.85 and 1.5 V.
     - minor
     - The same clamp, so the pair is in one state at every hold edge.
     - hold_shift, which includes the step in each trip level
   * - H3
     - At 1.5 V common mode on 3.0 V at ss_hot the upper of two stacked tail
       devices sat 15 mV into triode. The tail fell 1.8 % and the delay
       stepped from 64.7 to 71.9 ns between 1.2 and 1.5 V, most of the
       7.85 ns spread.
     - serious
     - One long tail device (w=96u l=4u) biased near weak inversion from a
       local diode, which keeps 119 mV of vds above its saturation voltage
       at 1.6 V on 3.0 V at ss_hot. The spread there fell to 2.8 ns on the
       extracted comparator (CI run on commit eb16a8b).
     - row comparator_tail_margin (50 mV) at every corner; delays at 0.25 and
       1.6 V printed by comparator_delay
   * - H4
     - The ramp rested 1.2 to 2.8 mV above vramp0 and stepped -0.8 mV at its
       release, an offset of 0.5 to 1.1 LSB.
     - minor
     - No circuit change. The ramp bench prints rest_offset_mv and
       release_step_mv, and the offset is one of the untrimmed offsets that
       the datasheet states. At ss_hot the extracted ramp source gives
       2.83 mV and -0.83 mV (ramp on signoff/ramp_source.toml).
     - ramp bench figures; datasheet
   * - H5
     - The reference current moved about 4 %/V with vdd, and the gain with
       it, because DIBL in the eight copies of the beta multiplier moved
       their drain current.
     - minor
     - NMOS cascodes on the 1:8 pair hold its drains at one voltage. The
       coefficient is 0.26 to 0.32 %/V at the four corners with the bias
       extracted (startup, CI run on commit eb16a8b).
     - row bias_supply_coefficient, 1 %/V either way
   * - H6
     - The live copy of the startup bench converged at ss_hot only through
       ngspice's transient fallback, and read 0.05 % low.
     - minor
     - Nodesets on every node of the live bias and its comparator, and the
       ramp loads at trim code 31 so that no switched-off stack floats.
       With the bias extracted the unpowered copies still defeated the
       operating point, so the ramped supplies read vdd in the operating
       point and the supply sweep, and the transient starts from rest.
     - startup at every corner
   * - H7
     - With vdd up and vdd_logic at 0 V every shifter kept its power-up
       state, so two mux enables could be on together and join two channel
       sources through two gates.
     - minor
     - Each shifter has a detector of the logic rail, powered from vdd, that
       holds its output low until vdd_logic rises. Its static current is
       zero in both states.
     - row level_shifter_power_up (enables on after 20 us with vdd_logic at
       0 V, for 1 us and 100 us vdd ramps, must be 0)

6. Review of the change to the hold path
========================================

The table below lists the cases of the reading of the change and what became
of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A hold-path bench whose slices wait just below their inputs puts every
       slice in the cut's low-input state, so it reads little bow while the
       converter bows 2.6 mV.
     - serious
     - Every slice of hold_shift runs the converter's sequence from vramp0
       at the searched trim, with the release through a level shifter.
     - hold_path_bow; planted fault comparator_live_in_track, which must fail
       it
   * - C2
     - Switching off the second stage alone leaves the pair's hold-edge state
       and its bow.
     - serious
     - The clamp acts on the pair's common source and the first-stage output.
       The tail current flows into the clamp, so vbp is not disturbed.
     - hold_shift
   * - C3
     - Code 1 lies near 0.245 V and code 511 near 1.6 V at 21.1 mV/us, outside
       the 0.3 to 1.5 V that the benches covered, and the tail was already in
       triode at 1.5 V.
     - serious
     - hold_shift covers 0.25 to 1.6 V, and comparator_delay prints delays at
       0.25 and 1.6 V and the tail margin at 1.6 V.
     - rows hold_path_bow and comparator_tail_margin
   * - C4
     - An analog mid-point error of 0.55 LSB can read 1.5 LSB after
       quantisation and fail the 1 LSB three-point row.
     - serious
     - The analog three-point error from noiseless trip levels is held to
       0.5 LSB.
     - row hold_path_three_point
   * - C5
     - Power-up with vdd before vdd_logic, as H7.
     - minor
     - As H7.
     - row level_shifter_power_up

Section 4 took the near-trip hold shift for an offset that the model would
absorb. The bow of H1 shows that this was wrong for inputs within about
0.35 V of vramp0, and the clamp replaces that assumption.

7. Review of the ramp reference
===============================

The plan for the ramp reference, the fine mode and the assembled layout was
read once by hand calculation, with one operating-point run of the bias as
built. A run on the landed converter, outside sign-off, found the cause of
the change (G1). The table below lists the cases and what became of them.
The fine mode (F2) and power-down (F3) are later work and are listed here so
that their cases are not lost.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The gain had no voltage reference. With every trim group on at tt the
       ramp current was 0.649, 0.661 and 0.673 uA at 17, 27 and 37 C
       (+0.19 %/K), because the beta multiplier's current rises 0.28 %/K into
       a fixed capacitor. At code 480 that is 0.9 LSB per kelvin, so a part
       trimmed once left conversion_corners' 2 LSB after about 2.3 K, and
       every row passed only because the trim was searched at each corner's
       own temperature.
     - serious
     - ramp_reference forces vramp0 across a 52.7 kOhm rppd string through
       an NMOS, and its PMOS diode of 40 ramp units biases the ramp source,
       so the slope is vramp0 / (N R C). The trim spans 0.75 to 1.32 of the
       untrimmed current in 2.5 % steps.
     - rows gain_drift (trim at 27 C and 3.3 V, slope at the corner),
       trimmed_slope, reference_stability, reference_supply_coefficient,
       trim_range_mismatch at ss_hot and ss_cold
   * - F1
     - The fine mode would double the hold-path run and the conversion deck,
       and the model bench runs at four corners and again for each planted
       fault that aims at it, which would push CI past 30 minutes.
     - serious
     - The README keeps a measured table of each bench's CPU minutes. The
       trim fault now aims at the conversion bench's gain error, so only
       the comparator fault reruns the model bench. The fine slices and slots
       that end soon after their trips come with the fine mode.
     - the CI run's wall time; README table of CPU minutes
   * - F2
     - In fine LSB (1.25 mV) the coarse allowances give 1.16 to 1.27 LSB
       against a 1 LSB row.
     - serious
     - Fine rows of their own for the hold path (0.5 mV), the delay spread
       at 10 mV/us (15 ns) and the fine ramp (0.15 mV). Not built yet.
     - fine_mode in signoff/pending
   * - F3
     - Pulling vbn low for power-down lets the start-up stack lift kick and
       turn the bias mirror fully on, 99 to 178 uA against a 1 uA idle
       budget.
     - serious (later mode)
     - Power-down must also hold kick low and cut the diode stack. Not built.
     - none yet; power-down is not part of the converter
   * - F4
     - rppd's 1.11 %, the supply at 1 %/V and 200 pA of reset leakage give
       1.53 % of gain drift at ss_hot before the amplifier's offset, against
       1.5 %.
     - minor
     - The reference's supply coefficient is held to 0.3 %/V, the reset
       switch's leakage to 50 pA at 85 C and the amplifier's offset drift to
       0.25 mV.
     - rows gain_drift, reference_supply_coefficient, reset_leakage
   * - F5
     - The untrimmed slope is now lowest at ss, 85 C (R and C at wcs, rppd
       warm), not at ss, -40 C.
     - minor
     - trim_range_mismatch runs at ss_hot as well as ss_cold.
     - row trim_range_mismatch

A small PTAT share of the bias current, added to the reference current, can
cancel most of rppd's temperature coefficient. It was tried and left out
(Dig-Ramp design failures, section 8.1), so vramp0 alone sets the gain.

8. Points found on the landed converter
=======================================

The converter that first signed off on its four corners was read again, and
its benches were run outside sign-off on copies of it. The table below lists
what was found and what became of it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - model_agreement compares codes, so it read 1 LSB at tt and ss_hot
       where the model's and the transistors' trips agreed within 0.02
       clock (0.85 V at ss_hot: 237.987 against 238.002 clocks). At ff_cold
       the model tripped 0.05 to 0.10 clock early, and 0.45 V read 82 on
       transistors against 81 in the model.
     - minor
     - The model bench prints the worst difference of the trip times on its
       three conversions, from the ramp's release to cmp. The early trips
       came from the ramp bench's slow reset edge and fixed vhold, which
       miss the converter's release step and the input pair's pull on the
       ramp before the trip (Dig-Ramp design failures, section 8.7). p(vin)
       is now fitted to the hold-path run's own trips.
     - row trip_agreement (0.25 LSB at every corner)
   * - P2
     - comparator_delay and comparator_offset's samples at ss_cold and
       ff_cold reached their operating points only through ngspice's
       transient fallback, and a DC operating point of the delay deck at
       ff_cold failed through gmin and source stepping.
     - minor
     - Nodesets on every node of the bias loop and of the comparator, so
       every operating point converges directly.
     - comparator_delay and comparator_offset at every corner and sample
   * - P3
     - Comments did not match their devices. The comparator's first-stage
       gain was given as near 25 and measures 92 to 232, the tail's 0.15 V to
       spare is 117 mV at ss_hot, the bias's M13 claimed 0.2 V of margin both
       ways for the ramp's half-unit cascode where 135 mV (ss_hot) and 81 mV
       (fs, 85 C, 3.0 V) were measured, and the level shifter's detector was
       called the same latch as M3 to M6 while it is one 2/0.45 finger against
       two of 4/0.45.
     - minor
     - Each comment now gives the measured figure and its corner. M13's vbpc
       no longer biases the ramp's cascodes, which take vbpcr from the ramp
       reference.
     - the schematics
   * - P4
     - The track-and-hold was called bottom-plate, but its capacitor is
       sampled on its top plate with the bottom plate on vss, and its
       pedestal depends on the input (the held node steps -1.64 mV at the
       hold edge and +2.17 mV at the comparator's release at 0.6 V and tt).
     - minor
     - The README and the datasheet say what it is. Bottom-plate sampling
       opens the bottom plate's switch first so that the top switch's
       charge cannot reach the stored charge, and then reads the sample by
       driving one plate and taking the other. The comparator here reads the
       held top plate directly, through no second switch, so that order
       would add a switch and a floating read node whose parasitic divides
       the sample, while the comparator's hold-side charge (section 5) still
       lands on it. The input-dependent pedestal is kept small by the
       switch's size and half-size dummies and is part of the hold path that
       the model fits.
     - rows hold_path_bow and hold_path_three_point; model bench
   * - P5
     - The kit's KLayout deck passed an N+ area partly beyond 20 um of a tie,
       an N+ area reached only diagonally (its octagon growth reaches
       21.65 um at 22.5 degrees), and two facing wide lines on Metal1, Metal3
       and TopMetal2, which digramp/rules.py counted on small GDS cases.
     - minor
     - The README says that the sign-off's DRC passes such shapes and that
       the project's own checks stand in for LU.b and the wide-metal spacing.
     - rows lu_b_violations and metal_spacing_violations on every drawn block
   * - P6
     - The datasheet and README kept figures of the ramp before its
       reference, and misstated start's timing and vramp0's source.
     - minor
     - Figures rerun on the current circuit, statements corrected.
     - the documents
