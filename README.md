# Dig-Ramp

Dig-Ramp is a 9-bit single-slope analog-to-digital converter for the housekeeping inputs of a sub-GHz transceiver on IHP SG13G2. It converts the RSSI detector, a battery divider and an on-chip temperature node at 8 kS/s. The analog section runs on sg13_hv devices from a 3.0 to 3.6 V rail, and the control logic on sg13g2_stdcell from 1.08 to 1.32 V, from -40 to 85 C.

A four-input mux selects the channel, and a track-and-hold samples it for 32 clocks on the top plate of a 2 pF capacitor whose bottom plate is on vss. A trimmed, cascoded PMOS current source then charges a 20 pF ramp capacitor from the 0.25 V start voltage at 2.5 mV (1 LSB) for each 125 ns clock. The control logic counts clocks until the comparator reports that the ramp has passed the held input, and stores the count as the code. Linearity rests on the ramp source's output resistance and on a comparator whose delay does not change with common mode. The comparator takes the ramp on the diode side of its mirror load and the held input on the output side, so its first-stage output starts near vss and swings the same distance at every input. The ramp reference holds vramp0 across an rppd resistor and hands that current to the ramp source, so vramp0 is the converter's voltage reference and a part is trimmed once, at 27 C.

```
 ain0..ain3 ─► mux4 ─► track_hold ─► vhold ─► (output side) ┐
                                                           comparator ─► level_down ─► cmp ─┐
 vramp0 ─┬─► ramp_cap ─► vramp ──────────► (diode side) ───┘   ▲                            │
         │      ▲ reset      ▲ iramp                           │ vbp, vbpc                  ▼
         └─► ramp_reference ─► ramp_source          bias ──────┤            dig_ramp_ctrl (SV, 1.2 V)
                ▲ vbp, vbpc      ▲ trim[4:0]                   │            │ code[8:0], ready,
                └────────────────┼─────────────────────────────┘            │ overflow, underflow
   level_shifter x12 ◄───────────┴── mux enables, track, reset, cmp_live ◄──┘
```

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the operation and trim, the design, the electrical characteristics at each corner, the linearity and spectrum from the model, the comparator's delay, the ramp's linearity, the control logic's flow figures and the layouts. doc/design_review.rst holds the design review, and doc/failures.rst the attempts that failed, with their causes and fixes.

## 1. Results

The comparator, the bias, the ramp reference and the ramp source are simulated from their extracted layouts (capacitance only) in every bench, and the other blocks from their schematics with estimated wire loads. Every figure of sections 1.1 and 1.2 comes from `signoff sim` of one bench at one corner on commit 79da849, except the flow rows. Those come from `signoff sim` of the flow bench on commit f068988, and the RTL and the flow scripts have not changed since.

### 1.1 Specification rows

The table gives each row of the specification with its figure at each corner at which the row applies. The model figures say so, and every other figure comes from transistors. The rows on a drawn block alone are met in that block's own configuration as well (signoff/comparator.toml, signoff/bias.toml, signoff/ramp_source.toml).

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| conversion_typical, middle code against the line (LSB) | 1 | 0.5 | | | | met |
| conversion_corners (LSB) | 2 | 0.5 | 0.5 | 0.0 | 0.0 | met |
| power_typical, vdd and the level shifters' vdd_logic (mW) | 1.2 | 0.2013 | | | | met |
| comparator_delay_spread (ns) | 30 | 1.749 | 2.775 | 1.140 | 0.969 | met |
| comparator_offset_sigma, 50 samples (mV) | 3 | 1.49 | | | | met |
| ramp_linearity, held input above the ramp's end (mV) | 1.25 | 0.0435 | 0.0810 | 0.0171 | 0.0250 | met |
| bias_startup (us) | 20 | 0 | 0 | 0 | 0 | met |
| model_inl, end points, model (LSB) | 1 | 0.29 | 0.28 | 0.23 | 0.25 | met |
| model_dnl, model (LSB) | 0.5 | 0.002 | 0.002 | 0.002 | 0.002 | met |
| model_agreement, model against transistors (LSB) | 1 | 0 | 0 | 0 | 0 | met |
| model_sndr, model with noise (dB, stretch) | 53 or more | 54.8 | 55.0 | 55.1 | 55.2 | met |
| comparator_noise, .noise estimate (mV rms, stretch) | 0.5 | 0.021 | 0.024 | 0.017 | 0.018 | met |
| logic_bench, failures | 0 | 0 | | | | met |
| logic_reset, unknown outputs | 0 | 0 | | | | met |
| flow_setup_slow (ns) | 0 or more | 4.67 | | | | met |
| flow_hold_slow (ns) | 0 or more | 0.370 | | | | met |
| flow_setup_fast (ns) | 0 or more | 4.87 | | | | met |
| flow_hold_fast (ns) | 0 or more | 0.096 | | | | met |
| flow_derate (%) | 5 or more | 5 | | | | met |
| flow_violations | 0 | 0 | | | | met |

power_typical is taken from the conversion bench, and the control logic adds 34.6 uW from the flow's power report, which gives 0.236 mW at tt. ramp_linearity is taken with the comparator's held input at 2.0 V, above the ramp's end, so the input pair's pull on the ramp near the trip is part of the hold-path rows instead. The noise figures are estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The model's noise term adds the hold capacitor's kT/C to the comparator's estimate. The flow rows sit at tt because the flow times the kit's slow and fast Liberty corners itself.

### 1.2 Rows of the project's own

The project adds the rows below, which cover the design review's cases. The hold path rows come from the model bench's run of the converter's own sequence (transistors).

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| hold_path_bow (mV) | 1.0 | 0.72 | 0.67 | 0.64 | 0.65 |
| hold_path_three_point (LSB) | 0.5 | 0.024 | 0.033 | 0.022 | 0.030 |
| comparator_tail_margin at 1.6 V (mV) | 50 or more | 382 | 119 | 168 | 665 |
| comparator_offset_sigma_corners, 30 samples (mV) | 3 | | | 1.60 | 1.63 |
| trim_range_mismatch, untrimmed ratio over 10 samples | 0.75 to 1.32 | | 0.803 to 0.825 | 0.819 to 0.842 | |
| level_shifter_delay at vdd 3.6 V (ns) | 20 | 1.11 | 1.89 | 1.40 | 0.73 |
| level_shifter_power_up, enables on | 0 | 0 | 0 | 0 | 0 |
| bias_current, live operating point (uA) | 3.1 to 7.5 | 4.98 | 5.19 | 3.65 | 4.64 |
| bias_supply_coefficient (%/V) | -1 to 1 | 0.28 | 0.26 | 0.32 | 0.31 |
| hold_droop, 1.45 V held for 64 us, 100 fF in place of the comparator (mV) | 0.25 | 0.000 | 0.017 | 0.000 | 0.001 |
| hold_settle, 1.2 V step from 100 kOhm (mV) | 0.25 | 0.035 | 0.051 | 0.034 | 0.059 |
| lu_b_violations, drawn blocks | 0 | 0 | | | |
| metal_spacing_violations, drawn blocks | 0 | 0 | | | |

The hold_droop figures leave out the comparator's input leakage, which sets the droop at 85 C, because the track_hold bench loads the held node with 100 fF in place of the comparator. hold_path_bow_typical holds the limit of hold_path_bow at tt alone, so that the planted comparator fault costs one model run.

### 1.3 Planted faults

Each planted fault is a patch in tests/faults/ that the sign-off applies to a copy of the project, and each must make its row fail. The table gives the worst figure that each one reached in the CI run on commit ca09de5 (.ci/run in a fresh clone, circuits as in 79da849).

| fault | slip | row | figure |
|---|---|---|---|
| comparator_live_in_track | the comparator's clamp gates on vss, in the schematic and the layout | hold_path_bow_typical | 2.597 mV at tt |
| trim_bus_reversed | trim0 to trim4 joined to the ramp source's groups in reverse order in the converter's netlist | conversion_gain_error | -64.65 LSB at ff_cold, outside at three of the four corners |
| reference_uncompensated | the ramp reference's compensation capacitor left out of its schematic and layout | reference_stability | 29.17 to 36.29 degrees over the four corners, lowest at ff_cold |
| bias_layout_short | the vbnc bus in the bias layout drawn on into the vbpc bus | LVS of signoff/bias.toml | mismatch, 9 nets in the layout against 10 in the schematic |
| logic_latency_off_by_one | the code takes one clock less than the synchroniser's latency off the count | logic_bench | 576 failures |

## 2. Build and test

The project needs the tools below on PATH, the IHP SG13G2 kit under $PDK_ROOT, and OpenROAD-flow-scripts under $FLOW_HOME.

| tool | use |
|---|---|
| xschem | netlists of the leaf schematics |
| ngspice with XSPICE and d_cosim | every bench |
| Icarus Verilog (iverilog, vvp) | the control logic, alone and inside ngspice |
| Magic | the drawn blocks |
| Yosys, OpenROAD and KLayout | the control logic's flow |
| signoff | the project's sign-off |
| Python 3 with NumPy, pytest and the klayout module | command benches, the model, layout rule checks and tests |
| matplotlib | the datasheet's curves (doc/plot_datasheet.py), outside CI |

The commands below build, test and measure.

    make convert           # trim search, then 0.85, 0.35 and 0.6 V at CORNER (tt); prints the three codes
    make test              # pytest: measurement code, model, rule checks, flow reports, control-logic testbench
    make flow              # the control logic through the stock ORFS flow, with its slacks and power
    make model-parameters  # model bench at tt, copied to tests/cases/model_tt.json for the logic testbench
    make records           # code density (2^26 inputs) and a 16384-sample spectrum from the model, at each corner
    make crossings         # conversion, model, noise and offset benches at the crossings of the corner ranges

`make records` reads the model parameters that the model bench leaves in its run folder at each corner, by default those of `make signoff` (MODEL_RUNS names another folder).

`make signoff` runs `signoff run signoff/dig_ramp.toml`, which runs every bench at every corner and judges each figure against the specification's limits. The last line of every `signoff run` is its verdict, and only SIGNOFF PASS is signed off. signoff/comparator.toml, signoff/bias.toml, signoff/ramp_reference.toml and signoff/ramp_source.toml check each drawn block's DRC on the kit's KLayout deck, its LVS match and its own row on its extraction. SIGNOFF OPEN means that every failure stands in signoff/pending, the list of figures not yet met and of parts not yet built. .ci/run installs what it needs, builds everything from source, runs the tests and the sign-off, and prints signoff/pending.

## 3. References

- A. C. C. P. de Melo, "Comparative Study of CMOS Comparators in 0.5 um Technology" (in Portuguese), bachelor's thesis, Department of Electrical Engineering, Federal University of Rio Grande do Norte, 2017. Sections 3.1 to 3.5 give a 9-bit single-slope converter's comparator and bias.
