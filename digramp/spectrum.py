# ---------------------------------------------------------------- spectrum.py
# SNDR of a coherently sampled sine record
# ----------------------------------------------------------------

import math

import numpy as np


def power_spectrum(codes):
    """One-sided power in each bin from DC to half the sample rate."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise ValueError("a record of 16 or more codes is needed")
    if not np.all(np.isfinite(codes)):
        raise ValueError("the record holds a value that is not a number")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    # every bin but DC and an even record's last stands for two
    power[1:(codes.size + 1) // 2] *= 2
    return power


def sndr(codes, cycles):
    """Signal to noise and distortion in dB, the signal in the one bin of a coherent record.

    Every other bin but DC counts as noise and distortion, so no window is used.
    """
    codes = np.asarray(codes, dtype=float)
    if math.gcd(cycles, codes.size) != 1 or not 0 < cycles < codes.size // 2:
        raise ValueError(f"{cycles} cycles in {codes.size} samples is not a coherent record")
    spectrum = power_spectrum(codes)
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("the record has no signal or no noise, so SNDR is undefined")
    return float(10 * np.log10(signal / rest))
