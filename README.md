# Dig-Ramp

Dig-Ramp is a 9-bit single-slope analog-to-digital converter for the housekeeping inputs of a sub-GHz transceiver on IHP SG13G2. It converts the RSSI detector, a battery divider and an on-chip temperature node at 8 kS/s. The analog section runs on sg13_hv devices from a 3.0 to 3.6 V rail, and the control logic on sg13g2_stdcell from 1.08 to 1.32 V, from -40 to 85 C.

A four-input mux selects the channel, and a bottom-plate track-and-hold samples it on 2 pF for 32 clocks. A trimmed, cascoded PMOS current source then charges a 20 pF ramp capacitor from the 0.25 V start voltage at 2.5 mV (1 LSB) for each 125 ns clock. The control logic counts clocks until the comparator reports that the ramp has passed the held input, and stores the count as the code. Linearity rests on the ramp source's output resistance and on a comparator whose delay does not change with common mode. The comparator takes the ramp on the diode side of its mirror load and the held input on the output side, so its first-stage output starts near vss and swings the same distance at every input.

```
 ain0..ain3 ─► mux4 ─► track_hold ─► vhold ─► (output side) ┐
                                                           comparator ─► level_down ─► cmp ─┐
 vramp0 ─► ramp_cap ─► vramp ─────────► (diode side) ──────┘   ▲                            │
              ▲ reset      ▲ iramp                             │ vbp                        ▼
              │        ramp_source ◄── bias ───────────────────┘            dig_ramp_ctrl (SV, 1.2 V)
              │            ▲ trim[4:0]                                      │ code[8:0], ready,
   level_shifter x12 ◄─────┴──── mux enables, track, reset, cmp_live ◄──────┘ overflow, underflow
```

## 1. Pins

The IP has the pins below. Digital pins are on the 1.2 V rail.

| pin | direction | range | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog rail |
| vdd_logic | supply | 1.08 to 1.32 V | control logic and level-shifter inputs, independent of vdd |
| ain0 to ain3 | in | 0.3 to 1.5 V | RSSI, battery divider, temperature, spare; source impedance 100 kOhm or less |
| vramp0 | in | 0.25 V | ramp start voltage |
| clk | in | 8 MHz | conversion clock |
| rst_n | in | | asynchronous reset, active low |
| start | in | | high at a clock edge starts a conversion; held high, conversions repeat every 1000 clocks |
| sel[1:0] | in | | channel, sampled at start |
| trim[4:0] | in | | ramp current trim, set per part and temperature (section 3.3) |
| code[8:0] | out | | result, valid while ready is high |
| ready | out | | rises at the comparator trip, at count 511, or at the end of the hold phase on underflow |
| overflow | out | | no trip by count 511; code reads 511 |
| underflow | out | | the input lies below the ramp start; code reads 0 |

## 2. Operation

### 2.1 Conversion

A conversion runs through the phases below. The comparator output is synchronised by two flip-flops, and the code is the count at the synchronised trip less those two clocks, clamped at 0, so an input of vramp0 plus k LSB reads k.

| phase | clocks | track | reset | counter |
|---|---|---|---|---|
| idle | until start | 0 | 1 | held at 0 |
| track | 32 | 1 | 1 | 0 |
| hold | 5 | 0 | 1 | 0; comparator released after the first, synchronised cmp sampled in the last |
| convert | up to 514 | 0 | 0 | counts up |
| done | 1 | 0 | 1 | code stored, ready high |

The comparator is clamped while cmp_live is low, from reset through tracking, and released one clock after the hold edge (section 3.1). The mux stays on through the first hold clock and is switched off for the conversion. ready, the code and the flags hold until the next track phase begins. A start that was low since the last conversion began starts the next one at the following clock edge. A start held high repeats conversions every 1000 clocks, which gives 8 kS/s.

### 2.2 Out-of-range inputs

An input below the ramp start leaves the comparator tripped before the ramp is released. The logic samples the synchronised comparator in the last hold clock, four clocks after the release, stores 0 with underflow and runs no conversion. An input above the ramp's end gives 511 with overflow after 514 convert clocks.

### 2.3 Trim

The ramp slope spreads with process, supply and temperature, and trim[4:0] sets it. The trim multiplies the untrimmed current by 0.64 to 1.70 in steps of 5.5 % or less, and a group is on while its trim bit is 1. The code that gives the lowest slope not below 20 mV/us is the right one.

One setting holds only over a narrow temperature span, because the bias current follows temperature. Between ss_hot (85 C) and ss_cold (-40 C) the untrimmed slope falls from 0.878 to 0.700 of nominal (ramp bench, section 4.2), about 0.16 % per kelvin. A part trimmed to 20.0 mV/us drops below 19.5 mV/us, where inputs near 1.5 V overflow, after it cools by about 15 K, and its codes read about 0.16 % low for each kelvin it warms. The supply matters far less: the reference current moves by 0.26 to 0.32 %/V with vdd (bias_supply_coefficient, section 4.3), so the gain moves by 0.2 % or less over 3.0 to 3.6 V, and a change of supply needs no new trim. The trim must therefore be set again whenever the die temperature has moved by 10 K or more since the last trim. The following procedure uses the spare input.

1. Apply a known voltage near the top of the range (for example 1.45 V) to ain3.
2. Convert it with trim codes chosen by successive approximation, from the top bit down.
3. Keep the lowest code for which the result is at or below the ideal code, 480 for 1.45 V.

Every figure in section 4 is taken after the trim has been set at that corner, by the benches' own successive-approximation search on the ramp alone.

## 3. Design

Each leaf block is an xschem schematic in xschem/, with the reason for each device size beside it. spice/dig_ramp_analog.spice joins the leaves and the twelve level shifters by hand. rtl/dig_ramp_ctrl.sv is the control logic, and spice/dig_ramp_logic.spice places it in ngspice through d_cosim and Icarus, behind kit standard-cell buffers.

The blocks and their budgets are listed below.

| block | content | budget |
|---|---|---|
| bias | beta multiplier with an rppd resistor, cascoded 1:8 pair and a start-up path | 5 uA reference, settles within 10 us, 1 %/V or less against vdd |
| comparator | PMOS pair with its n-well on vdd, NMOS mirror load, long-channel tail from a local low-overdrive bias, NMOS common-source stage, inverter, clamp on the common source and first-stage output | 100 ns delay, 15 ns spread over 0.3 to 1.5 V, 50 mV tail margin at 1.6 V, 2 mV offset sigma, 80 uA |
| ramp_source | cascoded PMOS units, a base and five binary trim groups | 0.4 uA, 1 GOhm up to 1.6 V |
| ramp_cap | 20 pF cap_cmim, NMOS reset switch to vramp0 | settles to 0.1 mV in 3 us |
| track_hold | 2 pF cap_cmim, bottom plate on vss, transmission gate with half-size dummies | 0.25 mV settling, pedestal bow and droop |
| mux4 | four transmission gates | 5 kOhm or less |
| level_shifter | cross-coupled PMOS, NMOS pull-downs from the 1.2 V side, detector of the logic rail that holds the output low while vdd_logic is off | 20 ns, no static current, every output low while vdd is up and vdd_logic is not |
| level_down | inverter on vdd_logic | 10 ns |

### 3.1 Hold path

The held node floats on 2 pF through the conversion, and the comparator's hold-side device moves charge onto it as the ramp approaches. That charge is set by the comparator's state at the hold edge and at the trip. The state at the trip is the balanced one for every input, so the comparator is clamped to one fixed state through tracking: clamp_h, the level-shifted inverse of cmp_live, pulls the pair's common source and the first-stage output to vss, and the tail current flows into the clamp so that vbp is not disturbed. The logic releases the comparator one clock after the hold edge. The remaining shift, 3.7 to 5.4 mV over the code range at tt (section 4.3), is then an offset and a gain error that the trim and the model absorb, and its bow against the end-point line is held to 1.0 mV (hold_path_bow).

### 3.2 Layout

The ramp source, the comparator and the bias are drawn in Magic, each by one Tcl script in layout/ that writes build/layout/CELL.mag and CELL.gds (`make layout`). Every row that uses a drawn block simulates its extraction (capacitance only). The table gives each drawn block, its matching and its area, as the sign-off's LVS measures it in the CI run on commit eb16a8b (section 4).

| block | matching | area (um2) |
|---|---|---|
| ramp_source | 0.3/7.8 um units in a 6 by 20 array with a ring of dummies; base and trim groups take row pairs mirrored about the centre, so every group shares one centroid | 2585 |
| comparator | input pair as eight 6/1 um fingers in ABBA order, mirror as four fingers each (8 and 7.5 um in all) in the same order, dummies at both ends; n-tap ring on vdd, p-tap ring on vss | 1910 |
| bias | 1:8 pair as a 3 by 3 array with the diode in the centre and dummy rows around it; PMOS mirror as two 1 um fingers each in ABBA order with dummies; rppd between two dummy resistors; tap strips between the array's rows | 3978 |

Each drawn block also passes the project's own measurement of two of the kit's rules (digramp/rules.py, the layout_rules bench): every part of an N+ area outside an n-well lies within 20 um of a substrate tie (LU.b), and the space beside wide Metal1 to Metal5 and TopMetal2 lines meets its rule. The pictures below are drawn from the GDS by doc/plot_layouts.py.

![ramp source](doc/layout_ramp_source.png)
![comparator](doc/layout_comparator.png)
![bias](doc/layout_bias.png)

## 4. Results

The figures below come from one CI run on commit eb16a8b (.ci/run in a fresh clone): `signoff run` of signoff/dig_ramp.toml, signoff/comparator.toml, signoff/bias.toml and signoff/ramp_source.toml. In every bench the comparator, the bias and the ramp source are simulated from their extractions (capacitance only), and the other blocks from their schematics with estimated wire loads. No figure comes from the model, which is not built yet. The whole run took 20 minutes on 8 cores.

### 4.1 Specification rows

The table gives each row of the specification with its figure at each corner of section 4.5 at which the row applies. The three rows on a drawn block alone come from that block's own configuration.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| conversion_typical, middle code against the line (LSB) | 1 | 0.5 | | | | met |
| conversion_corners (LSB) | 2 | 0.5 | 0.0 | 0.5 | 0.5 | met |
| power_typical (mW) | 1.2 | 0.161 | | | | met |
| comparator_delay_spread (ns) | 30 | 1.75 | 2.77 | 1.14 | 0.97 | met |
| comparator_delay_spread, signoff/comparator.toml (ns) | 30 | 1.79 | 2.77 | 1.14 | 0.98 | met |
| comparator_offset_sigma, 50 samples (mV) | 3 | 1.49 | | | | met |
| ramp_linearity (mV) | 1.25 | 0.019 | 0.022 | 0.024 | 0.023 | met |
| ramp_linearity, signoff/ramp_source.toml (mV) | 1.25 | 0.020 | 0.022 | 0.027 | 0.026 | met |
| bias_startup (us) | 20 | 0 | 0 | 0.066 | 0 | met |
| bias_startup, signoff/bias.toml (us) | 20 | 0 | 0 | 0.066 | 0 | met |
| logic_reset, unknown outputs | 0 | 0 | | | | met |
| comparator_noise, .noise estimate (mV rms, stretch) | 0.5 | 0.021 | 0.024 | 0.017 | 0.018 | met |
| model_inl, model_dnl, model_agreement, model_sndr | | | | | | not measured |
| logic_bench and the six flow rows | | | | | | not measured |

A bias_startup of 0 means that the current never left the 2 % band after the supply reached its corner value. The noise figure is an estimate from .noise at the trip point, because ngspice has no periodic noise analysis and its devices are silent in transient. The three drawn blocks pass DRC on the kit's KLayout deck and match their schematics in LVS.

### 4.2 Conversions and trim

The conversion bench converts 0.85, 0.35 and 0.6 V on ain0 to ain2 through 100 kOhm after a trim search on the ramp alone. Each input moves across the range three clocks after its hold edge. The table gives the codes, the trim and the ramp's figures from the ramp bench. The rest level is the ramp's voltage in reset less vramp0, and the step is the ramp's jump at its release. Both are untrimmed offsets.

| corner | trim code | slope (mV/us) | untrimmed slope / 20 mV/us | code at 0.85 V | code at 0.35 V | code at 0.6 V | rest level (mV) | release step (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 20.31 | 0.965 | 238 | 41 | 140 | 1.85 | -1.14 |
| ss_hot | 15 | 20.31 | 0.878 | 238 | 40 | 139 | 2.84 | -0.83 |
| ss_cold | 23 | 20.00 | 0.700 | 242 | 41 | 141 | 1.78 | -0.83 |
| ff_cold | 9 | 20.15 | 1.063 | 241 | 42 | 141 | 1.16 | -1.57 |

Under mismatch at ss_cold (10 seeded samples, trim_range_mismatch) every sample found a trim code, with untrimmed ratios of 0.653 to 0.741.

### 4.3 Rows of the project's own

The project adds the rows below, which cover the design review's cases.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| hold_path_bow (mV) | 1.0 | 0.550 | 0.452 | 0.448 | 0.633 |
| hold_path_three_point (LSB) | 0.5 | 0.021 | 0.025 | 0.009 | 0.022 |
| comparator_tail_margin at 1.6 V (mV) | 50 or more | 382 | 119 | 168 | 665 |
| comparator_offset_sigma_corners, 30 samples (mV) | 3 | | | 1.60 | 1.63 |
| trim_range_mismatch, untrimmed ratio over 10 samples | 0.64 to 1.70 | | | 0.653 to 0.741 | |
| level_shifter_delay at vdd 3.6 V (ns) | 20 | 1.11 | 1.89 | 1.40 | 0.73 |
| level_shifter_power_up, enables on | 0 | 0 | 0 | 0 | 0 |
| bias_current, live operating point (uA) | 3.1 to 7.5 | 4.98 | 5.19 | 3.65 | 4.64 |
| bias_supply_coefficient (%/V) | -1 to 1 | 0.28 | 0.26 | 0.32 | 0.31 |
| hold_droop, 1.45 V held for 64 us (mV) | 0.25 | 0.000 | 0.017 | 0.000 | 0.001 |
| hold_settle, 1.2 V step from 100 kOhm (mV) | 0.25 | 0.035 | 0.051 | 0.034 | 0.059 |
| lu_b_violations, drawn blocks | 0 | 0 | | | |
| metal_spacing_violations, drawn blocks | 0 | 0 | | | |

A droop of 0.000 mV is below the bench's 1 uV resolution. The track-and-hold's pedestal bows by 0.24 to 0.26 mV against the input after its best-fit line (hand runs of the track-and-hold at five inputs from 0.3 to 1.5 V, at each corner), which fills the share that the INL budget gives it.

The comparator's delay at 20 mV/us, from the crossing at its pins to level_down's output, is given below for the row's common modes and for the ends of the code range.

| corner | 0.25 V | 0.3 V | 0.9 V | 1.5 V | 1.6 V |
|---|---|---|---|---|---|
| tt | 39.1 | 39.2 | 40.0 | 41.0 | 41.2 |
| ss_hot | 36.3 | 36.5 | 37.6 | 39.2 | 39.9 |
| ss_cold | 62.4 | 62.5 | 62.8 | 63.6 | 63.9 |
| ff_cold | 47.3 | 47.4 | 47.8 | 48.3 | 48.4 |

The held node at the trip less the input (pedestal and hold shift, printed by hold_shift as shift_mv) is 3.7 mV at 0.25 V and 5.4 mV at 1.6 V at tt, and it stays within 2.9 to 5.6 mV at every corner. The planted fault that leaves the comparator live through tracking raises hold_path_bow above its limit, and the sign-off's fault check caught it.

### 4.4 Crossings

The converter's own benches were also run outside sign-off at crossings of the ranges that the locked corners keep apart, by `make crossings` (runs/crossings.sh of commit 38bb39f) on the circuits of commit f6dd0b4, with the comparator, the bias and the ramp source extracted. The table gives each crossing and its figures. Offset sigma is over 30 seeded samples, and the noise is an estimate from .noise. Every figure meets the limit of its row.

| crossing | process | vdd (V) | temperature (C) | res, cap, hbt | vdd_logic (V) | trim code | codes at 0.85, 0.35, 0.6 V | three-point error (LSB) | power (mW) | hold_path_bow (mV) | hold_path_three_point (LSB) | offset sigma (mV) | noise (mV rms) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | ff | 3.0 | 85 | bcs | 1.32 | 4 | 235, 41, 138 | 0 | 0.191 | 0.407 | 0.035 | 1.63 | 0.025 |
| sf_cold_high | sf | 3.6 | -40 | typical | 1.08 | 16 | 239, 41, 140 | 0 | 0.147 | 0.398 | 0.015 | 1.60 | 0.019 |
| ss_cold_high | ss | 3.6 | -40 | wcs | 1.08 | 23 | 241, 41, 141 | 0 | 0.131 | 0.405 | 0.009 | 1.61 | 0.019 |
| fs_hot_low | fs | 3.0 | 85 | typical | 1.32 | 9 | 239, 41, 140 | 0 | 0.168 | 0.430 | 0.021 | 1.64 | 0.025 |
| ss_cold_bcs | ss | 3.0 | -40 | bcs | 1.08 | 8 | 242, 42, 142 | 0 | 0.137 | 0.554 | 0.022 | 1.60 | 0.018 |
| ff_cold_wcs | ff | 3.6 | -40 | wcs | 1.32 | 25 | 237, 40, 139 | 0.5 | 0.130 | 0.519 | 0.014 | 1.62 | 0.019 |

Before the layouts, some blocks were run by hand at crossings as well. The level shifter switched in 1.15 ns at sf, -40 C with 1.08 V logic against 3.6 V. The track-and-hold settled to 0.068 mV with 0.025 mV of droop at ff, 3.0 V, 85 C. The untrimmed slope stayed within 0.74 to 1.39 of nominal over fifteen corners and crossings, passives at both extremes included.

### 4.5 Corners

The corners are given below. The logic rail is the corner's vdd_logic.

| corner | process | vdd (V) | temperature (C) | res, cap, hbt | vdd_logic (V) |
|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical | 1.20 |
| ss_hot | ss | 3.0 | 85 | wcs | 1.08 |
| ss_cold | ss | 3.0 | -40 | wcs | 1.08 |
| ff_cold | ff | 3.6 | -40 | bcs | 1.32 |

### 4.6 Not yet measured

The model and its rows, the control logic's bench against the model, the OpenROAD flow of the logic, the planted faults of the model and of the logic, and the datasheet are not built yet. signoff/pending lists each of them with its reason.

## 5. Build and test

The project needs the tools below on PATH, and the IHP SG13G2 kit under $PDK_ROOT.

| tool | use |
|---|---|
| xschem | netlists of the leaf schematics |
| ngspice with XSPICE and d_cosim | every bench |
| Icarus Verilog (iverilog, vvp) | the control logic, alone and inside ngspice |
| Magic | the drawn blocks |
| signoff | the project's sign-off |
| Python 3 with NumPy, pytest and the klayout module | command benches, layout rule checks, layout pictures and tests |

The two commands below convert at the typical corner and run the tests.

    make convert          # trim search, then 0.85, 0.35 and 0.6 V; prints the three codes
    make test             # pytest: measurement code, rule checks and the control logic's testbench

`make crossings` runs the conversion, hold_shift, comparator_noise and comparator_offset benches at the crossings of section 4.4, outside the sign-off (runs/crossings.toml, runs/crossings.sh).

`make signoff` runs `signoff run signoff/dig_ramp.toml`, which runs every bench at every corner and judges each figure against the specification's limits. The last line of every `signoff run` is its verdict, and only SIGNOFF PASS is signed off. signoff/comparator.toml, signoff/bias.toml and signoff/ramp_source.toml check each drawn block's DRC on the kit's KLayout deck, its LVS match and its own row on its extraction. SIGNOFF OPEN means that every failure stands in signoff/pending, the list of figures not yet met and of parts not yet built. .ci/run installs what it needs, builds everything from source, runs the tests and the sign-off, and prints signoff/pending.

## 6. References

- A. C. C. P. de Melo, "Comparative Study of CMOS Comparators in 0.5 um Technology" (in Portuguese), bachelor's thesis, Department of Electrical Engineering, Federal University of Rio Grande do Norte, 2017. Sections 3.1 to 3.5 give a 9-bit single-slope converter's comparator and bias.
