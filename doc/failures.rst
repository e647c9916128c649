.. ---------------------------------------------------------------- failures.rst
.. Design attempts that failed, with cause and fix
.. ----------------------------------------------------------------

=========================
Dig-Ramp design failures
=========================

Each entry is one attempt that failed in simulation, with its cause and the fix
that replaced it. Entries are grouped by block.

1. Track-and-hold
=================

1.1 Operating point at ff_cold
------------------------------

The track_hold bench stopped with "timestep too small" at ff_cold. Both switches
were open at time zero, so vhold and the mux output floated. The bench now
starts with channel 0 enabled and track high.

1.2 False droop
---------------

The same floating start gave a droop of 0.088 mV at tt. With the defined start
the held node does not move measurably (below 1 pA of leakage).

1.3 Settling read at the wrong edge
-----------------------------------

settle_mv read 0.20 mV when taken at the logic's 50 % crossing, because the
level shifter's edge had already kicked vhold. The held error is now read where
track leaves 90 % of the logic rail, before the switch starts to open
(0.036 mV at tt).

1.4 Dummy size
--------------

Full-size and three-quarter-size dummies in place of half-size ones moved the
pedestal towards zero but left a bow of 0.4 to 0.6 mV against the input. The
half-size dummies were kept. The remaining bow, 0.24 to 0.26 mV after the
best-fit line, fills the pedestal's 0.25 mV share. The NMOS switch turning off
about 1 ns ahead of the PMOS is the likely cause and has not been addressed.

2. Comparator
=============

2.1 Common-source device unmatched to the mirror
------------------------------------------------

With a w=2u l=0.5u common-source device against a w=4u l=2u mirror, the trip
came 28 to 45 ns early with 17 ns of spread at tt. The static trip is the
threshold difference over a gain that follows the common mode. The
common-source device is now a quarter-size copy of the mirror diode, at the
same length and current density.

2.2 Plain mirror load
---------------------

A plain mirror gave a first-stage gain of 160 to 320 that followed the pair's
source-drain voltage, so the delay rose with common mode (18 ns of spread at
ss_hot). A diode of 1/16 of the load current on the output node holds the gain
near 25.

2.3 Single tail device
----------------------

With a 1/8 diode and one l=2u tail device, the tail current moved 3 % with the
common source and the trip by 0.44 mV, which gave 22 ns of spread at ss_hot.
Two stacked l=2u tail devices and a 1/16 diode brought it to 7.8 ns.

2.4 Short mirror
----------------

A w=4u l=2u mirror gave an offset sigma of 2.65 mV over 20 samples. w=8u l=4u
gives 1.8 mV over 50.

2.5 Long mirror
---------------

A w=4u l=8u mirror needed 1.4 V of gate voltage, which pushed the diode-side
input device into triode at low common mode, and the delay reached 450 ns at
0.3 V. The mirror length is 4 um.

2.6 Narrow input pair
---------------------

A w=16u l=1.5u pair of the same area raised the hold shift from 6.7 to 8.3 mV.
The pair stays at w=24u l=1u.

2.7 Tail in triode at the top of the code range
-----------------------------------------------

Two stacked l=2u tail devices left the upper one 15 mV into triode at 1.5 V
common mode on 3.0 V at ss_hot, and the delay stepped by 7.2 ns between 1.2
and 1.5 V. One w=96u l=4u device near weak inversion, biased from its own
diode, keeps 114 mV above saturation at 1.6 V, and the spread at ss_hot fell
from 7.85 to 1.84 ns (signoff sim of comparator_delay at ss_hot, on the
schematic with its wire estimates).

2.8 Hold path bow with the comparator live through tracking
-----------------------------------------------------------

With the pair live through tracking, inputs within about 0.35 V of vramp0
started with the hold-side channel partly formed, and the trip level less the
input bowed 2.92 mV with a three-point error of 0.54 LSB (signoff sim of
hold_shift at tt, on the schematic).
The common source and the first-stage output are now clamped to vss through
tracking and released one clock after the hold edge, which gives 0.53 mV and
0.022 LSB (the same bench and corner).

2.9 Glitch at the release
-------------------------

At the release the first stage swings up from vss before the mirror takes
over, and for low inputs the comparator's output pulsed (hold_shift
waveforms at tt). A sample taken in the clock after the release could have
read the pulse as an underflow. The hold phase lasts five clocks, and the
sample is taken four clocks after the release, once the live output has
settled and passed the synchroniser.

3. Control logic
================

3.1 Held-start period in the testbench
--------------------------------------

The check of the 1000-clock period read its own timestamp in the process that
wrote it and measured one clock. It now waits for the recorded track edge to
change.

3.2 Thresholds in the benches' control blocks
---------------------------------------------

A ``let`` of ``vdd/2`` after ``tran`` picked up the node vector vdd and failed.
Thresholds are now set before the transient, and only the needed nodes are
saved. Comparisons in ``.control`` use ``gt`` because ``>`` redirects output.

3.3 Keyword as a port name
--------------------------

The comparator's release output was first named ``release``, which is a
SystemVerilog keyword, and Icarus refused the module. It is ``cmp_live``.

3.4 Failed checks read as a crash
---------------------------------

In the CI run on commit ef58702 the planted latency fault made the logic
testbench fail 578 of its checks, but the sign-off did not count it as
caught. The runner exited non-zero and passed on the testbench's $fatal, so
the sign-off saw a run that gave no value rather than a failures figure. The
testbench now ends with $finish after its closing lines, the runner keeps
the log in its run folder and ends cleanly once the closing lines are there,
and the failed checks reach the sign-off as the failures figure (580 under
the fault in a signoff sim of the logic bench on a patched copy).

4. Bias and ramp
================

4.1 Ramp source of single-unit stacks
-------------------------------------

The first ramp source built each of its 49.5 units as its own stack of 13
series devices, 718 devices in all. The operating point with the bias did not
converge in ten minutes, and the whole converter ran six times slower than
with a compact source. Each group is now one series stack of 16-unit devices,
85 devices in all, and the operating point takes 3 s.

4.2 Trim switch at the output
-----------------------------

With the trim switch between the cascode and iout, the switch entered triode
above about 1.1 V and joined its group node to the ramp, which gave a 0.1 %
slope step and 0.16 mV of bow at tt. The switch now sits between the stack and
its cascode, and the bow is 0.02 mV.

4.3 Start-up bleeder
--------------------

A bleeder of three 0.3/10 PMOS with their gates on vss out-drove the start-up
pull-down at ff, -40 C, 3.6 V. The kick node stuck at 1.4 V and the reference
read 5.78 uA against 4.83 uA. A diode-connected two-device stack with a
pull-down of half the size of the core's NMOS replaced it.

4.4 Start-up device into vbn
----------------------------

A start-up device sourcing current into vbn took 6 us to start the core at
ss_cold from a 1 us supply ramp. It now pulls vbp down to vss, and start-up
takes 1.1 us.

4.5 Start-up deck with loads ahead of the supply
------------------------------------------------

With the ramp loads held at 1 V while the supply was still at 0 V, forward
junctions gave NaN and the operating point failed at ss_cold. The ramp is now
held in reset through ramp_cap, and each supply has 10 Ohm and 100 pF.

4.6 Comparator load during the trim search
------------------------------------------

With vhold at 1.6 V, the comparator's input capacitance changed near its trip
and added bow to the ramp. The search and the ramp bench hold vhold at 2.0 V,
above the ramp's end, where the comparator loads the ramp as it does before a
trip.

4.7 Symbol pin directions
-------------------------

xschem exited with code 10 and no message when a symbol's pin directions did
not match the schematic's port pins. Every ramp_source port is now inout.

4.8 Reference against supply
----------------------------

The eight copies of the beta multiplier sat at the PMOS mirror's drain
voltage, and DIBL moved the reference current by about 4 %/V. An NMOS cascode
over the 1:8 pair, with its gate one VGS above vbn, holds their drains, and the
coefficient is 0.27 %/V at ss_hot (signoff sim of startup at ss_hot, on the
schematic).

4.9 Operating point of the start-up bench at ss_hot
---------------------------------------------------

The live bias converged only through ngspice's transient fallback, because
the ramp loads at trim code 10 left the switched-off stacks floating on
leakage. The loads run at code 31, which loads vbp and vbpc as every code
does, and every node of the live copy has a nodeset.

4.10 Level shifters at power-up
-------------------------------

With vdd up and vdd_logic at 0 V the cross-coupled pair kept whatever state
it powered up in, and two mux enables could be on at once. A latch on vdd,
set by the logic rail itself and held by a gate capacitor to vdd while the
rail is at 0 V, now pulls each output low until vdd_logic rises.

5. Whole converter
==================

5.1 Operating point of the whole converter
------------------------------------------

The operating point of the joined converter did not converge in ten minutes
(dynamic gmin stepping, with the first ramp source). The conversion bench now
starts from a 1 us supply ramp with ``uic`` and resets the logic once the
rails are up, as a part powers up.

5.2 Run time of the hold-path bench
-----------------------------------

The twelve slices of hold_shift took 8.5 CPU minutes with the default sparse
solver and a 20 ns step. KLU and a 100 ns largest step, which still puts
several points on each clock edge through the buffers' own edges, bring the
whole bench, trim search included, to about 3.5 minutes at tt (signoff sim
of hold_shift at tt).

6. Layout
=========

6.1 Coupling from the comparator's output to stage2
---------------------------------------------------

The first placement of the comparator gave 50.5 to 52 ns of delay at tt
against 37 to 38.5 ns on the schematic (signoff run of
signoff/comparator.toml, and signoff sim on the schematic). The output ran beside stage2 with
2.9 fF between them, which the output inverter's gain multiplies. The small
devices were placed again so that stage1, stage2 and out run short and two
tracks apart, and the coupling fell to 0.5 fF.

6.2 Tail margin probe on an extracted comparator
------------------------------------------------

comparator_delay read the tail's vds and saturation voltage from the device
M10, which the extraction renumbers into eight fingers, so every extracted
run was void. The bench now copies the tail device at the top level and sets
its gate and drain to the comparator's vtail and common-source voltages from
the operating point.

6.3 Bias mirror drawn as narrow fingers
---------------------------------------

Drawn common-centroid, M1 and M2 became two 1 um fingers each, and the
reference read 4 to 5 % less current than with one 2 um device, because of
the narrow-width effect (startup on signoff/bias.toml at the four corners,
and on the schematic with only that split). The schematic and the start-up bench's probe now
use the same two fingers, so schematic and layout agree.

6.4 Substrate ties in the bias array
------------------------------------

The 3 by 3 array of the 1:8 pair left the centre of its middle and top rows
more than 20 um from the tap ring (four LU.b violations in the project's own
check; the kit's deck, which flags only N+ areas wholly out of reach, passed
it). Two tap strips between the rows join the vss spines on both sides.

6.5 Start-up transient with schematic loads
-------------------------------------------

With the extracted bias and the ramp source and comparator from their
schematics, the 1 us supply ramp at ss_cold stopped with "timestep too
small" at 0.69 us. The bias configuration now loads vbp with the drawn ramp
source and comparator, as the converter does, and converges.

6.6 Operating point of the start-up bench with the bias extracted
-----------------------------------------------------------------

With the bias extracted, the startup bench's operating point at tt and
ss_hot again converged only through ngspice's transient fallback. Hand runs
of its deck at tt showed that it converges by gmin stepping once the live
copy stands alone, or once the ramp capacitors of the two unpowered copies
lose either their cap_cmim units or their reset switch. Nodesets on the
unpowered copies' nodes, a 1 GOhm path on their ramps, and more gmin or
source steps did not help. The unpowered copies' leakage had also moved the
swept current, so the supply coefficient at tt read 0.32 %/V (CI run on
commit e2cc4da) against 0.28 %/V for the bias alone (CI run on commit
eb16a8b). The ramped supplies now read vdd in the
operating point and the supply sweep, and the transient starts from rest
with uic, where the ramps begin at 0 V. Every corner converges by gmin
stepping.

7. Model
========

7.1 Ramp slope without the converter's wire load
------------------------------------------------

The first model bench fitted the ramp's slope from a ramp loaded by the
comparator alone. At tt its trip times ran ahead of the hold-path run's own
trips by up to 42 ns (0.34 clock) at 1.6 V (signoff sim of the model bench at
tt, on the work that became commit 7996b9c), because the converter's 10 fF
wire estimate on vramp lowers the slope by 0.05 %. The model's ramp run now
carries that wire capacitor, read from the converter's netlist, and the trips
agree within 0.08 clock at tt.

7.2 Hold-path run without the mux
---------------------------------

With the ramp mended, the model still read 40 and 139 at 0.35 and 0.6 V at tt
where the transistors read 41 and 140. A run of the conversion deck with the
held node probed showed it 0.72 to 0.84 mV higher at the trip than in the
hold-path run. The mux turns off with the comparator's release, and its step
on vmux reaches the held node through the open hold switch's capacitance.
The hold-path slices now pass each input through the mux, switched as in the
converter, and the held node matches the conversion run within 0.07 mV. The
hold path's bow at tt rose from 0.55 to 0.73 mV with the mux's share
(signoff sim of the hold-path bench at tt on commit 7996b9c).

7.3 Planted ramp-source faults that moved no model figure
---------------------------------------------------------

The first planted fault for the model tied the ramp source's cascode gates to
vbp in place of vbpc. It raised ramp.linearity_mv from 0.019 to 0.069 mV at
tt and moved the ramp's deviation from its end-point line by 0.07 to 0.10 mV
at tt, ss_cold and ff_cold, far below 1 LSB (signoff sim of the ramp bench on
patched copies of the work that became commit 7996b9c). Cascode gates on the
output and the two bias lines crossed moved it by 0.5 mV at most. The long
main devices hold the output resistance without their cascodes, so no wiring
slip in the ramp source reaches the INL limit. The planted fault that moves a
model figure is now the trim pins joined in reverse order, which only the
agreement between the model and the transistors can catch.

8. Ramp reference
=================

8.1 PTAT share in the reference current
---------------------------------------

The first reference added a share of the bias current to the diode through
an NMOS copy of the amplifier's load (0.5/4 um), to cancel rppd's
+170 ppm/K. At tt the slope then moved by 0.06 % or less from 0 to 85 C,
against 1.0 % without it, but the reference current's supply coefficient
rose from 0.08 to 0.25 %/V, because the copy's drain sits on vbpr and
follows vdd, and the share carries the bias's own 0.28 %/V (hand runs of
the reference with the ramp source at tt and ss). The share was left out,
so vramp0 and R alone set the slope and the gain drift stays inside its
1.5 % by rppd's coefficient alone.

8.2 Amplifier with a 2 um input pair
------------------------------------

With a 20/2 um pair and 4/4 um loads the loop gain was 47 dB at tt and
46 dB at ss_hot, which leaves 1.1 to 1.3 mV of vramp0 across the
resistor's error (0.5 % of gain) to drift with temperature (hand runs of a
Tian probe at the four corners). A 20/4 um pair and 4/8 um loads raise it
to 49.6 to 52.2 dB (signoff sim of reference_loop on the extracted
reference), and the offset across the resistor moves by 0.11 mV from -40 to
85 C at tt (hand run).

8.3 Operating point of the loop bench at trim code 0
----------------------------------------------------

At code 0 every trim group is off and its stack floats on leakage, and the
loop bench's operating point fell back to ngspice's transient start at
every corner (signoff sim of reference_loop at tt on the schematic). A
100 TOhm shunt on every node (rshunt), 16 fA at 1.6 V, let the schematic
converge directly, but not the extracted reference, with or without KLU
(hand runs of the bench's deck at tt), so the shunt was dropped. The loop's
operating point comes from the transient start, which ngspice runs as its
last standard step, and the AC analysis is linearised around it. The loop
holds no latch that such a start could leave in a wrong state.

8.4 Starting points of the trim search's decks
----------------------------------------------

The trim search's decks reach their operating point through ngspice's
transient fallback, as they did before the reference. Two changes were
tried and dropped (signoff sim of the ramp bench at the four corners and
its 20 mismatch samples, and hand runs of its decks).

- With a 100 TOhm shunt on every node, the fallback itself stopped with
  "timestep too small" in 8 of 157 decks of the ss_cold samples, and in 5 of
  20 reruns of them. Without the shunt all 75 reruns converged.
- A start from rest on a supply ramp (uic) left the internal nodes of the
  long unit stacks charging at a few nA, and the slope rose by 1 % over the
  first 15 us after the release (ramp_linearity 0.52 mV at tt against
  0.02 mV). The decks start from their operating point again.

8.5 Start-up bench with the reference in every copy
---------------------------------------------------

With the reference added to its three copies, the start-up bench's
transient, which started from rest with uic, stopped with "timestep too
small" on the live copy's supply at ff_cold in signoff/dig_ramp.toml and at
tt in signoff/bias.toml (signoff sim of startup at the four corners, and the
first CI run of this work). KLU and a 100 TOhm shunt on every node let the
operating point converge at tt and ss_hot, but with the shunt the transient
stopped at ff_cold in signoff/bias.toml instead, so both were dropped. The
transient no longer uses uic: the ramped copies' DC value is set to 0 V
before it, so they start from rest while the live copy starts from its
operating point, and no supply steps at time zero. The bench then runs at
every corner in both configurations (signoff sim of startup in both). Its
operating point and the supply sweep's first point reach their solution
through ngspice's transient fallback, which signoff notes; the swept
currents agree with the live operating point at every corner.

8.6 Drawing the reference
-------------------------

Four attempts of layout/ramp_reference.tcl failed before it passed (signoff
run of signoff/ramp_reference.toml with drc, lvs and pex).

- The array's dummies had their source and drain on vdd and their gates on
  a band, so LVS counted them as devices. Each dummy's pads now join the band
  its gate lies in.
- Once the dummies no longer shared pads, the two outer source pads of each
  row had less than the minimum Metal1 area (M1.d). They reach over the
  device's edge.
- Dummies contacted on the same side in every row put their gate heads
  0.06 um apart across a channel (Gat.b). The checkerboard runs through the
  dummy columns, so facing heads are 0.25 um apart.
- A Metal1 strip along each dummy ran 8 um beside a wide gate band at
  0.21 um, where 0.22 um is needed (M1.e). Each dummy pad now ties straight
  to its band.

8.7 Model's trip level from the ramp bench
------------------------------------------

The model tripped 0.05 to 0.10 clocks early at ff_cold (0.02 to 0.07 at the
other corners) against the transistor conversions (signoff sim of the model
bench at ff_cold on the work that became commit 7cce5db). Its ramp came
from the ramp bench, whose 20 ns reset edge and fixed vhold of 2 V miss the
converter's larger release step (0.105 to 0.124 mV at ff_cold) and the
input pair's pull of about 0.2 mV on the ramp in the last 10 us before the
trip. The model's p(vin) is now fitted to the hold-path run's own trips, as
the level of the fitted ramp one delay before each trip, less vin, and
trip_agreement reads 0.019 to 0.038 LSB at the four corners.

8.8 Operating points of the comparator decks
--------------------------------------------

comparator_delay and comparator_offset reached their operating points only
by gmin or source stepping at every corner, and by ngspice's transient
fallback at ss_cold (3 of 3 delay runs, and 16 of 50 offset samples). Every
node of the bias loop and of the comparator now has a nodeset, and every
operating point converges directly at every corner and in every sample,
with the figures unchanged within 1 ps and 1 uV (signoff sim of both benches
before and after, on the work that became commit c1c94c1).

9. CI time
==========

9.1 First run with the reference
--------------------------------

The first CI run of the referenced ramp (.ci/run on a clean clone of commit
40ceff5) took 45 minutes on 8 cores and 262 CPU minutes, against a budget of
30 minutes. The ramp bench's 20 mismatch samples each ran the whole trim
search and the 76 us ramp, every hold-path slice carried its own extracted
reference, the loop bench swept 321 points twice at four copies, and the
configurations ran one after another. The samples moved to the trim_range
bench (codes 13, 14 and 31 alone), the hold-path run was split into four
groups of neighbouring inputs that each end 2 us after their highest trip,
the loop bench's sweep was halved, the conversion deck took KLU (15 % less
CPU, the same figures), and the drawn blocks' configurations run beside
dig_ramp.

9.2 Second run
--------------

The second CI run (commit b4d7083) was green and took 35.4 minutes and 229
CPU minutes. Its tail was the planted trim fault, whose four conversions
waited behind the other faults' runs for 11.5 minutes. Every bench's trim
search ran six or more slope decks, and each deck's operating point alone
costs about 9 s of its 12 s. The search now predicts the code from the top
code's slope and checks it against the code below, which takes three decks
where the slope grows with the code as designed, and falls back to the
successive approximation where the check fails.

9.3 Third run
-------------

The third CI run (commit 7676288) was green and took 32.3 minutes and 209
CPU minutes. The start-up bench, without KLU since section 8.5, took 4 CPU
minutes a run against 2.3 with it (hand runs of its tt deck), and ran eight
times. The faults phase took 10.5 minutes at under four cores on average,
because eight slots held the comparator fault's model run, the reference
fault's four loop runs and the logic fault, so the trim fault's four
conversions ran in two waves. The start-up bench takes KLU again, which ran
at every corner in both configurations without the shunt, and dig_ramp takes
ten runs at once.
