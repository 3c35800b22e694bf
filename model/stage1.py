"""Stage-1 weights, transfer and noise from the block measurements."""

import dataclasses
import math

import numpy as np

from model import converter

BOLTZMANN = 1.380649e-23
AMPLIFY_TIME = 200e-9
RESIDUE_SPAN = 0.375


@dataclasses.dataclass
class Side:
    """One side's capacitances in farads: units, dither cell, feedback, and all that loads the summing node."""

    units: np.ndarray
    dither: float
    feedback: float
    total: float


def side(units, dither, feedback, wiring, gate):
    """Adds the extracted wiring and the OTA input's gate capacitance to one side's array."""
    units = np.asarray(units, float)
    total = units.sum() + dither + feedback + wiring["total"] + gate
    return Side(units + wiring["units"] / len(units), dither + wiring["dither"], feedback + wiring["feedback"], total)


def weights(sides):
    """Differential unit and dither weights (C / Cf, averaged over the two sides) and the loading ratio sum(C) / Cf."""
    units = np.mean([s.units / s.feedback for s in sides], axis=0)
    dither = float(np.mean([s.dither / s.feedback for s in sides]))
    loading = float(np.mean([s.total / s.feedback for s in sides]))
    return units, dither, loading


class Transfer:
    """Settled stage-1 output v_o from the charge-ratio output v_i, v_o = v_i + (sum(C) / Cf) v_s(v_o).

    v_s(v_o) is the OTA's differential summing-node voltage against its output, from its DC
    transfer over the residue range, offset removed.
    """

    def __init__(self, outputs, summing, loading):
        order = np.argsort(outputs)
        self.outputs = np.asarray(outputs, float)[order]
        self.summing = np.asarray(summing, float)[order]
        self.summing = self.summing - np.interp(0.0, self.outputs, self.summing)
        self.loading = loading

    def __call__(self, ideal):
        ideal = np.asarray(ideal, float)
        settled = ideal.copy()
        for _ in range(6):
            settled = ideal + self.loading * np.interp(settled, self.outputs, self.summing)
        return settled

    def open_loop_gain(self, level):
        """Incremental open-loop gain at a differential output level."""
        slope = np.gradient(self.summing, self.outputs)
        return float(-1 / np.interp(level, self.outputs, slope))

    def slope(self):
        """Average closed-loop slope over the residue range, relative to the charge ratio."""
        ideal = np.linspace(-RESIDUE_SPAN, RESIDUE_SPAN, 31)
        return float(np.polyfit(ideal, self(ideal), 1)[0])


def offset(outputs, summing, loading):
    """Stage-1 output offset from the summing-node voltage that holds the output at zero."""
    order = np.argsort(outputs)
    return float(loading * np.interp(0.0, np.asarray(outputs)[order], np.asarray(summing)[order]))


def dither_gain(unit_weights, dither_weight, transfer, level, reference_scale=1.0, vref=converter.VREF):
    """Dither-path gain as the gain deck measures it: residue step between r = -1 and +1 at one input, over Vref / 2."""
    stages = converter.Stages(unit_weights=tuple(unit_weights), dither_weight=dither_weight, transfer=transfer,
                              reference_scale=reference_scale)
    inputs = np.array([level, level])
    n1 = converter.counts(inputs, stages.thresholds1)
    residues = transfer(converter.charge_residue(inputs, n1, np.array([1, -1]), stages))
    return float((residues[1] - residues[0]) / (vref / 2))


def noise(unit_capacitance, transconductance, loading, bandwidth_hz, temperature_c):
    """Input-referred noise in V rms: sampling kT/C of both sides and the OTA in hold.

    The OTA's input pair is taken with gamma 2/3 and the same again from its loads, over the
    closed loop's noise bandwidth, referred back through the feedback factor and the gain of 8.
    This is an estimate, because ngspice has no periodic noise analysis.
    """
    kelvin = temperature_c + 273.15
    sampling = 2 * BOLTZMANN * kelvin / unit_capacitance
    density = 2 * 2 * 4 * BOLTZMANN * kelvin * (2 / 3) / transconductance
    amplifier = density * loading ** 2 * (math.pi / 2) * bandwidth_hz / 64
    return math.sqrt(sampling + amplifier), math.sqrt(sampling), math.sqrt(amplifier)


def settling_loss(tau, amplify_time=AMPLIFY_TIME):
    """Fraction of the residue still missing at the end of the amplify phase for a single-pole loop."""
    return math.exp(-amplify_time / tau)
