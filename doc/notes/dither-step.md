# Dither step with the switched-capacitor comparators

## Failure

In the CI run of 2026-12-21 (clean clone of commit 03f09e2) the stage-1 gain deck of `adc_ramp` measured the dither cell's gain as 0.99971 with r toggling every conversion and 1.00042 with r held at typical, a difference of 0.071% against the project row's 0.05%. At slow_hot it was 0.019%. With the first comparators the difference had been 0.011% at typical.

## Cause

Not found yet. The row guards the residue that stage 2 samples against the moment r changes, and the switched-capacitor comparators changed two things near that moment: the sixteen stage-2 comparators now track the stage-1 output through their own capacitors and release it at p2e, and the strobes come 11 to 23 ns after their phase. The next step is a short copy of the gain deck that saves the stage-1 output, the r latch output and the stage-2 sampling instant for a toggled and a held conversion.

## Fix

Not mended. The row stays in `signoff/pending` with its figures.
