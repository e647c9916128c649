# ---------------------------------------------------------------- model.py
# Behavioural model of the single-slope converter
# ----------------------------------------------------------------

import dataclasses
import json
from dataclasses import dataclass

import numpy as np

from digramp import linearity

BOLTZMANN = 1.380649e-23

CLOCK_PERIOD = 125e-9
LATENCY      = 2
LAST_CODE    = 511
SAMPLE_RATE  = 8e3


@dataclass(frozen=True)
class Parameters:
    start: float                       # V0, ramp at its release (V)
    slope: float                       # s (V/s)
    curvature: float                   # c (V/s^2)
    hold_inputs: tuple                 # vin of the hold-path run (V)
    hold_shift: tuple                  # p(vin), trip level on the ramp less vin (V)
    delay_levels: tuple                # common modes of the delay run (V)
    delay: tuple                       # td(vcm), trip delay with the systematic offset (s)
    noise: float = 0.0                 # input-referred rms, a .noise estimate (V)
    clock_period: float = CLOCK_PERIOD

    def __post_init__(self):
        for inputs, values in ((self.hold_inputs, self.hold_shift), (self.delay_levels, self.delay)):
            if len(inputs) < 2 or len(inputs) != len(values):
                raise ValueError("a fitted term needs two or more points and a value for each")
            if np.any(np.diff(inputs) <= 0):
                raise ValueError("the points of a fitted term must rise")
        if not self.slope > 0:
            raise ValueError("the ramp must rise")
        if self.noise < 0:
            raise ValueError("noise is an rms and cannot be negative")


def save(params, path, about):
    record = {"about": about, **{key: value for key, value in params.__dict__.items()}}
    with open(path, "w") as stream:
        json.dump(record, stream, indent=1)
        stream.write("\n")


def load(path):
    """Parameters from a file that save wrote; its about line is dropped."""
    with open(path) as stream:
        record = json.load(stream)
    record.pop("about", None)
    fields = {field.name for field in dataclasses.fields(Parameters)}
    unknown = set(record) - fields
    if unknown:
        raise ValueError(f"{path}: unknown parameters {', '.join(sorted(unknown))}")
    return Parameters(**{key: tuple(value) if isinstance(value, list) else value
                         for key, value in record.items()})


def kt_over_c(capacitance, temperature_c):
    """rms voltage of the thermal noise sampled onto a capacitor."""
    return float(np.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance))


# ---------------------------------------------------------------- fitted terms

def piecewise(x, points, values):
    """Straight lines between the points, and the end segments carried on beyond them."""
    x = np.asarray(x, dtype=float)
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = np.interp(x, points, values)
    below = values[0] + (x - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    above = values[-1] + (x - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return np.where(x < points[0], below, np.where(x > points[-1], above, inside))


def hold_shift(params, vin):
    return piecewise(vin, params.hold_inputs, params.hold_shift)


def trip_delay(params, vin):
    return piecewise(vin, params.delay_levels, params.delay)


# ---------------------------------------------------------------- trip time

def crossing_time(params, level):
    """Time after the release at which V0 + s t + c t^2 reaches level; inf where it never does."""
    rise = np.asarray(level, dtype=float) - params.start
    discriminant = params.slope ** 2 + 4 * params.curvature * rise
    with np.errstate(invalid="ignore", divide="ignore"):
        time = 2 * rise / (params.slope + np.sqrt(discriminant))
    return np.where(discriminant < 0, np.inf, time)


def trip_time(params, vin, noise=0.0):
    """Time after the release at which the synchroniser's input falls."""
    vin = np.asarray(vin, dtype=float)
    held = vin + hold_shift(params, vin) + noise
    return crossing_time(params, held) + trip_delay(params, vin)


# ---------------------------------------------------------------- counting

def codes_from_times(times, below_start, clock_period=CLOCK_PERIOD):
    """Code, overflow and underflow as the control logic counts them.

    The first clock edge after the trip samples it, the counter reaches that
    edge's number plus the latency less one when the synchronised trip
    arrives, and the latency is taken off, clamped at 0. A held level below
    the ramp's start trips the comparator before the release and underflows.
    """
    times = np.asarray(times, dtype=float)
    below_start = np.asarray(below_start, dtype=bool)
    with np.errstate(invalid="ignore"):
        sampled = np.ceil(np.where(np.isfinite(times), times, 1e9) / clock_period)
    count = sampled + LATENCY - 1
    code = np.maximum(count - LATENCY, 0)
    overflow = ~below_start & (code > LAST_CODE)
    code = np.where(overflow, LAST_CODE, np.where(below_start, 0, code))
    return code.astype(int), overflow, below_start


def convert(params, vin, noise=0.0):
    """Codes for inputs vin, with an added input noise in volts (0 for noiseless codes)."""
    vin = np.asarray(vin, dtype=float)
    held = vin + hold_shift(params, vin) + noise
    return codes_from_times(trip_time(params, vin, noise), held < params.start, params.clock_period)


def transitions(params, first=1, last=LAST_CODE, steps=60):
    """Noiseless input at which the code steps into each of first to last."""
    codes = np.arange(first, last + 1)
    target = codes * params.clock_period
    low = np.full(codes.size, params.start - 0.2)
    high = np.full(codes.size, params.start + params.slope * (last + 8) * params.clock_period + 0.2)
    if np.any(trip_time(params, low) >= target) or np.any(trip_time(params, high) <= target):
        raise ValueError("the transitions lie outside the search range")
    for _ in range(steps):
        middle = (low + high) / 2
        later = trip_time(params, middle) > target
        high = np.where(later, middle, high)
        low = np.where(later, low, middle)
    return (low + high) / 2


def static_linearity(params):
    """Endpoint INL, best-fit INL and DNL in LSB from the transitions into codes 1 to 511."""
    levels = transitions(params)
    result = linearity.transition_linearity(levels)
    result["transitions"] = levels
    return result


# ---------------------------------------------------------------- sine input

def sine_input(samples, cycles, low, high, phase=0.3):
    index = np.arange(samples)
    middle, amplitude = (high + low) / 2, (high - low) / 2
    return middle + amplitude * np.sin(2 * np.pi * cycles * index / samples + phase)


def sine_codes(params, samples, cycles, low=0.3, high=1.5, seed=1):
    """Codes of a coherently sampled sine, with the model's input noise drawn from a fixed seed."""
    vin = sine_input(samples, cycles, low, high)
    noise = np.random.default_rng(seed).normal(0.0, params.noise, samples)
    code, _, _ = convert(params, vin, noise)
    return code
