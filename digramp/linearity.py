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
