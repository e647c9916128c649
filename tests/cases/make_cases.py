# ---------------------------------------------------------------- make_cases.py
# Writes the waveform cases of the measurement tests
# ----------------------------------------------------------------
#
# Run from the project root: python3 tests/cases/make_cases.py
# Every file it writes starts its header line with the same column names that
# ngspice's wrdata gives, so the reader sees them as it sees a bench's output.

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent

# ---------------------------------------------------------------- ramp with known delay
# vramp rises at 20 mV/us from 0.25 V; vhold sits at 0.9 V, so the ramp
# crosses it at 32.5 us; cmp falls 42 ns later with a 4 ns edge

RAMP_SLOPE = 20e3
CROSS_TIME = (0.9 - 0.25) / RAMP_SLOPE
TRIP_DELAY = 42e-9


def ramp_delay():
    time = np.linspace(32.4e-6, 32.6e-6, 401)
    vramp = 0.25 + RAMP_SLOPE * time
    vhold = np.full_like(time, 0.9)
    edge = CROSS_TIME + TRIP_DELAY
    cmp = 1.2 * np.clip(0.5 - (time - edge) / 4e-9, 0.0, 1.0)
    return ["time", "v(vramp)", "v(vhold)", "v(cmp)"], np.column_stack([time, vramp, vhold, cmp])


# ---------------------------------------------------------------- three conversions
# ready pulses for 125 ns as each code appears; codes 137, 17, 312 make every
# bit and both bit orders differ

CODES = (137, 17, 312)


def conversions():
    time = np.arange(0, 5e-6, 10e-9)
    ready = np.zeros_like(time)
    bits = np.zeros((9, time.size))
    for number, code in enumerate(CODES):
        start = (number + 1) * 1.2e-6
        ends = (number + 2) * 1.2e-6
        window = (time >= start) & (time < ends)
        pulse = (time >= start + 5e-9) & (time < start + 130e-9)
        ready[pulse] = 1.2
        for weight in range(9):
            bits[weight, window] = 1.2 * ((code >> weight) & 1)
    names = ["time", "v(ready)"] + [f"v(code{weight})" for weight in range(9)]
    return names, np.column_stack([time, ready] + list(bits))


# ---------------------------------------------------------------- bowed ramp
# Released at 1.01 us from 0.2490 V, 20.3 mV/us, with a curvature of
# -2 uV/us^2, so the ramp bows by 2.3 mV at 1.6 V; sampled every 50 ns

RAMP_RELEASE   = 1.01e-6
RAMP_START     = 0.2490
RAMP_RATE      = 20.3e3
RAMP_CURVATURE = -2e6


def bowed_ramp():
    time = np.arange(0, 76e-6, 50e-9)
    since = np.clip(time - RAMP_RELEASE, 0, None)
    vramp = np.where(time < RAMP_RELEASE, 0.2501,
                     RAMP_START + RAMP_RATE * since + RAMP_CURVATURE * since ** 2)
    return ["time", "v(vramp)"], np.column_stack([time, vramp])


# ---------------------------------------------------------------- trips of three conversions
# reset_h swings 3.3 V and falls in 2 ns at each release; cmp swings 1.2 V and
# falls in 1 ns at each trip, 240.37, 40.81 and 140.52 clocks after the
# release's midpoint. Both rise again three clocks after the trip, and cmp
# dips once before the first release, while the comparator is clamped.

TRIP_RELEASES = (16.5e-6, 59.25e-6, 77.0e-6)
TRIP_CLOCKS   = (240.37, 40.81, 140.52)
TRIP_CLOCK    = 125e-9


def conversion_trips():
    points = {"reset": [(0, 0.0), (1e-6, 3.3)], "cmp": [(0, 0.0), (1e-6, 1.2),
                                                        (13.0e-6, 1.2), (13.0e-6 + 2e-9, 0.1),
                                                        (13.2e-6, 0.1), (13.2e-6 + 2e-9, 1.2)]}
    for release, clocks in zip(TRIP_RELEASES, TRIP_CLOCKS):
        trip = release + clocks * TRIP_CLOCK
        back = trip + 3 * TRIP_CLOCK
        points["reset"] += [(release - 1e-9, 3.3), (release + 1e-9, 0.0), (back, 0.0), (back + 2e-9, 3.3)]
        points["cmp"] += [(trip - 0.5e-9, 1.2), (trip + 0.5e-9, 0.0), (back + 5e-9, 0.0), (back + 6e-9, 1.2)]
    time = np.unique(np.concatenate([np.arange(0, 100e-6, 1e-6)]
                                    + [[at for at, _ in wave] for wave in points.values()]))
    columns = [np.interp(time, *zip(*points[name])) for name in ("cmp", "reset")]
    return ["time", "v(cmp)", "xanalog.reset_h"], np.column_stack([time] + columns)


def write(name, columns, data, cut=None):
    lines = [" ".join(f"{column:>14}" for column in columns)]
    lines += [" ".join(f"{value:14.7e}" for value in row) for row in data]
    text = "\n".join(lines) + "\n"
    if cut is not None:
        text = text[:cut]
    (HERE / name).write_text(text)


if __name__ == "__main__":
    names, data = ramp_delay()
    write("ramp_delay.txt", names, data)
    write("ramp_delay_truncated.txt", names, data, cut=60 * 200 + 20)
    names, data = conversions()
    write("conversions.txt", names, data)
    names, data = bowed_ramp()
    write("bowed_ramp.txt", names, data)
    write("bowed_ramp_truncated.txt", names, data, cut=30 * 600)
    names, data = conversion_trips()
    write("conversion_trips.txt", names, data)
    write("conversion_trips_truncated.txt", names, data, cut=46 + 112 * 45 + 20)
