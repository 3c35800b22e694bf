"""Inputs and settings of the calibration cases."""

import dataclasses

import numpy as np

from model import calibration, converter

FULL_SCALE = converter.VREF
LSB = converter.LSB
MINUS_1_DBFS = FULL_SCALE * 10 ** (-1 / 20)
SHORT = 1 << 14
PARKED = 1 << 16
LONG = 1 << 22


# input signals, each a function of the conversion index

def constant(level):
    return lambda n: np.full(np.shape(n), float(level))


def noisy(level, rms, seed):
    """A constant with white noise, the same for a given conversion whatever the call."""
    def signal(n):
        n = np.asarray(n, np.int64)
        draws = np.random.default_rng(seed).standard_normal(int(n.max()) + 1 if n.size else 0)
        return level + rms * draws[n]
    return signal


def ramp(length, low=-FULL_SCALE, high=FULL_SCALE):
    """Sawtooth from low to high over length conversions."""
    return lambda n: low + (high - low) * (np.asarray(n) % length) / length


def sine(cycles, length, amplitude=MINUS_1_DBFS, phase=0.3):
    """Coherent sine: cycles whole periods in length conversions."""
    return lambda n: amplitude * np.sin(2 * np.pi * cycles * (np.asarray(n) % length) / length + phase)


def scaled(signal, start, stop, factor):
    """signal, multiplied by factor from conversion start to stop."""
    def result(n):
        n = np.asarray(n)
        return signal(n) * np.where((n >= start) & (n < stop), factor, 1.0)
    return result


def spliced(*parts):
    """Signals one after another, each (length, signal) with its own index from 0; the last runs on."""
    def result(n):
        n = np.asarray(n, np.int64)
        out = np.empty(n.shape)
        start = 0
        for number, (length, signal) in enumerate(parts):
            stop = np.inf if number == len(parts) - 1 else start + length
            chosen = (n >= start) & (n < stop)
            out[chosen] = signal(n[chosen] - start)
            start += length
        return out
    return result


def parked(level, busy_start, busy_count, busy_signal):
    """level, except for busy_count conversions of busy_signal from busy_start."""
    def result(n):
        n = np.asarray(n, np.int64)
        moving = (n >= busy_start) & (n < busy_start + busy_count)
        return np.where(moving, busy_signal(n - busy_start), level)
    return result


def crowded_value(length, crowds, value=0.5, seed=calibration.SEED, spread=True, partners=None):
    """Sixty-four half-LSB levels in turn, except that in window w the level value is taken by
    exactly crowds[w] conversions with r = +1 and by none with r = -1.

    A spread crowd takes every fourth conversion with r = +1. Otherwise it takes the first
    crowds[w] of them, and with partners[w] levels it takes every other one while the conversions
    between them go to those partners in turn. With ideal stages a level at the middle of an LSB
    keeps its dither-free code for both signs, so the busy test sees exactly those counts.
    """
    total = length * (len(crowds) + 1)
    signs = calibration.prbs(seed, total)
    others = np.array([j + 0.5 for j in range(-32, 32) if j + 0.5 != value])
    levels = others[np.arange(total) % len(others)]
    for window, crowd in enumerate(crowds):
        indices = np.arange(window * length, (window + 1) * length)
        positive = indices[signs[indices] == 1]
        if spread:
            chosen = positive[::4][:crowd]
        elif partners:
            chosen = positive[0:2 * crowd:2][:crowd]
        else:
            chosen = positive[:crowd]
        if len(chosen) < crowd:
            raise ValueError(f"window {window} has too few conversions with r = +1")
        rest = np.setdiff1d(indices, chosen)
        levels[chosen] = value
        levels[rest] = others[np.arange(len(rest)) % len(others)]
        if partners and not spread:
            between = positive[1:2 * crowd:2]
            levels[between] = others[np.arange(len(between)) % partners[window]]
    return lambda n: levels[np.asarray(n, np.int64)] * LSB


def few_levels(length, counts):
    """Window w takes counts[w] half-LSB levels in turn, each as often as the others."""
    def result(n):
        n = np.asarray(n, np.int64)
        window = np.minimum(n // length, len(counts) - 1)
        levels = np.asarray(counts)[window]
        return ((n % levels) - levels // 2 + 0.5) * LSB
    return result


def coherent_cycles(fraction, length):
    """Odd number of periods nearest fraction * length, so every sample phase differs."""
    cycles = int(round(fraction * length))
    return cycles if cycles % 2 else cycles + 1


# converter settings

NOISE = 0.1 * 8 * LSB


def drawn_thresholds(seed, sigma=0.003, systematic=0.003):
    """Comparator thresholds of all three stages with a fixed-seed offset draw."""
    rng = np.random.default_rng(seed)
    shift = [np.asarray(ideal) + systematic + sigma * rng.standard_normal(len(ideal))
             for ideal in (converter.SUBRANGE_THRESHOLDS, converter.SUBRANGE_THRESHOLDS, converter.FLASH_THRESHOLDS)]
    return {"thresholds1": tuple(shift[0]), "thresholds2": tuple(shift[1]), "thresholds3": tuple(shift[2])}


@dataclasses.dataclass
class Case:
    """One record from reset: its input, stages, window length and the verdict of each window."""

    name: str
    signal: object
    conversions: int
    window_bits: int
    stages: converter.Stages
    accepted: tuple
    seed: int = 1
    tail: int = 1024
    bubbles: float = 0.0
    tolerance: float = 0.0


def cases():
    burst_cycles = coherent_cycles(1 / 8, LONG)
    return [
        Case("zero", spliced((SHORT, constant(0.0)), (SHORT, ramp(SHORT)), (SHORT, constant(0.0))),
             3 * SHORT + 2048, 14, converter.Stages(gain_units=0.995, gain_dither=0.996, noise1=NOISE),
             (False, True, False), seed=11),
        Case("dc_threshold", spliced((SHORT, ramp(SHORT)),
                                     (SHORT, noisy(converter.SUBRANGE_THRESHOLDS[8] + 0.25 * LSB, 0.3 * LSB, 12))),
             2 * SHORT + 2048, 14, converter.Stages(noise1=NOISE), (True, False), seed=12),
        Case("ramp", ramp(SHORT), SHORT + 2048, 14,
             converter.Stages(gain_units=0.99, gain_dither=0.9915, noise1=NOISE), (True,), seed=13),
        Case("parked", spliced((PARKED, ramp(PARKED)),
                               (PARKED, parked(0.5 * LSB, PARKED // 2, 2000, ramp(2000)))),
             2 * PARKED + 2048, 16, converter.Stages(noise1=NOISE), (True, False), seed=14),
        Case("share_edge", crowded_value(SHORT, (SHORT >> 4, (SHORT >> 4) + 1), spread=False), 2 * SHORT + 2048, 14,
             converter.Stages(), (True, False), seed=22),
        Case("share_spread", crowded_value(SHORT, (SHORT >> 4, (SHORT >> 4) + 1)), 2 * SHORT + 2048, 14,
             converter.Stages(), (True, True), seed=24),
        Case("slots_edge", crowded_value(SHORT, ((SHORT >> 4) + 1, (SHORT >> 4) + 1), spread=False,
                                         partners=(calibration.SLOTS, calibration.SLOTS - 1)),
             2 * SHORT + 2048, 14, converter.Stages(), (True, False), seed=25),
        Case("distinct_edge", few_levels(SHORT, (16, 15)), 2 * SHORT + 2048, 14, converter.Stages(),
             (True, False), seed=23),
        Case("clamp", spliced((32, constant(0.50)), (32, constant(0.52)), (32, constant(-0.51)),
                              (32, constant(0.0)), (32, constant(-0.50))),
             160, 14, converter.Stages(), (), seed=16, tail=0),
        Case("gain_098", ramp(SHORT), SHORT + 2048, 14, converter.Stages(gain_units=0.98, gain_dither=0.98),
             (True,), seed=17),
        Case("gain_100", ramp(SHORT), SHORT + 2048, 14, converter.Stages(), (True,), seed=18),
        Case("sine_fs8", sine(coherent_cycles(1 / 8, SHORT), SHORT), SHORT + 2048, 14,
             converter.Stages(gain_units=0.98, gain_dither=0.9815, noise1=NOISE), (True,), seed=19),
        Case("sine_045", sine(coherent_cycles(0.45, SHORT), SHORT), SHORT + 2048, 14,
             converter.Stages(gain_units=0.98, gain_dither=0.9815, noise1=NOISE), (True,), seed=20),
        Case("thresholds", ramp(SHORT), SHORT + 2048, 14,
             converter.Stages(gain_units=0.993, gain_dither=0.992, noise1=NOISE, **drawn_thresholds(21)),
             (True,), seed=21, bubbles=0.05),
        Case("over_range_burst", scaled(sine(burst_cycles, LONG), LONG // 4, 3 * LONG // 8, 1.25 / 10 ** (-1 / 20)),
             LONG + LONG // 16, 22,
             converter.Stages(gain_units=0.990, gain_dither=0.9908, noise1=NOISE, **drawn_thresholds(15)),
             (True,), seed=15, tolerance=0.003),
    ]


def record(case):
    """Ones counts, bubbles and dither of a case from reset, cut a tail after its last window."""
    n = np.arange(case.conversions)
    dither = calibration.prbs(calibration.SEED, case.conversions + calibration.LATENCY)
    rng = np.random.default_rng(case.seed)

    # convert in blocks to bound the memory
    counts = np.empty((case.conversions, 3), np.int64)
    block = 1 << 20
    for start in range(0, case.conversions, block):
        stop = min(start + block, case.conversions)
        counts[start:stop] = converter.convert(case.signal(n[start:stop]), 2 * dither[start:stop] - 1,
                                               case.stages, rng)
    bubbles = (rng.random((case.conversions, 3)) < case.bubbles) @ np.array([1, 2, 4])
    return counts, bubbles, dither


def run(case):
    """Model outputs of a case, checked against its expected verdicts, and the rows kept."""
    counts, bubbles, dither = record(case)
    result = calibration.calibrate(counts, dither[:case.conversions], case.window_bits)
    verdicts = tuple(window["accepted"] for window in result.windows)
    if verdicts != case.accepted:
        raise RuntimeError(f"case {case.name}: windows accepted {verdicts}, expected {case.accepted}")
    for window in result.windows:
        error = window["estimate"] / calibration.UNITY / case.stages.gain_units - 1
        if case.tolerance and window["accepted"] and abs(error) > case.tolerance:
            raise RuntimeError(f"case {case.name}: estimate off by {100 * error:.3f}% of the units' gain")

    # keep a tail after the last window
    rows = case.conversions
    if result.windows:
        rows = min(rows, result.windows[-1]["last"] + 1 + case.tail)
    kept = calibration.Result(result.code[:rows], result.over_range[:rows], result.gain[:rows],
                              result.gain_valid[:rows], result.windows)
    return counts[:rows], bubbles[:rows], dither[calibration.LATENCY:calibration.LATENCY + rows], kept
