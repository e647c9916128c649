# ---------------------------------------------------------------- ramp.py
# Trimmed ramp linearity and slope bench
# ----------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from digramp import ngspice, trim, waveform

LOW, HIGH, END = 0.3, 1.5, 1.6

# a 20 mV/us ramp reaches 1.6 V 67.5 us after its release
STOP           = trim.RELEASE + 75e-6

# the reset falls over 20 ns, and the switch is taken as open at its midpoint
RELEASE_POINT  = trim.RELEASE + 10e-9
FIT_WINDOW     = trim.WINDOW

# A second capacitor cell, its top plate held at the ramp's end level, gives
# the reset switch's leakage there, drain junction included.
LEAKAGE = """\
xleak     leak_top vramp0 0 0 ramp_cap
vleak     leak_top 0 {end}
"""

CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10n {stop:.6g} 0 50n
wrdata {waveform} v(vramp)
meas tran leak_current find i(vleak) at={end_time:.6g}
let reset_leakage_pa = -leak_current * 1e12
echo "reset_leakage_pa = $&reset_leakage_pa"
.endc
.end
"""


def ramp_deck(code, header, netlist, waveform_path):
    return ("Trimmed ramp from vramp0 to 1.6 V\n" + trim.ramp_circuit(code, header, netlist)
            + LEAKAGE.format(end=END)
            + CONTROL.format(stop=STOP, end_time=STOP - 0.1e-6, waveform=waveform_path.name))


# ---------------------------------------------------------------- measurement

def linearity(time, voltage, low=LOW, high=HIGH):
    """Largest deviation from the line through the low and high crossings, and the slope.

    Returns (deviation in V, slope in V/s). The ramp must rise through both levels.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    t_low = waveform.crossing(time, voltage, low, edge="rise")
    t_high = waveform.crossing(time, voltage, high, edge="rise", after=t_low)
    slope = (high - low) / (t_high - t_low)
    inside = (time > t_low) & (time < t_high)
    if np.count_nonzero(inside) < 10:
        raise waveform.WaveformError("too few samples between the ramp's end points")
    line = low + slope * (time[inside] - t_low)
    return float(np.max(np.abs(voltage[inside] - line))), slope


def release_levels(time, voltage, rest_time=trim.RELEASE, release=RELEASE_POINT,
                   window=FIT_WINDOW):
    """Rest level at rest_time, and the step at the release.

    The step is the line fitted over the window, taken back to the release,
    less the rest level. Returns (rest in V, step in V).
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or time.size != voltage.size:
        raise waveform.WaveformError("the waveform is empty or its columns differ in length")
    start, stop = window
    if not rest_time <= release < start < stop:
        raise ValueError("the rest, the release and the fit window must come in that order")
    if time[0] > rest_time:
        raise waveform.WaveformError(f"the waveform starts at {time[0]:.4g} s, after the rest")
    if time[-1] < stop * (1 - 1e-9):
        raise waveform.WaveformError(f"the waveform ends at {time[-1]:.4g} s, before {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise waveform.WaveformError("too few samples in the fit window")

    rest = float(np.interp(rest_time, time, voltage))
    slope, offset = np.polyfit(time[inside], voltage[inside], 1)
    return rest, float(offset + slope * release) - rest


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/ramp")).resolve()
    header, netlist = ngspice.header_and_netlist()

    # untrimmed slope, halfway between the two reference codes
    slopes = {}
    code, slope = trim.search(workdir, slopes)
    for reference in trim.REFERENCE_CODES:
        if reference not in slopes:
            slopes[reference] = trim.measure_slope(workdir, reference)
    untrimmed = np.mean([slopes[reference] for reference in trim.REFERENCE_CODES])

    waveform_path = workdir / "ramp.txt"
    waveform_path.unlink(missing_ok=True)
    figures = ngspice.run(ramp_deck(code, header, netlist, waveform_path), workdir, "ramp")
    if "reset_leakage_pa" not in figures:
        raise ngspice.NgspiceError("the ramp deck printed no reset_leakage_pa")
    table = waveform.read_wrdata(waveform_path, until=STOP)
    time, voltage = table[next(iter(table))], waveform.signal(table, "vramp")
    waveform.crossing(time, voltage, END, edge="rise")
    deviation, ramp_slope = linearity(time, voltage)
    rest, step = release_levels(time, voltage)

    print(f"trim_code = {code}")
    print(f"search_slope_mv_us = {slope:.4f}")
    print(f"slope_mv_us = {ramp_slope * 1e-3:.4f}")
    print(f"linearity_mv = {deviation * 1e3:.4f}")
    print(f"untrimmed_ratio = {untrimmed / trim.TARGET_SLOPE:.4f}")
    print(f"rest_offset_mv = {(rest - trim.START_VOLTAGE) * 1e3:.4f}")
    print(f"release_step_mv = {step * 1e3:.4f}")
    print(f"reset_leakage_pa = {figures['reset_leakage_pa']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.NgspiceError, waveform.WaveformError, trim.TrimError, ValueError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)
