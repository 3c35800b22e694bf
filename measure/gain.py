"""Stage-1 gain estimate from the dither correlation."""

import numpy as np

DITHER_LSB = 16
PLAUSIBLE = (0.8, 1.2)


def estimate(b, r):
    """alpha = -(1/16) mean(B r). A result outside the plausible range means a swapped or misaligned dither."""
    b, r = np.asarray(b, float), np.asarray(r, float)
    if b.shape != r.shape or b.size == 0:
        raise ValueError("B and r must be equal, non-empty sequences")
    if not np.all(np.isin(r, (-1, 1))):
        raise ValueError("r must hold only +1 and -1")
    if np.all(r == r[0]):
        raise ValueError("r never changes, so the gain cannot be told from the input")
    alpha = -float(np.mean(b * r)) / DITHER_LSB
    if not PLAUSIBLE[0] < alpha < PLAUSIBLE[1]:
        sign = "swapped dither sign" if alpha < 0 else "dither misaligned or lost"
        raise ValueError(f"gain estimate {alpha:.4f} is implausible: {sign}")
    return alpha


def step_gain(residue_plus, residue_minus, vref):
    """Dither-path gain from the residue with r = +1 and r = -1 (volts), relative to the ideal Vref/2 step."""
    step = residue_minus - residue_plus
    if not step > 0:
        raise ValueError(f"dither step {step:.4g} V has the wrong sign")
    return step / (vref / 2)


def path_gains(inputs, codes, signs, residues, vref):
    """Input, DAC and dither gains from stage-1 residues read as stage 2 samples them.

    A residue is a 8 x - b k Vref - c r Vref / 4 plus an offset, with a, b and c near 1. The input
    and the DAC paths are fitted apart, because the references reach the plates through switches
    and a source that the input does not share.
    """
    inputs, codes, signs, residues = (np.asarray(values, float) for values in (inputs, codes, signs, residues))
    if inputs.size < 5 or any(values.shape != inputs.shape for values in (codes, signs, residues)):
        raise ValueError("inputs, codes, signs and residues must be equal sequences of at least five")
    if not np.all(np.isin(signs, (-1, 1))) or set(signs) != {-1.0, 1.0}:
        raise ValueError("r must hold only +1 and -1, and both")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(residues)):
        raise ValueError("inputs and residues must be finite")
    design = np.column_stack([8 * inputs, -codes * vref, -signs * vref / 4, np.ones_like(inputs)])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("the conversions do not separate the input, DAC and dither paths")
    fitted = np.linalg.lstsq(design, residues, rcond=None)[0]
    return {"gain_input": float(fitted[0]), "gain_dac": float(fitted[1]), "gain_dither": float(fitted[2]),
            "offset_v": float(fitted[3]), "fit_rms_v": float(np.sqrt(np.mean((residues - design @ fitted) ** 2)))}
