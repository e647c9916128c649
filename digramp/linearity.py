# ---------------------------------------------------------------- linearity.py
# Converter linearity from codes and transitions
# ----------------------------------------------------------------

import numpy as np


def mid_error(points):
    """Code error of the middle input against the line through the outer two.

    points are (input, code) pairs in any order; the result keeps its sign.
    """
    if len(points) != 3:
        raise ValueError("three (input, code) points are needed")
    (v_low, c_low), (v_mid, c_mid), (v_high, c_high) = sorted(points)
    if not v_low < v_mid < v_high:
        raise ValueError("the three inputs must differ")
    line = c_low + (c_high - c_low) * (v_mid - v_low) / (v_high - v_low)
    return c_mid - line


def gain_error(points, slope_mv_us, clock_period=125e-9):
    """Code step between the lowest and highest inputs less the step that the slope gives, in LSB.

    points are (input, code) pairs in any order; the slope is the ramp's in
    mV/us, so one LSB is the ramp's rise in one clock. The result keeps its sign.
    """
    if len(points) < 2:
        raise ValueError("two or more (input, code) points are needed")
    if not slope_mv_us > 0:
        raise ValueError(f"a slope of {slope_mv_us} mV/us cannot give a step")
    (v_low, c_low), (v_high, c_high) = min(points), max(points)
    if not v_low < v_high:
        raise ValueError("the inputs must differ")
    return (c_high - c_low) - (v_high - v_low) / (slope_mv_us * 1e3 * clock_period)


def worst(values):
    """Value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])


def transition_linearity(transitions):
    """DNL and INL in LSB from code transitions T[k], the input entering code k.

    transitions[0] enters code first+0 and so on, consecutive codes only.
    The endpoint line runs through the first and last transitions; the best-fit
    line is the least-squares line through all of them.
    """
    levels = np.asarray(transitions, dtype=float)
    if levels.size < 3:
        raise ValueError("at least three transitions are needed")
    if np.any(np.diff(levels) < 0):
        raise ValueError("transitions must not fall as the code rises")

    index = np.arange(levels.size)
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    dnl = np.diff(levels) / lsb - 1
    inl_endpoint = (levels - (levels[0] + lsb * index)) / lsb

    slope, offset = np.polyfit(index, levels, 1)
    inl_best = (levels - (offset + slope * index)) / slope
    return {"lsb": lsb, "dnl": dnl, "inl_endpoint": inl_endpoint, "inl_best": inl_best}



def histogram_linearity(codes, first, last):
    """DNL of codes first to last, and endpoint INL at their transitions, from a code histogram.

    The input must be spread evenly over the range. Codes outside first to
    last are dropped, because the end codes of a record take every input
    beyond the range. INL has one value more than DNL, from the transition
    into first to the one out of last, and is 0 at both ends.
    """
    codes = np.asarray(codes)
    if last - first < 2:
        raise ValueError("at least three codes are needed")
    inside = codes[(codes >= first) & (codes <= last)]
    counts = np.bincount(inside - first, minlength=last - first + 1)
    if np.any(counts == 0):
        missing = first + int(np.flatnonzero(counts == 0)[0])
        raise ValueError(f"code {missing} was never hit")
    dnl = counts / counts.mean() - 1
    return {"counts": counts, "dnl": dnl, "inl_endpoint": np.concatenate([[0.0], np.cumsum(dnl)])}
