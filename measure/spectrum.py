"""SNDR and SFDR of a coherently sampled sine."""

import math

import numpy as np


def coherent_cycles(count, fraction):
    """Odd number of input cycles nearest count * fraction, so that every sample falls on its own phase."""
    if count < 16 or count & (count - 1):
        raise ValueError("the record length must be a power of two of at least 16")
    if not 0 < fraction < 0.5:
        raise ValueError("the input must lie between DC and half the sample rate")
    cycles = int(round(count * fraction))
    if cycles % 2 == 0:
        cycles += 1 if cycles + 1 < count // 2 else -1
    return cycles


def power_spectrum(record):
    record = np.asarray(record, float)
    if record.ndim != 1 or record.size < 16 or record.size & (record.size - 1):
        raise ValueError("the record must be one power-of-two sequence of at least 16 samples")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not a number")
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    spectrum[1:-1] *= 2
    return spectrum


def sndr_sfdr(record, cycles):
    """SNDR and SFDR in dB of a record holding `cycles` whole periods of one sine, without a window."""
    spectrum = power_spectrum(record)
    count = len(record)
    if not 0 < cycles < count // 2 or math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not a coherent record")
    signal = spectrum[cycles]
    rest = np.delete(spectrum[1:], cycles - 1)
    if signal <= 0 or rest.sum() <= 0:
        raise ValueError("the record holds no signal or no error, so no ratio can be formed")
    return 10 * math.log10(signal / rest.sum()), 10 * math.log10(signal / rest.max())
