# ---------------------------------------------------------------- conversion.py
# Whole-converter bench: three conversions on transistors
# ----------------------------------------------------------------

import os
import shutil
import sys
from pathlib import Path

import numpy as np

from digramp import linearity, ngspice, trim, waveform

ROOT = Path.cwd()

CLOCK_PERIOD = 125e-9
POWER_UP     = 1e-6
RESET_END    = 16 * CLOCK_PERIOD
FIRST_START  = 96
SOURCE_OHMS  = 100e3
TRACK_CLOCKS = 32

POWER_FIGURES = ("power_analog_mw", "power_logic_uw", "power_mw")

# channel, input while tracking, input after the hold edge, clocks to the next start
INPUTS = [(0, 0.85, 0.30, 400),
          (1, 0.35, 1.50, 140),
          (2, 0.60, 1.50, 240)]


def start_time(slot):
    # start and sel change on falling clock edges, away from the sampling edge;
    # the first waits out the bias start-up, and each slot leaves about 60
    # codes of room above the expected code. The first slot leaves 120, so
    # that a slope 25 % low, as a wrongly wired trim gives, still reads as
    # codes and not as a conversion that overran its slot.
    clocks = FIRST_START + sum(length for _, _, _, length in INPUTS[:slot])
    return clocks * CLOCK_PERIOD


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def input_source(slot, tracked, after):
    # the input moves across the range a few clocks after the hold edge, with
    # the mux off, so a mux or hold switch that leaks or stays on shows in the code
    hold_edge = start_time(slot) + (TRACK_CLOCKS + 2) * CLOCK_PERIOD
    points = [(0, tracked), (hold_edge + CLOCK_PERIOD, tracked),
              (hold_edge + 1.5 * CLOCK_PERIOD, after)]
    return pwl(points)


def select_source(bit):
    # sel settles a clock ahead of each start
    points = ["0 0"]
    level = "0"
    for slot, (channel, _, _, _) in enumerate(INPUTS):
        change = start_time(slot) - 2 * CLOCK_PERIOD
        points.append(f"{change:.6g} {{{level}}}")
        level = "vdl" if (channel >> bit) & 1 else "0"
        points.append(f"{change + 1e-9:.6g} {{{level}}}")
    return " ".join(points)


def start_source():
    points = ["0 0"]
    for slot in range(len(INPUTS)):
        rise = start_time(slot) - CLOCK_PERIOD
        points += [f"{rise:.6g} 0", f"{rise + 1e-9:.6g} {{vdl}}",
                   f"{rise + CLOCK_PERIOD:.6g} {{vdl}}", f"{rise + CLOCK_PERIOD + 1e-9:.6g} 0"]
    return " ".join(points)


def deck(header, netlist, trim_code, stop):
    kit = ngspice.kit_root()
    trim_lines = "\n".join(
        f"vtrim{bit} trim{bit} 0 {{{'vdl' if (trim_code >> bit) & 1 else 0}}}" for bit in range(5))
    input_lines = "\n".join(
        f"vain{channel} ain{channel}_src 0 pwl({input_source(slot, tracked, after)})\n"
        f"rain{channel} ain{channel}_src ain{channel} {SOURCE_OHMS:g}"
        for slot, (channel, tracked, after, _) in enumerate(INPUTS))
    code_nodes = " ".join(f"code{bit}" for bit in range(9))
    saved = " ".join(f"v(code{bit})" for bit in range(9)) + " v(cmp) v(xanalog.reset_h)"
    return f"""* dig_ramp conversion bench
.include {header}
.include {netlist}
.include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {ROOT}/spice/dig_ramp_analog.spice
.include dig_ramp_logic.spice
.param vdl={{vdd_logic}}

* ---------------------------------------------------------------- supplies
* the run starts from a power-up ramp, not an operating point, because the
* operating point of the whole converter does not converge
vdd      vdd       0 pwl(0 0 {POWER_UP:.6g} {{vdd}})
vlogic   vdd_logic 0 pwl(0 0 {POWER_UP:.6g} {{vdd_logic}})
vref0    vramp0_src 0 0.25
rref0    vramp0_src vramp0 1k

* ---------------------------------------------------------------- inputs
{input_lines}
vain3 ain3_src 0 0.9
rain3 ain3_src ain3 {SOURCE_OHMS:g}

* ---------------------------------------------------------------- control pins
vclk     clk   0 pulse(0 {{vdl}} {CLOCK_PERIOD / 2:.6g} 1n 1n {CLOCK_PERIOD / 2 - 1e-9:.6g} {CLOCK_PERIOD:.6g})
vrst     rst_n 0 pwl(0 0 {POWER_UP:.6g} {{vdl}} {POWER_UP + 10e-9:.6g} 0
+                    {RESET_END:.6g} 0 {RESET_END + 1e-9:.6g} {{vdl}})
vstart   start 0 pwl({start_source()})
vsel0    sel0  0 pwl({select_source(0)})
vsel1    sel1  0 pwl({select_source(1)})
{trim_lines}

* ---------------------------------------------------------------- converter
xanalog vdd 0 vdd_logic ain0 ain1 ain2 ain3 vramp0 en0 en1 en2 en3 track reset cmp_live
+ trim0 trim1 trim2 trim3 trim4 cmp dig_ramp_analog
xlogic vdd_logic 0 clk rst_n start sel0 sel1 cmp {code_nodes} ready overflow underflow
+ en0 en1 en2 en3 track reset cmp_live dig_ramp_logic

.csparam supply={{vdd}}
.csparam logic_supply={{vdd_logic}}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(ready) {saved} i(vdd) i(vlogic)
tran 10n {stop:.6g} uic
wrdata conversion.txt v(ready) {saved}
meas tran ivdd avg i(vdd) from={RESET_END:.6g} to={stop:.6g}
meas tran ilogic avg i(vlogic) from={RESET_END:.6g} to={stop:.6g}
let power_analog_mw = -ivdd * supply * 1e3
let power_logic_uw = -ilogic * logic_supply * 1e6
let power_mw = power_analog_mw + power_logic_uw * 1e-3
echo "power_analog_mw = $&power_analog_mw"
echo "power_logic_uw = $&power_logic_uw"
echo "power_mw = $&power_mw"
.endc
.end
"""


def stage_logic(workdir):
    # d_cosim lowercases its sim_args, so the Icarus image is copied beside
    # the deck and named without a path
    image = ROOT / "build/rtl/dig_ramp_ctrl.vvp"
    if not image.is_file():
        raise ngspice.NgspiceError(f"{image} is missing; run make rtl first")
    shutil.copyfile(image, workdir / image.name)
    wrapper = (ROOT / "spice/dig_ramp_logic.spice").read_text()
    if "$ROOT/build/rtl/dig_ramp_ctrl.vvp" not in wrapper:
        raise ngspice.NgspiceError("the logic wrapper no longer names $ROOT/build/rtl/dig_ramp_ctrl.vvp")
    (workdir / "dig_ramp_logic.spice").write_text(
        wrapper.replace("$ROOT/build/rtl/dig_ramp_ctrl.vvp", image.name))


def trip_times(table, analog_high, logic_high, count=len(INPUTS), after=RESET_END):
    """Time from each release of the ramp to the next fall of the synchroniser's input, in s.

    The release is reset_h falling through half of vdd, and the trip is cmp
    falling through half of vdd_logic. Each slot must release exactly once,
    with cmp still high, and trip before the next release.
    """
    time = table["time"]
    reset = waveform.signal(table, "xanalog.reset_h")
    cmp = waveform.signal(table, "cmp")
    releases = waveform.crossings(time, reset, analog_high / 2, "fall")
    releases = releases[releases >= after]
    if releases.size != count:
        raise waveform.WaveformError(f"the ramp was released {releases.size} times, expected {count}")

    trips = []
    for number, release in enumerate(releases):
        if np.interp(release, time, cmp) < logic_high / 2:
            raise waveform.WaveformError(f"cmp is low at the release at {release:.4g} s")
        trip = waveform.crossing(time, cmp, logic_high / 2, "fall", after=release)
        if number + 1 < releases.size and trip > releases[number + 1]:
            raise waveform.WaveformError(f"the ramp released at {release:.4g} s did not trip before the next")
        trips.append(trip - release)
    return trips


def run(workdir, header, netlist, trim_code, logic_high, analog_high):
    """Convert the three inputs on transistors.

    Returns (input, code) pairs, (input, trip time) pairs in s and the power in mW.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    stop = start_time(len(INPUTS))
    stage_logic(workdir)
    figures = ngspice.run(deck(header, netlist, trim_code, stop), workdir, "conversion")
    table = waveform.read_wrdata(workdir / "conversion.txt", until=stop)
    bits = [waveform.signal(table, f"code{bit}") for bit in range(9)]
    codes = waveform.capture_codes(table["time"], waveform.signal(table, "ready"), bits,
                                   logic_high)
    if len(codes) != len(INPUTS):
        raise waveform.WaveformError(f"{len(codes)} conversions finished, expected {len(INPUTS)}")
    missing = [name for name in POWER_FIGURES if name not in figures]
    if missing:
        raise ngspice.NgspiceError(f"the conversion deck printed no {', '.join(missing)}")
    points = [(tracked, code) for (_, code), (_, tracked, _, _) in zip(codes, INPUTS)]
    trips = [(tracked, trip) for trip, (_, tracked, _, _) in
             zip(trip_times(table, analog_high, logic_high), INPUTS)]
    return points, trips, {name: figures[name] for name in POWER_FIGURES}


def main():
    header, netlist = ngspice.header_and_netlist()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/conversion"))
    logic_high = float(os.environ["SIGNOFF_VDD_LOGIC"])
    analog_high = float(os.environ["SIGNOFF_VDD"])

    trim_code, slope = trim.search(workdir / "trim")
    print(f"trim_code = {trim_code}")
    print(f"slope_mv_us = {slope:.4f}")

    points, _, power = run(workdir, header, netlist, trim_code, logic_high, analog_high)
    for (tracked, code), (channel, _, _, _) in zip(points, INPUTS):
        print(f"code_ain{channel} = {code}")
    print(f"mid_error_lsb = {abs(linearity.mid_error(points)):.4f}")
    print(f"gain_error_lsb = {linearity.gain_error(points, slope, CLOCK_PERIOD):.4f}")
    for name, value in power.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.NgspiceError, waveform.WaveformError, ValueError, KeyError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
