# ---------------------------------------------------------------- model.py
# Model bench: fitted parameters, linearity and agreement
# ----------------------------------------------------------------

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from digramp import linearity, model, ngspice, spectrum, trim, waveform
from digramp.benches import conversion, hold_shift, ramp

ROOT = Path.cwd()

HOLD_CAPACITANCE = 2e-12
SINE_SAMPLES     = 4096
SINE_CYCLES      = 127
SINE_LOW         = 0.3
SINE_HIGH        = 1.5
SEED             = 1

# ramp fit from 0.5 us after the release, past its step, to the top of the code range
FIT_START        = trim.WINDOW[0]
FIT_TOP          = 1.6

# sub-runs at once; each ngspice run takes one thread, and the hold-path run
# is split in four groups of neighbouring inputs, each run only until its
# highest input has tripped
WORKERS          = 4
HOLD_GROUPS      = tuple(hold_shift.INPUTS[start:start + 3] for start in range(0, len(hold_shift.INPUTS), 3))

DELAY_LEVELS = {"0p25": 0.25, "0p3": 0.3, "0p6": 0.6, "0p9": 0.9, "1p2": 1.2, "1p5": 1.5, "1p6": 1.6}


# ---------------------------------------------------------------- block runs

def block_deck(path, header, netlist):
    """A plain bench deck with the corner's header and cells included after its title."""
    title, body = (ROOT / path).read_text().split("\n", 1)
    body = body.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", ""))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def fit_ramp(table, release=ramp.RELEASE_POINT, fit_start=FIT_START, top=FIT_TOP):
    """V0, s and c of a ramp waveform from fit_start to its crossing of top, and the worst residual.

    Time counts from the release. The ramp must reach top, so a run cut short fails.
    """
    time, voltage = table[next(iter(table))], waveform.signal(table, "vramp")
    end = waveform.crossing(time, voltage, top, edge="rise", after=fit_start)
    inside = (time >= fit_start) & (time <= end)
    if np.count_nonzero(inside) < 100:
        raise waveform.WaveformError("too few ramp samples to fit")
    since = time[inside] - release
    curvature, slope, start = np.polyfit(since, voltage[inside], 2)
    residual = voltage[inside] - (start + slope * since + curvature * since ** 2)
    return start, slope, curvature, float(np.max(np.abs(residual)))


def converter_wire(node):
    """The estimated wire capacitor on a node of the joined converter, as a deck line."""
    text = (ROOT / "spice/dig_ramp_analog.spice").read_text()
    match = re.search(rf"^cwire_{node}\s+{node}\s+vss\s+(\S+)\s*$", text, re.MULTILINE)
    if match is None:
        raise ngspice.NgspiceError(f"spice/dig_ramp_analog.spice has no wire capacitor on {node}")
    return f"cwire_{node} {node} 0 {match.group(1)}\n"


def ramp_terms(workdir, header, netlist, code):
    # The ramp carries the converter's wire load, because its 10 fF moves the
    # slope by 0.05 %, which is 0.3 LSB at the top of the range.
    path = Path(workdir) / "ramp.txt"
    path.unlink(missing_ok=True)
    deck = ramp.ramp_deck(code, header, netlist, path).replace(".control\n", converter_wire("vramp") + ".control\n", 1)
    ngspice.run(deck, workdir, "ramp")
    return fit_ramp(waveform.read_wrdata(path, until=ramp.STOP))


def delay_terms(workdir, header, netlist):
    """Trip delay with the systematic offset at each common mode, in s."""
    figures = ngspice.run(block_deck("benches/comparator_delay.sp", header, netlist),
                          workdir, "comparator_delay")
    missing = [name for name in DELAY_LEVELS if f"delay_ns_{name}" not in figures]
    if missing:
        raise ngspice.NgspiceError(f"the delay run printed no delay at {', '.join(missing)}")
    levels = sorted(DELAY_LEVELS.items(), key=lambda item: item[1])
    return [level for _, level in levels], [figures[f"delay_ns_{name}"] * 1e-9 for name, _ in levels]


def noise_term(workdir, header, netlist):
    figures = ngspice.run(block_deck("benches/comparator_noise.sp", header, netlist),
                          workdir, "comparator_noise")
    if "noise_mv" not in figures:
        raise ngspice.NgspiceError("the noise run printed no noise_mv")
    if not figures["noise_mv"] > 0:
        raise ngspice.NgspiceError(f"the noise run gave {figures['noise_mv']} mV, which is not positive")
    return figures["noise_mv"] * 1e-3


def hold_terms(parts):
    results, underflows = hold_shift.merge(parts)
    if len(results) < 3:
        raise waveform.WaveformError(f"only {len(results)} inputs of the hold-path run converted")
    return results, underflows


def trip_shift(results, start, slope, curvature, delay_levels, delays):
    """Trip level less input at each input of the hold-path run, on the fitted ramp, in V.

    The trip level is where the fitted ramp stands one delay td(vin) before
    the run's own trip. Besides the held node's shift it takes in the step
    that the converter's reset edge leaves on the ramp and the charge that the
    input pair draws from the ramp as the trip nears, neither of which the
    ramp bench sees.
    """
    inputs = np.array([result["vin"] for result in results])
    times = np.array([result["time"] for result in results])
    since = times - model.piecewise(inputs, delay_levels, delays)
    if np.any(since <= 0):
        raise waveform.WaveformError("a hold-path input trips within one delay of the release")
    return start + slope * since + curvature * since ** 2 - inputs


# ---------------------------------------------------------------- records

def write_linearity(path, result):
    rows = zip(range(1, result["transitions"].size + 1), result["transitions"],
               np.append(result["dnl"], np.nan), result["inl_endpoint"], result["inl_best"])
    lines = ["code transition_v dnl_lsb inl_endpoint_lsb inl_best_lsb"]
    lines += [f"{code} {level:.9f} {dnl:.5f} {endpoint:.5f} {best:.5f}"
              for code, level, dnl, endpoint, best in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def agreement(params, points):
    """Model code less transistor code for each (input, code) pair, and the worst with its sign."""
    inputs = [vin for vin, _ in points]
    codes, _, _ = model.convert(params, inputs)
    differences = [int(model_code) - code for model_code, (_, code) in zip(codes, points)]
    return differences, int(linearity.worst(differences))


def trip_agreement(params, trips):
    """Model trip time less transistor trip time for each (input, time) pair, in clocks, and the worst."""
    if not trips:
        raise ValueError("no transistor trip times to compare")
    inputs = [vin for vin, _ in trips]
    measured = np.array([time for _, time in trips], dtype=float)
    if not np.all(np.isfinite(measured)):
        raise ValueError("a transistor trip time is not finite")
    predicted = model.trip_time(params, inputs)
    if not np.all(np.isfinite(predicted)):
        raise ValueError("the model's ramp never reaches an input")
    differences = (predicted - measured) / params.clock_period
    return differences, float(linearity.worst(differences))


def offset_and_gain(levels, lsb=2.5e-3, start=trim.START_VOLTAGE):
    """Offset of the transition into code 1 in LSB, and gain error in % against 1 LSB a code."""
    offset = (levels[0] - (start + lsb)) / lsb
    gain = ((levels[-1] - levels[0]) / ((levels.size - 1) * lsb) - 1) * 100
    return offset, gain


# ---------------------------------------------------------------- bench

def main():
    header, netlist = ngspice.header_and_netlist()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    logic_high = float(os.environ["SIGNOFF_VDD_LOGIC"])
    analog_high = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    code, search_slope = trim.search(workdir / "trim")
    print(f"trim_code = {code}")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        converted = pool.submit(conversion.run, workdir / "conversion", header, netlist, code,
                                logic_high, analog_high)
        groups = [pool.submit(hold_shift.run, workdir / f"hold{number}", header, netlist, code, logic_high, inputs)
                  for number, inputs in enumerate(HOLD_GROUPS)]
        ramped = pool.submit(ramp_terms, workdir / "ramp", header, netlist, code)
        delayed = pool.submit(delay_terms, workdir / "delay", header, netlist)
        noisy = pool.submit(noise_term, workdir / "noise", header, netlist)
        start, slope, curvature, residual = ramped.result()
        delay_levels, delays = delayed.result()
        comparator_noise = noisy.result()
        hold_results, underflows = hold_terms([group.result() for group in groups])
        transistor_points, transistor_trips, transistor_power = converted.result()

    sampled_noise = model.kt_over_c(HOLD_CAPACITANCE, temperature)
    shift = trip_shift(hold_results, start, slope, curvature, delay_levels, delays)
    params = model.Parameters(
        start=start, slope=slope, curvature=curvature,
        hold_inputs=tuple(r["vin"] for r in hold_results),
        hold_shift=tuple(float(value) for value in shift),
        delay_levels=tuple(delay_levels), delay=tuple(delays),
        noise=float(np.hypot(comparator_noise, sampled_noise)))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    model.save(params, workdir / "model_parameters.json",
               f"written by digramp/benches/model.py at corner {corner}; "
               f"make model-parameters copies the tt file to tests/cases/model_tt.json")

    # fitted terms
    print(f"start_mv = {start * 1e3:.4f}")
    print(f"slope_mv_us = {slope * 1e-3:.4f}")
    print(f"curvature_uv_us2 = {curvature * 1e-6:.4f}")
    print(f"ramp_fit_residual_mv = {residual * 1e3:.4f}")
    print(f"delay_low_ns = {delays[0] * 1e9:.3f}")
    print(f"delay_high_ns = {delays[-1] * 1e9:.3f}")
    print(f"noise_comparator_mv = {comparator_noise * 1e3:.4f}")
    print(f"noise_sampled_mv = {sampled_noise * 1e3:.4f}")
    print(f"noise_mv = {params.noise * 1e3:.4f}")

    # hold path, as the converter's own sequence gives it
    print(f"underflows = {len(underflows)}")
    print("\n".join(hold_shift.figures(hold_results)))

    # trip level against the held node; the ramp's own share
    held = np.array([r["held"] - r["vin"] for r in hold_results])
    print(f"trip_level_less_held_mv = {linearity.worst(shift - held) * 1e3:.4f}")

    # agreement on the three transistor conversions
    points = sorted(transistor_points)
    differences, worst = agreement(params, points)
    for (vin, transistor_code), difference in zip(points, differences):
        name = f"{round(vin * 1000):04d}"
        print(f"code_transistor_{name} = {transistor_code}")
        print(f"code_model_{name} = {transistor_code + difference}")
    print(f"agreement_lsb = {abs(worst)}")

    # trip times on the same conversions, in clocks from the release
    trips = sorted(transistor_trips)
    trip_differences, trip_worst = trip_agreement(params, trips)
    for (vin, time), difference in zip(trips, trip_differences):
        name = f"{round(vin * 1000):04d}"
        print(f"trip_clocks_transistor_{name} = {time / params.clock_period:.4f}")
        print(f"trip_clocks_model_{name} = {time / params.clock_period + difference:.4f}")
    print(f"trip_agreement_lsb = {abs(trip_worst):.4f}")
    for name, value in transistor_power.items():
        print(f"transistor_{name} = {value:.4f}")

    # static linearity over every code
    result = model.static_linearity(params)
    write_linearity(workdir / "model_linearity.txt", result)
    offset, gain = offset_and_gain(result["transitions"])
    print(f"inl_lsb = {abs(linearity.worst(result['inl_endpoint'])):.4f}")
    print(f"inl_best_fit_lsb = {abs(linearity.worst(result['inl_best'])):.4f}")
    print(f"dnl_lsb = {abs(linearity.worst(result['dnl'])):.4f}")
    print(f"offset_lsb = {offset:.3f}")
    print(f"gain_error_pct = {gain:.3f}")

    # spectrum, with noise
    codes = model.sine_codes(params, SINE_SAMPLES, SINE_CYCLES, SINE_LOW, SINE_HIGH, SEED)
    np.savetxt(workdir / "model_sine.txt", codes, fmt="%d", header=f"{SINE_SAMPLES} samples, {SINE_CYCLES} cycles")
    print(f"sndr_db = {spectrum.sndr(codes, SINE_CYCLES):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.NgspiceError, waveform.WaveformError, trim.TrimError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
