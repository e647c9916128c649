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

2. Control logic
================

2.1 Held-start period in the testbench
--------------------------------------

The check of the 1000-clock period read its own timestamp in the process that
wrote it and measured one clock. It now waits for the recorded track edge to
change.

2.2 Thresholds in the benches' control blocks
---------------------------------------------

A ``let`` of ``vdd/2`` after ``tran`` picked up the node vector vdd and failed.
Thresholds are now set before the transient, and only the needed nodes are
saved. Comparisons in ``.control`` use ``gt`` because ``>`` redirects output.
