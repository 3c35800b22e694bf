"""Pipelined converter model: stage 1 with dither, stage 2 and the flash."""

import dataclasses

import numpy as np

VREF = 0.5
SAMPLE_RATE = 2e6
LSB = 2 * VREF / 1024
UNITS, FLASH = 16, 15
SUBRANGE_THRESHOLDS = tuple((2 * k - 15) * VREF / 16 for k in range(UNITS))
FLASH_THRESHOLDS = tuple(k * VREF / 8 for k in range(-7, 8))


@dataclasses.dataclass
class Stages:
    """Gains relative to their ideal values, thresholds in volts at each comparator's input."""

    gain_units: float = 1.0
    gain_dither: float = 1.0
    gain_stage2: float = 1.0
    thresholds1: tuple = SUBRANGE_THRESHOLDS
    thresholds2: tuple = SUBRANGE_THRESHOLDS
    thresholds3: tuple = FLASH_THRESHOLDS
    offset1: float = 0.0
    offset2: float = 0.0
    noise1: float = 0.0
    noise2: float = 0.0
    unit_weights: tuple = (0.5,) * UNITS
    dither_weight: float = 0.25
    transfer: object = None
    input_noise: float = 0.0
    reference_scale: float = 1.0


def ideal():
    return Stages()


def counts(values, thresholds):
    """Ones in a thermometer code: the comparators whose threshold lies below the input."""
    return np.sum(np.asarray(values, float)[:, None] > np.asarray(thresholds, float)[None, :], axis=1)


def charge_residue(inputs, n1, signs, stages):
    """Stage-1 output that the capacitor ratios alone would give.

    Unit k (weight Cu_k / Cf) goes to +Vref when comparator k has tripped and to -Vref when not,
    and the dither cell (weight Cd / Cf) to -r Vref, where Vref is the plates' own reference swing.
    """
    weights = np.asarray(stages.unit_weights, float)
    reference = VREF * stages.reference_scale
    tripped = np.concatenate([[0.0], np.cumsum(weights)])[n1]
    units = weights.sum() * inputs - reference * (2 * tripped - weights.sum())
    return stages.gain_units * units - stages.gain_dither * stages.dither_weight * signs * reference


def convert(inputs, signs, stages, rng=None, comparator_inputs=None):
    """Thermometer counts (n1, n2, n3) of each conversion of a differential input in volts, r = +1 or -1.

    The stage-1 residue is g (8 v - k1 Vref) - g_d r Vref / 4 for ideal capacitors, stage 2 repeats
    it without dither, and B = 8 k2 + n3 - 7.5 in LSBs. The stage-1 comparators may see another
    input than the MDAC (comparator_inputs), which is how a sampling skew enters.
    """
    inputs = np.asarray(inputs, float)
    signs = np.asarray(signs, int)
    if inputs.shape != signs.shape:
        raise ValueError("one dither sign a conversion")
    if comparator_inputs is None:
        comparator_inputs = inputs
    comparator_inputs = np.asarray(comparator_inputs, float)
    if comparator_inputs.shape != inputs.shape:
        raise ValueError("one comparator input a conversion")
    if rng is None:
        rng = np.random.default_rng(1)

    # stage 1, sampled with its noise
    sampled = inputs + stages.input_noise * rng.standard_normal(inputs.size) if stages.input_noise else inputs
    n1 = counts(comparator_inputs, stages.thresholds1)
    residue1 = charge_residue(sampled, n1, signs, stages)
    if stages.transfer is not None:
        residue1 = stages.transfer(residue1)
    residue1 = residue1 + stages.offset1
    if stages.noise1:
        residue1 = residue1 + stages.noise1 * rng.standard_normal(inputs.size)

    # stage 2
    n2 = counts(residue1, stages.thresholds2)
    residue2 = stages.gain_stage2 * (8 * residue1 - (n2 - 8) * VREF)
    residue2 = residue2 + stages.offset2
    if stages.noise2:
        residue2 = residue2 + stages.noise2 * rng.standard_normal(inputs.size)

    # flash
    n3 = counts(residue2, stages.thresholds3)
    return np.column_stack([n1, n2, n3])
