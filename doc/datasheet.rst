.. ---------------------------------------------------------------- datasheet.rst
.. Dig-Ramp 9-bit single-slope ADC datasheet
.. ----------------------------------------------------------------

==============================================
Dig-Ramp, 9-bit single-slope ADC on IHP SG13G2
==============================================

1. Design
=========

Dig-Ramp converts the housekeeping inputs of a sub-GHz transceiver (the RSSI
detector, a battery divider and an on-chip temperature node) at 8 kS/s with
9 bits. A four-input mux selects the channel, and a track-and-hold samples
it for 32 clocks on the top plate of a 2 pF capacitor whose bottom plate is
on vss. A trimmed, cascoded PMOS current source then charges a 20 pF
capacitor from the 0.25 V start voltage at 2.5 mV (1 LSB) for each 125 ns
clock, and the control logic counts clocks until the comparator reports that
the ramp has passed the held input. The count is the code.

Linearity rests on the ramp source's output resistance and on a comparator
whose delay does not move with common mode. The comparator takes the ramp on
the diode side of its mirror load and the held input on the output side, so
its first-stage output starts near vss and swings the same distance at every
input. The analog section runs on sg13_hv devices from 3.0 to 3.6 V, and the
control logic on sg13g2_stdcell from 1.08 to 1.32 V, from -40 to 85 C.

::

    ain0..ain3 ─► mux4 ─► track_hold ─► vhold ─► (output side) ┐
                                                              comparator ─► level_down ─► cmp ─┐
    vramp0 ─┬─► ramp_cap ─► vramp ──────────► (diode side) ───┘   ▲                            │
            │      ▲ reset      ▲ iramp                           │ vbp, vbpc                  ▼
            └─► ramp_reference ─► ramp_source          bias ──────┤            dig_ramp_ctrl (SV, 1.2 V)
                   ▲ vbp, vbpc      ▲ trim[4:0]                   │            │ code[8:0], ready,
                   └────────────────┼─────────────────────────────┘            │ overflow, underflow
      level_shifter x12 ◄───────────┴── mux enables, track, reset, cmp_live ◄──┘

The blocks are listed below. Each leaf block is an xschem schematic with the
reason for each device size beside it, and spice/dig_ramp_analog.spice joins
them and the twelve level shifters. rtl/dig_ramp_ctrl.sv is the control
logic.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - block
     - content
     - budget
   * - bias
     - beta multiplier with an rppd resistor, cascoded 1:8 pair and a start-up path
     - 5 uA, settles within 10 us, 1 %/V or less against vdd
   * - comparator
     - PMOS pair with its n-well on vdd, NMOS mirror load, long-channel tail,
       NMOS common-source stage, inverter, clamp on the common source and the
       first-stage output
     - 100 ns delay, 15 ns spread over 0.3 to 1.5 V, 2 mV offset sigma
   * - ramp_reference
     - amplifier that holds vramp0 across an rppd string through an NMOS, PMOS
       diode of 40 ramp units with a switched twin for the fine mode, cascode
       bias
     - about 5 uA, 0.3 %/V or less against vdd, 60 degrees of phase margin or
       more
   * - ramp_source
     - cascoded PMOS units, a base of 40.5 units and five binary trim groups
       of 1 to 16 units, on the reference's diode
     - 0.4 uA, 1 GOhm up to 1.6 V
   * - ramp_cap
     - 20 pF cap_cmim, NMOS reset switch to vramp0
     - settles to 0.1 mV in 3 us
   * - track_hold
     - 2 pF cap_cmim, bottom plate on vss, transmission gate with half-size dummies
     - 0.25 mV settling and droop
   * - mux4
     - four transmission gates
     - 5 kOhm or less
   * - level_shifter
     - cross-coupled PMOS, NMOS pull-downs from the 1.2 V side, a detector that
       holds the output low while vdd_logic is off
     - 20 ns, no static current
   * - level_down
     - inverter on vdd_logic
     - 10 ns
   * - dig_ramp_ctrl
     - SystemVerilog control, two-flop synchroniser on the comparator
     - 125 ns clock

1.1 Hold path
-------------

The held node floats on 2 pF through the conversion, and the comparator's
hold-side device moves charge onto it as the ramp approaches. That charge is
set by the comparator's state at the hold edge and at the trip. The state at
the trip is the balanced one for every input, so the comparator is clamped to
one fixed state through tracking. clamp_h, the level-shifted inverse of
cmp_live, pulls the pair's common source and the first-stage output to vss,
and the tail current flows into the clamp so that vbp is not disturbed. The
logic releases the comparator one clock after the hold edge, when the mux
also turns off. The held node then sits 4.4 to 6.1 mV above the input at the
trip at tt (section 4.6). That shift is an offset and a gain error, and its
bow against its end-point line stays within 0.72 mV at every corner.

2. Pins
=======

The IP has the pins below. Digital pins are on the vdd_logic rail.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 60

   * - pin
     - direction
     - range
     - function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - analog rail
   * - vdd_logic
     - supply
     - 1.08 to 1.32 V
     - control logic and level-shifter inputs, independent of vdd
   * - ain0 to ain3
     - in
     - 0.3 to 1.5 V
     - RSSI, battery divider, temperature and a spare input, each from 100 kOhm or less
   * - vramp0
     - in
     - 0.25 V
     - ramp start voltage and the converter's voltage reference, from 1 kOhm
       or less. It sinks the ramp current during reset.
   * - clk
     - in
     - 8 MHz
     - conversion clock
   * - rst_n
     - in
     -
     - asynchronous reset, active low
   * - start
     - in
     -
     - high at a clock edge in idle starts a conversion, and must stay high
       until ready falls. Held high, it repeats conversions every 1000 clocks.
   * - sel[1:0]
     - in
     -
     - channel, sampled at start
   * - trim[4:0]
     - in
     -
     - ramp current trim, set once for each part at 27 C (section 3.3)
   * - code[8:0]
     - out
     -
     - result, valid while ready is high
   * - ready
     - out
     -
     - rises at the comparator trip, at count 511, or at the end of the hold phase on underflow
   * - overflow
     - out
     -
     - no trip by count 511, code reads 511
   * - underflow
     - out
     -
     - the input lies below the ramp start, code reads 0

3. Operation
============

3.1 Conversion
--------------

A conversion runs through the phases below. The comparator output is
synchronised by two flip-flops, and the code is the count at the
synchronised trip less those two clocks, clamped at 0, so an input of vramp0
plus k LSB reads k.

.. list-table::
   :header-rows: 1
   :widths: 12 16 8 8 56

   * - phase
     - clocks
     - track
     - reset
     - counter
   * - idle
     - until start
     - 0
     - 1
     - held at 0
   * - track
     - 32
     - 1
     - 1
     - 0
   * - hold
     - 5
     - 0
     - 1
     - 0; comparator released after the first, synchronised cmp sampled in the last
   * - convert
     - up to 514
     - 0
     - 0
     - counts up
   * - done
     - 1
     - 0
     - 1
     - code stored, ready high

The comparator is clamped while cmp_live is low, from reset through
tracking. The mux stays on through the first hold clock and is off for the
conversion. ready, the code and the flags hold until the next track phase
begins. start is sampled in idle only, first at the second clock edge after
ready rises, so a start that is high only at the edge after ready rises is
lost. A start that was low at a clock edge since the last conversion began
starts the next one at the first edge in idle that finds it high, and a start
held high repeats conversions every 1000 clocks, which gives 8 kS/s. rst_n
puts every output in its idle state at once.

3.2 Out-of-range inputs
-----------------------

An input below the ramp start leaves the comparator tripped before the ramp
is released. The logic samples the synchronised comparator in the last hold
clock, four clocks after the release, stores 0 with underflow and runs no
conversion. An input above the ramp's end gives 511 with overflow after 514
convert clocks.

3.3 Trim
--------

The ramp reference holds vramp0 across an rppd resistor R through an NMOS,
and its diode of 40 ramp units passes that current to the ramp source. The
untrimmed slope is therefore vramp0 / (N R C), with N the ratio of the diode
to the source's units and C the 20 pF ramp capacitor. vramp0 is the
converter's voltage reference, and the code is (vin - vramp0) / (vramp0 k),
where k is 0.01 after trim.

trim[4:0] switches groups of 1, 2, 4, 8 and 16 units beside the source's
base of 40.5 units, and a group is on while its trim bit is 1. Code 0 leaves
the base alone, 40.5 of the 54 units of the untrimmed current, which lies
halfway between codes 13 and 14, and each code adds one unit. Code 31 gave
1.323 to 1.327 times the untrimmed slope at the four corners, and one code
moved the slope by 1.55 to 2.39 % at the searched code (the ramp bench's
search, signoff sim at each corner on commit 79da849). The right code gives
the lowest slope not below 20 mV/us (trimmed slopes in section 4.5).

A part is trimmed once, at 27 C, and a change of temperature or supply then
needs no new trim (section 4.7). The following procedure uses the spare
input.

1. Apply a known voltage near the top of the range (for example 1.45 V) to ain3.
2. Convert it with trim codes chosen by successive approximation, from the top bit down.
3. Keep the lowest code for which the result is at or below the ideal code, 480 for 1.45 V.

Every figure in section 4 is taken after the trim has been set at its
corner, by the benches' own search on the ramp alone, except the gain drift
of section 4.7, whose trim is set at 27 C.

4. Electrical characteristics
=============================

Figures come from three kinds of run, and each table says which. The
transistor figures simulate the comparator, the bias, the ramp reference and
the ramp source from their extracted layouts (capacitance only) and the other
blocks from their schematics with estimated wire loads. The model figures
come from digramp/model.py with its parameters fitted at the same corner by
the model bench. Noise is an estimate from .noise, because ngspice's devices
are silent in transient. Unless a table says otherwise, the figures of this
section come from ``signoff sim`` of one bench at one corner on commit
79da849.

4.1 Conditions
--------------

The corners are given below. The logic rail is the corner's vdd_logic. The
benches that run the ramp drive vramp0 with 0.25 V through 1 kOhm, and the
converter's inputs come from 100 kOhm.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temperature (C)
     - res, cap, hbt
     - vdd_logic (V)
   * - tt
     - tt
     - 3.3
     - 27
     - typical
     - 1.20
   * - ss_hot
     - ss
     - 3.0
     - 85
     - wcs
     - 1.08
   * - ss_cold
     - ss
     - 3.0
     - -40
     - wcs
     - 1.08
   * - ff_cold
     - ff
     - 3.6
     - -40
     - bcs
     - 1.32

4.2 Converter
-------------

The table gives the converter's figures after trim at each corner. The codes
at 0.35, 0.6 and 0.85 V come from the model bench's three transistor
conversions, each tracked for 4 us from 100 kOhm, and from the model for the
same inputs. Linearity is taken over the noiseless transitions into codes 1
to 511. Offset is the transition into code 1 against its ideal 0.2525 V, and
the gain error is the span of the transitions against 510 LSB of 2.5 mV.
Offsets are untrimmed.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure (source)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - trim code
     - 14
     - 26
     - 25
     - 3
   * - slope, fitted to the trimmed ramp (mV/us)
     - 20.18
     - 20.12
     - 20.20
     - 20.02
   * - codes at 0.35, 0.6, 0.85 V (transistors)
     - 41, 140, 240
     - 41, 140, 240
     - 41, 140, 239
     - 42, 142, 242
   * - codes at 0.35, 0.6, 0.85 V (model)
     - 41, 140, 240
     - 41, 140, 240
     - 41, 140, 239
     - 42, 142, 242
   * - model against transistors, model_agreement (LSB, limit 1)
     - 0
     - 0
     - 0
     - 0
   * - three-point error, conversion rows (LSB, transistors, conversion bench)
     - 0.5
     - 0.5
     - 0.0
     - 0.0
   * - INL, end points, model_inl (LSB, model, limit 1)
     - 0.29
     - 0.28
     - 0.23
     - 0.25
   * - INL, best fit (LSB, model)
     - 0.19
     - 0.17
     - 0.17
     - 0.17
   * - DNL, model_dnl (LSB, model, limit 0.5)
     - 0.002
     - 0.002
     - 0.002
     - 0.002
   * - offset (LSB, model)
     - -1.79
     - -1.23
     - -1.44
     - -2.25
   * - gain error (%, model)
     - +0.74
     - +0.48
     - +0.84
     - -0.09
   * - SNDR, 4096 samples, model_sndr (dB, model with noise, stretch limit 53)
     - 54.8
     - 55.0
     - 55.1
     - 55.2
   * - input noise, .noise estimate with the hold capacitor's kT/C (mV rms, model)
     - 0.0501
     - 0.0551
     - 0.0435
     - 0.0438

A negative offset means that the codes read high. The held node's shift of
3.3 to 6.6 mV (section 4.6) moves every transition down, and the ramp's
fitted start of 249.6 to 251.8 mV, against 250 mV on vramp0, moves them with
it. On the three conversions the model trips 0.01 to 0.05 clock after the
transistors (trip_agreement, limit 0.25 LSB), and every code agrees.

4.3 Power
---------

The table gives the power by rail at each corner, averaged over the three
transistor conversions of the model bench. The control logic's own share
comes from the flow's power report (section 9), because the RTL draws no
current in ngspice.

.. list-table::
   :header-rows: 1

   * - rail
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - source
   * - vdd, analog section (mW)
     - 0.2013
     - 0.1874
     - 0.1365
     - 0.2099
     - transistors
   * - vdd_logic, level-shifter inputs and buffers (uW)
     - 0.0113
     - 0.0088
     - 0.0064
     - 0.0162
     - transistors
   * - vdd_logic, control logic (uW)
     - 34.6
     -
     -
     -
     - flow, typical Liberty, activity 0.2 (section 9)

The specification's row power_typical (limit 1.2 mW) reads 0.2013 mW at tt
from the conversion bench's three conversions, the same as the model
bench's. With the control logic's 34.6 uW the converter draws 0.236 mW at
tt.

4.4 Comparator
--------------

The comparator's delay at 20 mV/us, from the crossing at its pins to
level_down's output at half the logic rail, is given below (extracted
comparator, comparator_delay, comparator_offset and comparator_noise
benches). The model's delay term is this curve, run again by the model bench
(section 7).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - delay at 0.25, 0.9, 1.6 V (ns)
     - 39.2, 40.1, 41.2
     - 36.4, 37.6, 39.9
     - 62.4, 62.8, 63.9
     - 47.3, 47.8, 48.4
   * - delay spread over 0.3 to 1.5 V, comparator_delay_spread (ns, limit 30)
     - 1.749
     - 2.775
     - 1.140
     - 0.969
   * - tail margin at 1.6 V (mV, 50 or more)
     - 382
     - 119
     - 168
     - 665
   * - input offset sigma, comparator_offset_sigma (mV, limit 3)
     - 1.49 (50 samples)
     -
     - 1.60 (30 samples)
     - 1.63 (30 samples)
   * - input noise, .noise estimate (mV rms, stretch limit 0.5)
     - 0.021
     - 0.024
     - 0.017
     - 0.018

4.5 Ramp and bias
-----------------

The table gives the ramp's figures from the ramp bench and the bias's from
the start-up bench (transistors). The ramp bench holds the comparator's input
at 2.0 V, above the ramp's end, so the comparator loads the ramp as it does
before a trip. The ramp's linearity is its deviation from the line through
its 0.3 V and 1.5 V points. The input pair's pull on the ramp as it nears the
held input is not in this figure, and belongs to the hold path of section
4.6. The rest level is the ramp in reset less vramp0, and the step is the
ramp's jump at its release.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ramp linearity, ramp_linearity (mV, limit 1.25)
     - 0.0435
     - 0.0810
     - 0.0171
     - 0.0250
   * - trimmed slope, trimmed_slope (mV/us, 20.0 to 20.5)
     - 20.19
     - 20.13
     - 20.20
     - 20.03
   * - untrimmed slope over 20 mV/us
     - 0.999
     - 0.817
     - 0.834
     - 1.245
   * - rest level (mV)
     - 1.84
     - 2.81
     - 1.80
     - 1.15
   * - release step (mV)
     - -1.15
     - -0.83
     - -0.84
     - -1.56
   * - bias current (uA, 3.1 to 7.5)
     - 4.98
     - 5.19
     - 3.65
     - 4.64
   * - bias current against vdd (%/V, -1 to 1)
     - 0.28
     - 0.26
     - 0.32
     - 0.31
   * - bias start-up, bias_startup (us, limit 20)
     - 0
     - 0
     - 0
     - 0

The trim_range bench ran 10 seeded mismatch samples at tt, ss_hot and
ss_cold. The untrimmed ratios lie between 0.983 and 1.009 at tt, 0.803 and
0.825 at ss_hot and 0.819 and 0.842 at ss_cold, inside the trim's 0.75 to
1.32 (trim_range_mismatch), and code 31 reached 20 mV/us in every sample. A
start-up time of 0 means that the current never left its 2 % band after the
supply reached its corner value.

4.6 Hold path and switches
--------------------------

The table gives the hold path's figures, from the model bench's run of the
converter's own sequence over twelve inputs from 0.25 to 1.6 V with vhold
floating, and the switches' figures from the track_hold and level_shifter
benches (transistors).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - held node less the input at the trip, 0.25 to 1.6 V (mV)
     - 4.44 to 6.10
     - 4.33 to 5.76
     - 3.31 to 4.95
     - 4.36 to 6.64
   * - ramp at the trip less the input, bow against its end-point line, hold_path_bow (mV, limit 1.0)
     - 0.72
     - 0.67
     - 0.64
     - 0.65
   * - three-point error from noiseless trips, hold_path_three_point (LSB, limit 0.5)
     - 0.024
     - 0.033
     - 0.022
     - 0.030
   * - droop, 1.45 V held for 64 us (mV, limit 0.25)
     - 0.000
     - 0.017
     - 0.000
     - 0.001
   * - settling, 1.2 V step from 100 kOhm in 4 us (mV, limit 0.25)
     - 0.035
     - 0.051
     - 0.034
     - 0.059
   * - level shifter delay, vdd 3.6 V (ns, limit 20)
     - 1.11
     - 1.89
     - 1.40
     - 0.73

The droop figures leave out the comparator's input leakage, which sets the
droop at 85 C, because the track_hold bench loads the held node with 100 fF
in place of the comparator. A droop of 0.000 mV is below the bench's 1 uV
resolution.

.. image:: datasheet_hold_path.png

4.7 Gain drift
--------------

A part is trimmed once, at 27 C. The gain_drift bench searches the trim at
each corner's process at 27 C and 3.3 V, as that trim would, and then takes
the slope with the same code at the corner's own temperature and supply. The
table gives the result. At tt the two conditions are the same, so its drift
is 0 by construction.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - trim code at 27 C, 3.3 V
     - 14
     - 25
     - 25
     - 4
   * - slope at 27 C, 3.3 V (mV/us)
     - 20.161
     - 20.035
     - 20.035
     - 20.309
   * - slope at the corner (mV/us)
     - 20.161
     - 19.787
     - 20.210
     - 20.496
   * - gain_drift (%, -1.5 to 1.5)
     - 0
     - -1.24
     - +0.87
     - +0.92

Over -40 to 85 C and 3.0 to 3.6 V the slope of a part trimmed once at 27 C
thus moves by -1.24 to +0.92 % at these corners, so neither a change of
temperature nor one of supply needs a new trim. The drift follows rppd's
temperature coefficient, which the ramp reference does not cancel (Dig-Ramp
design failures, section 8.1). A slope 1.24 % low reads an input about 1.25
% of its distance from vramp0 high, about 6 codes at 1.45 V.

4.8 Crossings
-------------

The converter's benches were also run outside sign-off at crossings of the
ranges that the corners keep apart, by ``make crossings`` (runs/crossings.sh
of commit 38bb39f) on the circuits of commit f6dd0b4, with the comparator,
the bias and the ramp source extracted. Those circuits took the ramp's
current from the bias, before the ramp reference, and the crossings have not
been run on the current circuit. The table therefore keeps only the figures
that rest on the comparator and the hold path, and gives no trim code, code
or power for the crossings. Offset sigma is over 30 seeded samples. The hold
path was then run without the mux (Dig-Ramp design failures, section 7.2).

.. list-table::
   :header-rows: 1

   * - crossing
     - process, vdd, temperature, passives, vdd_logic
     - hold path bow (mV)
     - offset sigma (mV)
     - noise (mV rms)
   * - ff_hot_low
     - ff, 3.0 V, 85 C, bcs, 1.32 V
     - 0.407
     - 1.63
     - 0.025
   * - sf_cold_high
     - sf, 3.6 V, -40 C, typical, 1.08 V
     - 0.398
     - 1.60
     - 0.019
   * - ss_cold_high
     - ss, 3.6 V, -40 C, wcs, 1.08 V
     - 0.405
     - 1.61
     - 0.019
   * - fs_hot_low
     - fs, 3.0 V, 85 C, typical, 1.32 V
     - 0.430
     - 1.64
     - 0.025
   * - ss_cold_bcs
     - ss, 3.0 V, -40 C, bcs, 1.08 V
     - 0.554
     - 1.60
     - 0.018
   * - ff_cold_wcs
     - ff, 3.6 V, -40 C, wcs, 1.32 V
     - 0.519
     - 1.62
     - 0.019

5. Linearity
============

The model finds each transition of the noiseless converter by bisection on
its trip time. The curves below give the end-point INL and the DNL over codes
1 to 511 at every corner (model, signoff sim of the model bench on commit
f068988, before the ramp reference). INL stays within 0.27 LSB there, and
the model bench on the current circuit gives the figures of section 4.2. DNL
stays within 0.002 LSB, because the code only counts clock edges and every
term of the model is smooth over one LSB.

.. image:: datasheet_linearity.png

A code-density record checks the transitions independently. ``make records``
converts 2^26 seeded inputs spread evenly over 0.2 to 1.65 V through the
model with its noise, and takes DNL and INL from the code histogram over
codes 1 to 510. The table gives its result for the parameter files of the
runs above (``python3 -m digramp.records`` on commit f068988), and has not
been run on the current circuit's parameters. The histogram's own scatter,
about 0.003 LSB for each code, adds up to some 0.04 LSB of INL.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - INL from code density (LSB)
     - 0.31
     - 0.29
     - 0.25
     - 0.27
   * - DNL from code density (LSB)
     - 0.009
     - 0.009
     - 0.010
     - 0.009
   * - fewest hits in a code
     - 116257
     - 116386
     - 114371
     - 115283

6. Spectrum
===========

The model converts a coherently sampled sine over 0.3 to 1.5 V (127 cycles
in 4096 samples at 8 kS/s) with its input noise drawn from a fixed seed. The
spectrum below is that record at tt from the model bench on commit f068988,
before the ramp reference. Its SNDR of 54.9 dB lies 0.5 dB below the 55.4 dB
of ideal 9-bit quantisation of a 240 LSB amplitude, and the current circuit
gives 54.8 dB (section 4.2). ``make records`` also takes a 16384-sample
record (509 cycles), which gives the figures below.

.. image:: datasheet_spectrum.png

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SNDR, 16384 samples (dB)
     - 54.95
     - 54.81
     - 55.24
     - 55.14
   * - ENOB over the 0.3 to 1.5 V sine (bits)
     - 8.84
     - 8.81
     - 8.88
     - 8.87

7. Comparator delay against common mode
=======================================

The curves give the comparator's delay at 20 mV/us against common mode,
extracted comparator, from the model bench's run of the comparator_delay
deck at each corner, before the ramp reference (section 10). The delay
rises by 1.1 to 3.5 ns from 0.25 to 1.6 V (signoff sim of the model bench at
each corner on commit 79da849), which is 0.03 LSB of ramp travel at most, and
the model carries it as its delay term.

.. image:: datasheet_delay.png

8. Ramp linearity
=================

The curves give the trimmed ramp less the line through its 0.3 V and 1.5 V
points, from the model bench's ramp run, which carries the converter's wire
load on vramp. The step near 0.26 V is the end of the release transient.

.. image:: datasheet_ramp.png

9. Control logic
================

The control logic is synthesised and routed on sg13g2_stdcell by the stock
OpenROAD flow scripts (flow/run.py, ``make flow``), and timed on the routed
design with its extracted parasitics at the slow and the fast Liberty corner
with a 5 % derate. The table gives its figures from the flow bench's run
under ``signoff sim`` on commit f068988. The RTL and the flow scripts have
not changed since.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - setup slack, slow corner, 1.08 V 125 C (ns)
     - 4.67
   * - hold slack, slow corner (ns)
     - 0.370
   * - setup slack, fast corner, 1.32 V -40 C (ns)
     - 4.87
   * - hold slack, fast corner (ns)
     - 0.096
   * - derate (%)
     - 5
   * - detailed-route violations
     - 0
   * - cells after synthesis
     - 290 (47 flip-flops)
   * - core area (um2)
     - 12523
   * - power at typical Liberty, activity 0.2 (uW)
     - 34.6

The setup slack is set by the 5 ns bound on cmp into the synchroniser's
first flip-flop. Register-to-register paths have about 96 ns to spare. The
RTL's self-checking testbench drives the comparator from the model's trip
times for 310 inputs and the phase cases, and found no failure (logic_bench,
logic_reset, signoff sim of the logic bench on commit 79da849).

10. Layout and area
===================

The ramp reference, the ramp source, the comparator and the bias are drawn
in Magic, each by one Tcl script in layout/. The table gives each block's
matching and area as the sign-off's LVS measured them in the CI run on
eb16a8b, before the ramp reference was drawn and the ramp source redrawn, so
it does not cover those two as they are now.

.. list-table::
   :header-rows: 1
   :widths: 14 70 16

   * - block
     - matching
     - area (um2)
   * - ramp_source
     - 0.3/7.8 um units in a 6 by 20 array with a ring of dummies; base and
       trim groups take row pairs mirrored about the centre, so every group
       shares one centroid
     - 2585
   * - comparator
     - input pair as eight 6/1 um fingers in ABBA order, mirror as four
       fingers each in the same order, dummies at both ends; n-tap ring on
       vdd, p-tap ring on vss
     - 1910
   * - bias
     - 1:8 pair as a 3 by 3 array with the diode in the centre and dummy rows
       around it; PMOS mirror in ABBA order with dummies; rppd between two
       dummy resistors; tap strips between the array's rows
     - 3978

The pictures are drawn from the GDS by doc/plot_layouts.py.

.. image:: layout_ramp_source.png
.. image:: layout_comparator.png
.. image:: layout_bias.png

The curves of sections 4.6 and 5 to 8 are drawn by doc/plot_datasheet.py from
the model bench's run folders at the four corners. They were drawn before the
ramp reference (commit ef58702) and have not been drawn again from the
current circuit.
