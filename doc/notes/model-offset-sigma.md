# Comparator offset sigma in the model

## Failure

The model's offset deck drew 16 mismatched comparators at one seed and read a sigma of 1.3 to 2.0 mV, while
`comparator_offset` reads 2.0 to 3.8 mV from 30 samples at the same corners (CI run of 2026-12-22 on commit 9b17e77).
The model's redundancy margin of 6.0 mV was therefore computed with the smaller figure.

## Cause

A sample of `comparator_offset` is a whole run with its own seed, so the bias cell that makes vcmi is drawn again in
every sample. The vcmi it makes moves the latch's operating point and with it the kick offset that the settle switches
leave, which at fast_cold is about 4 mV without mismatch. The model's 16 comparators shared one bias cell, so that part
was the same in every comparator and left their spread.

A copy of the model's offset deck at fast_cold (schematic, same seed 11, `ngspice -b` by hand on 2026-12-22) gave a
sigma of 2.0 mV with one shared bias cell and 2.8 mV with a bias cell for each comparator, and the mean offset moved
from 3.9 mV to 3.6 mV.

## Fix

The offset deck of `benches/model_comparator.py` holds 30 comparators, as many as the samples of
`comparator_offset`, and each comparator has its own bias cell, so each is one sample as that bench draws it. In the
converter all 47 comparators share one vcmi, so part of this spread is common to them, and the model's redundancy
figure is the cautious one.

The deck costs about 140 s of CPU a corner in place of 45 s with a loaded machine, and the model bench is now further
over its 5 CPU-minute budget (`doc/notes/ci-time.md`).

The redundancy margin that the model prints, the smallest of the two stages' margins (systematic threshold error of the
outer or inner comparator on the ladder, 3 sigma, the stage-1 OTA offset over 8 and the sampling skew times the slope
of a full-scale sine at 0.45 fs, against +-15.6 mV in stage 1), is the project row `redundancy_margin`, at least 3 mV
at every corner.
