# ---------------------------------------------------------------- hold_shift.py
# Hold-path run over the code range, floating vhold
# ----------------------------------------------------------------

from pathlib import Path

import numpy as np

from digramp import linearity, ngspice, trim, waveform

CLOCK_PERIOD     = 125e-9
TRACK_END        = 4e-6
RELEASE          = TRACK_END + CLOCK_PERIOD
UNDERFLOW_SAMPLE = TRACK_END + 3 * CLOCK_PERIOD
RAMP_START       = TRACK_END + 5 * CLOCK_PERIOD
RAMP_TIME        = 70e-6
STOP             = RAMP_START + RAMP_TIME
TRIP_MARGIN      = 2e-6
EDGE             = 1e-9
SOURCE_OHMS      = 100e3

# Code 1 lies near 0.247 V and code 511 up to 1.6 V; 0.35, 0.6 and 0.85 V
# are the conversion rows' inputs.
INPUTS = (0.25, 0.30, 0.35, 0.45, 0.60, 0.75, 0.85, 1.00, 1.15, 1.30, 1.45, 1.60)
THREE_POINTS = (0.35, 0.60, 0.85)


def slice_name(vin):
    return f"in{round(vin * 1000):04d}"


def logic_step(at, rising):
    before, after = ("0", "{vdl}") if rising else ("{vdl}", "0")
    return f"pwl(0 {before} {at:.6g} {before} {at + EDGE:.6g} {after})"


def stop_time(inputs):
    """End of a run over inputs: the highest one's trip at 20 mV/us, with margin, and no later than STOP.

    The trim gives 20 mV/us or more, and the held node sits a few mV above
    its input, which the margin covers.
    """
    top = max(inputs)
    trip = (top + 0.01 - trim.START_VOLTAGE) / (trim.TARGET_SLOPE * 1e3)
    return min(RAMP_START + max(trip, 0.0) + TRIP_MARGIN, STOP)


def deck(header, netlist, trim_code, inputs=INPUTS):
    kit = ngspice.kit_root()
    slices = "\n".join(
        f"x{slice_name(vin)} vdd vdd_logic vramp0_src spare_src track_drive reset_drive release_drive "
        f"trim_h0 trim_h1 trim_h2 trim_h3 trim_h4 "
        f"trip_{slice_name(vin)} ramp_{slice_name(vin)} hold_{slice_name(vin)} hold_slice vin={vin}"
        for vin in inputs)
    saved = " ".join(f"v(trip_{slice_name(vin)}) v(ramp_{slice_name(vin)}) v(hold_{slice_name(vin)})"
                     for vin in inputs)
    return f"""Hold-path shift over the code range, one slice for each input
.include {header}
.include {netlist}
.include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdl={{vdd_logic}}

* ---------------------------------------------------------------- one input
* A slice is the converter's analog path for one channel, with its own bias,
* so that the slices do not load one another. The mux turns off with the
* release, as in the converter, and its step reaches the held node through
* the open hold switch.
.subckt hold_slice vdd vdd_logic vramp0_src spare_src track_drive reset_drive release_drive
+ trim_h0 trim_h1 trim_h2 trim_h3 trim_h4 trip vramp vhold vin=0.6
vin       src 0 {{vin}}
rin       src ain0 {SOURCE_OHMS:g}
rspare    spare_src spare {SOURCE_OHMS:g}
rref      vramp0_src vramp0 1k
xbias     vdd 0 vbp vbpc bias
xreference vdd 0 vramp0 vbp vbpc 0 vdd vbpr vbpcr ramp_reference
xsource   vdd vbpr vbpcr trim_h0 trim_h1 trim_h2 trim_h3 trim_h4 vramp ramp_source
xcap      vramp vramp0 reset_h 0 ramp_cap
xmux      vdd 0 ain0 spare spare spare vmux enable_h 0 0 0 enable_hb vdd vdd vdd mux4
xhold     vdd 0 vmux vhold track_h track_hb track_hold
xcomp     vdd 0 vramp vhold vbp vbpc clamp_h out comparator
xdown     vdd_logic 0 out trip level_down
xload     trip_buffered trip vdd_logic 0 sg13g2_buf_1

xbuf_track   track   track_drive   vdd_logic 0 sg13g2_buf_2
xbuf_reset   reset   reset_drive   vdd_logic 0 sg13g2_buf_2
xbuf_release release release_drive vdd_logic 0 sg13g2_buf_2
xinv_enable  enable  release_drive vdd_logic 0 sg13g2_inv_2
xshift_track   vdd vdd_logic 0 track   track_h   track_hb level_shifter
xshift_reset   vdd vdd_logic 0 reset   reset_h   reset_hb level_shifter
xshift_release vdd vdd_logic 0 release release_h clamp_h  level_shifter
xshift_enable  vdd vdd_logic 0 enable  enable_h  enable_hb level_shifter

cwire_vmux  vmux   0 8f
cwire_vhold vhold  0 6f
cwire_vramp vramp  0 10f
cwire_out   out    0 4f
cwire_vbp   vbp    0 15f
cwire_vbpc  vbpc   0 15f
cwire_vbpr  vbpr   0 15f
cwire_vbpcr vbpcr  0 15f
.ends

* ---------------------------------------------------------------- supplies and sequence
vdd       vdd       0 {{vdd}}
vlogic    vdd_logic 0 {{vdd_logic}}
vref0     vramp0_src 0 0.25
vspare    spare_src 0 0.9
vtrack    track_drive   0 {logic_step(TRACK_END, rising=False)}
vreset    reset_drive   0 {logic_step(RAMP_START, rising=False)}
vrelease  release_drive 0 {logic_step(RELEASE, rising=True)}
{trim.trim_sources(trim_code)}

{slices}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
option klu
save {saved}
tran 100n {stop_time(inputs):.6g} 0 100n
wrdata hold_shift.txt {saved}
.endc
.end
"""


# ---------------------------------------------------------------- measurement

def trip_levels(table, inputs, high, sample=UNDERFLOW_SAMPLE, ramp_start=RAMP_START):
    """Per input: trip time from the ramp's release, ramp level at the trip, and held level.

    The comparator may glitch as it is released; as in the control logic, only
    its level at the underflow sample counts before the ramp starts. Inputs
    that read tripped there lie below code 1 and come back as underflows, which
    must be the lowest inputs. A slice that never trips fails the run.
    """
    time = table[next(iter(table))]
    results, underflows = [], []
    for vin in sorted(inputs):
        name = slice_name(vin)
        trip = waveform.signal(table, f"trip_{name}")
        if np.interp(sample, time, trip) < high / 2:
            if results:
                raise waveform.WaveformError(f"{vin} V underflows above a converted input")
            underflows.append(vin)
            continue
        when = waveform.crossing(time, trip, high / 2, "fall", after=ramp_start)
        ramp = float(np.interp(when, time, waveform.signal(table, f"ramp_{name}")))
        held = float(np.interp(when, time, waveform.signal(table, f"hold_{name}")))
        results.append({"vin": vin, "time": when - ramp_start, "ramp": ramp, "held": held})
    return results, underflows


def bow(inputs, levels):
    """Largest deviation of level less input from the line through its two end points."""
    inputs = np.asarray(inputs, dtype=float)
    error = np.asarray(levels, dtype=float) - inputs
    order = np.argsort(inputs)
    inputs, error = inputs[order], error[order]
    if inputs.size < 3 or inputs[0] == inputs[-1]:
        raise ValueError("at least three distinct inputs are needed")
    line = error[0] + (error[-1] - error[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
    return linearity.worst(error - line)


def run(workdir, header, netlist, trim_code, logic_high, inputs=INPUTS):
    """Trip levels of the inputs at one trim code, and the inputs that underflow."""
    path = Path(workdir) / "hold_shift.txt"
    path.unlink(missing_ok=True)
    ngspice.run(deck(header, netlist, trim_code, inputs), workdir, "hold_shift")
    table = waveform.read_wrdata(path, until=stop_time(inputs))
    return trip_levels(table, inputs, logic_high)


def merge(parts):
    """Trip levels and underflows of runs over parts of the inputs, in the order of the inputs.

    As in one run, the underflows must be the lowest inputs.
    """
    results = sorted((result for part, _ in parts for result in part), key=lambda result: result["vin"])
    underflows = sorted(vin for _, part in parts for vin in part)
    if results and underflows and underflows[-1] > results[0]["vin"]:
        raise waveform.WaveformError(f"{underflows[-1]} V underflows above a converted input")
    return results, underflows


def figures(results):
    """Each trip level and shift in mV, the bow and the three-point error, as printed lines."""
    lines = []
    for result in results:
        name = slice_name(result["vin"])
        lines.append(f"trip_mv_{name} = {(result['ramp'] - result['vin']) * 1e3:.4f}")
        lines.append(f"shift_mv_{name} = {(result['held'] - result['vin']) * 1e3:.4f}")
    deviation = bow([r["vin"] for r in results], [r["ramp"] for r in results])
    positions = [(r["vin"], r["time"] / CLOCK_PERIOD) for r in results if r["vin"] in THREE_POINTS]
    lines.append(f"bow_mv = {abs(deviation) * 1e3:.4f}")
    lines.append(f"three_point_lsb = {abs(linearity.mid_error(positions)):.4f}")
    return lines
