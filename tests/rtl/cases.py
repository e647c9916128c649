#!/usr/bin/env python3
# ---------------------------------------------------------------- cases.py
# Model-driven conversion cases for the logic testbench
# ----------------------------------------------------------------

import argparse
import json
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from digramp import model  # noqa: E402

BENCH_PERIOD_PS = 125_000
SEED            = 20
RANDOM_CASES    = 300
RANDOM_LOW      = 0.2
RANDOM_HIGH     = 1.65
FIXED_INPUTS    = {"fixed_350mv": 0.35, "fixed_600mv": 0.6, "fixed_850mv": 0.85}

# held level either side of the ramp's start
NEAR_START      = 1e-4

HEADER = "# name vin_v channel drive trip_ps code overflow underflow"


class CaseError(ValueError):
    pass


def read_parameters(path):
    """Model parameters from a file that model.save wrote, with the bench's clock."""
    path = pathlib.Path(path)
    try:
        params = model.load(path)
    except FileNotFoundError:
        raise CaseError(f"{path}: no such parameter file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CaseError(f"{path}: not a parameter file ({error})") from None
    except (TypeError, ValueError, AttributeError) as error:
        raise CaseError(f"{path}: {error}") from None
    values = [params.start, params.slope, params.curvature, params.clock_period,
              *params.hold_inputs, *params.hold_shift, *params.delay_levels, *params.delay]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise CaseError(f"{path}: a parameter is not a finite number")
    if round(params.clock_period * 1e12) != BENCH_PERIOD_PS:
        raise CaseError(f"{path}: clock period {params.clock_period:g} s, the testbench runs at 125 ns")
    return params


# ---------------------------------------------------------------- inputs

def start_input(params):
    """Input whose held level sits exactly at the ramp's start."""
    low, high = params.start - 0.2, params.start + 0.2
    for _ in range(80):
        middle = (low + high) / 2
        if middle + float(model.hold_shift(params, middle)) < params.start:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def named_inputs(params):
    lsb = params.slope * params.clock_period
    start = start_input(params)
    try:
        levels = model.transitions(params, 510, 512)
    except ValueError as error:
        raise CaseError(f"no inputs for the top codes: {error}") from None
    inputs = {
        "start_below":     start - NEAR_START,
        "start_above":     start + NEAR_START,
        "start_plus_lsb":  start + lsb,
        "code_510":        (levels[0] + levels[1]) / 2,
        "code_511":        (levels[1] + levels[2]) / 2,
        "ramp_end_above":  levels[2] + lsb / 2,
    }
    inputs.update(FIXED_INPUTS)
    return inputs


# ---------------------------------------------------------------- cases

def cases(params, count=RANDOM_CASES, seed=SEED):
    """One record a conversion: the model's answer and how the comparator is driven.

    drive is "ramp" when cmp falls trip_ps after the ramp's release, "live"
    when it falls trip_ps after the comparator is released (an underflow),
    and "never" when the ramp never reaches the held level.
    """
    named = named_inputs(params)
    names, inputs = list(named), list(named.values())
    channels = [index % 4 for index in range(len(names))]

    rng = np.random.default_rng(seed)
    names += [f"random_{index:03d}" for index in range(count)]
    inputs += list(rng.uniform(RANDOM_LOW, RANDOM_HIGH, count))
    channels += list(rng.integers(0, 4, count))

    vin = np.array(inputs)
    codes, overflow, underflow = model.convert(params, vin)
    times = model.trip_time(params, vin)
    delays = model.trip_delay(params, vin)

    records = []
    for index, name in enumerate(names):
        if underflow[index]:
            drive, trip = "live", round(float(delays[index]) * 1e12)
        elif not np.isfinite(times[index]):
            drive, trip = "never", 0
        else:
            drive, trip = "ramp", round(float(times[index]) * 1e12)
        if drive != "never" and trip <= 0:
            raise CaseError(f"{name}: the comparator trips {trip} ps after its release")
        if drive == "ramp":
            edge, left = divmod(trip, BENCH_PERIOD_PS)
            # A trip on a clock edge is a race in the simulator, so it is refused.
            if left == 0 or (not overflow[index] and edge != codes[index]):
                raise CaseError(f"{name}: trip at {trip} ps is too close to a clock edge")
        records.append({
            "name": name, "vin": float(vin[index]), "channel": int(channels[index]),
            "drive": drive, "trip_ps": trip, "code": int(codes[index]),
            "overflow": int(overflow[index]), "underflow": int(underflow[index]),
        })
    named = {record["name"]: record for record in records}
    top = [(named[name]["code"], named[name]["overflow"])
           for name in ("code_510", "code_511", "ramp_end_above")]
    if top != [(510, 0), (511, 0), (511, 1)]:
        raise CaseError(f"the ramp does not reach the top codes: {top}")
    return records


def write(records, path, source=""):
    lines = [HEADER]
    if source:
        lines.append(f"# parameters {source}")
    for record in records:
        lines.append(f"{record['name']} {record['vin']:.6f} {record['channel']} {record['drive']} "
                     f"{record['trip_ps']} {record['code']} {record['overflow']} {record['underflow']}")
    lines.append(f"end {len(records)}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def generate(parameter_path, case_path):
    records = cases(read_parameters(parameter_path))
    write(records, case_path, str(parameter_path))
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the logic testbench's case list")
    parser.add_argument("parameters", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    try:
        records = generate(arguments.parameters, arguments.output)
    except CaseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{len(records)} cases in {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
