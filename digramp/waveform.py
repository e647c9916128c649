# ---------------------------------------------------------------- waveform.py
# Waveform reading, threshold crossings and code capture
# ----------------------------------------------------------------

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


# ---------------------------------------------------------------- reading

def read_wrdata(path, until=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    With until, the file must reach that time, so a run cut short is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no data")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None

    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(names)}
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise WaveformError(f"{path}: the scale {names[0]} runs backwards")
    if until is not None and scale[-1] < until * (1 - 1e-9):
        raise WaveformError(f"{path} ends at {scale[-1]:.4g}, before {until:.4g}")
    return table


def signal(table, name):
    for key in (name, f"v({name})", name.lower()):
        if key in table:
            return table[key]
    raise WaveformError(f"no signal {name} in the waveform")


# ---------------------------------------------------------------- crossings

def crossings(t, y, level, edge="rise"):
    """Times at which y crosses level on the given edge, linearly interpolated."""
    if edge not in ("rise", "fall", "either"):
        raise ValueError(f"edge must be rise, fall or either, not {edge}")
    t = np.asarray(t, dtype=float)
    above = np.asarray(y, dtype=float) >= level
    steps = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        steps = steps[above[steps + 1]]
    elif edge == "fall":
        steps = steps[~above[steps + 1]]
    y = np.asarray(y, dtype=float)
    y0, y1 = y[steps], y[steps + 1]
    return t[steps] + (level - y0) / (y1 - y0) * (t[steps + 1] - t[steps])


def crossing(t, y, level, edge="rise", after=None):
    """First crossing of level on the given edge, at or after a time."""
    times = crossings(t, y, level, edge)
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        where = "" if after is None else f" after {after:.4g}"
        raise WaveformError(f"no {edge} crossing of {level:.4g}{where}")
    return float(times[0])


def delay(t, start, start_level, stop, stop_level, start_edge="rise", stop_edge="rise",
          after=None):
    """Time from a crossing of start to the next crossing of stop."""
    begin = crossing(t, start, start_level, start_edge, after)
    end = crossing(t, stop, stop_level, stop_edge, begin)
    return end - begin


# ---------------------------------------------------------------- code capture

def capture_codes(t, ready, bits, high, settle=20e-9):
    """Codes read at each rising edge of ready, bits[0] being the LSB.

    A bit within the middle 40 % of the swing at the read time is undecided,
    and the capture fails rather than guess.
    """
    if not bits:
        raise WaveformError("no code bits given")
    low_mark, high_mark = 0.3 * high, 0.7 * high
    codes = []
    for edge in crossings(t, ready, 0.5 * high, "rise"):
        sample = edge + settle
        if sample > t[-1]:
            raise WaveformError(f"the waveform ends before the code at {edge:.4g} s settles")
        code = 0
        for weight, bit in enumerate(bits):
            level = float(np.interp(sample, t, bit))
            if low_mark < level < high_mark:
                raise WaveformError(f"bit {weight} undecided ({level:.3g} V) at {sample:.4g} s")
            code |= (level >= high_mark) << weight
        codes.append((float(edge), code))
    return codes
