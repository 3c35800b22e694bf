# Dither step with the switched-capacitor comparators

## Failure

In the CI run of 2026-12-21 (clean clone of commit 03f09e2) the stage-1 gain deck of `adc_ramp` measured the dither cell's gain as 0.99971 with r toggling every conversion and 1.00042 with r held at typical, a difference of 0.071% against the project row's 0.05%. At slow_hot it was 0.019%. With the first comparators the difference had been 0.011% at typical.

## Cause

Not found yet. The row guards the residue that stage 2 samples against the moment r changes, and the switched-capacitor comparators changed two things near that moment: the sixteen stage-2 comparators now track the stage-1 output through their own capacitors and release it at p2e, and the strobes come 11 to 23 ns after their phase. The next step is a short copy of the gain deck that saves the stage-1 output, the r latch output and the stage-2 sampling instant for a toggled and a held conversion.

## Residues read again

The residues of the gain deck at typical in the CI run of 2026-12-21 (clean clone of commit 0286dea, `stage1_gain.log`), all with the input at +10 mV, read by the r of each conversion, the r before it and the r after it:

| Conversion | r | r before | r after | Residue at the fall of p2 (V) | Counted as |
|---|---|---|---|---|---|
| 0 | 1 | ramp | 0 | -0.0448509 | not counted (first) |
| 1 | 0 | 1 | 1 | 0.2050647 | toggled |
| 2 | 1 | 0 | 0 | -0.0448181 | toggled |
| 3 | 0 | 1 | 0 | 0.2052874 | held |
| 4 | 0 | 0 | 1 | 0.2051102 | toggled |
| 5 | 1 | 0 | 1 | -0.0448181 | held |
| 6 | 1 | 1 | 0 | -0.0448629 | toggled |

The residue is read at the node when p2 falls, 1.7 ns after the clock edge, while the next r reaches the dither input 5 ns after it, so the next r cannot move the value that the deck reads. The two conversions with r = 1 after r = 0 agree to 0.1 uV whatever r follows. What differs is the r before: after r = 1 the residue with r = 1 is 45 uV lower, and the two residues with r = 0 after r = 1 differ from each other by 0.22 mV (conversions 1 and 3). The difference that the row reports therefore comes from what the conversions before left behind, or from the deck's numerical accuracy (reltol 1e-4 allows about 60 uV on a node near 0.6 V), and not from r changing as stage 2 samples. One held conversion a side gives the row no averaging: a scatter of 0.1 mV in one residue is 0.04% of the 0.25 V dither step. Which of the two it is has not been run.

## Fix

Not mended. The row stays in `signoff/pending` with its figures.

## Later runs

In the CI run of 2026-12-21 on commit 60e59e8 (ladder of 50 ohm segments and 2 pF a tap, 150 pF a reference, supply ramp in 1 ns steps) the row read 0.017% at typical and 0.019% at slow_hot, within its 0.05%, while a `signoff sim` at slow_cold with the earlier ladder read 0.074%. A figure that moves between 0.017% and 0.074% with changes far from the dither cell fits the reading above: the row, as measured from one held conversion a side, follows what the conversions before left behind. The gain deck stops at slow_cold and fast_cold in the same CI run, so the row stays pending.

With the strobe-window breakpoints (reference-decoupling.md) the gain deck runs through at the cold corners. `signoff sim signoff/adc.toml adc_ramp` on 2026-12-21 (schematic, circuits of commit 2492d3b) read 0.069% at slow_cold and 0.023% at fast_cold. The slow_cold figure misses the row. The residues of one held conversion a side still decide it, so the next attempt is to hold r for more conversions of each sign in the gain deck and average them, which costs about a CPU-minute a conversion at the cold corners.

## Cause found: the plan tied the previous r to the next one

The gain deck now holds eight counted conversions at +10 mV and reads each kind (r toggled at the next edge, r held) as the mean of two conversions of each r. With r = 1, 0, 0, 1, 1, 0, 0, 1, 1, 0 it read 0.058% at slow_cold (`signoff sim signoff/adc.toml adc_ramp --corner slow_cold` on 2026-12-21, circuits of commit 6de9c96 with the bias cell in fingers and the stage-1 core from its extraction). The residues showed why. In that plan every conversion whose next r differs also has a previous r equal to its own, and every held one a previous r that differs. The residue with r = 1 is 35 uV higher after r = 1 than after r = 0, so the row read the memory of the previous r as a toggle.

## Fix

The plan is r = 0, 0, 0, 1, 0, 1, 1, 1, 0, 0, whose eight counted conversions take each triple of previous, own and next r exactly once. The memory of the previous r then falls equally on both kinds. A hand run of the gain deck alone with this plan (same circuits, slow_cold, 537 s of analysis time) read 0.0099%, with the toggled and held dither gains at 0.99262 and 0.99272. The residues still differ by up to 45 uV with the previous r, which the calibration sees as a small code-dependent error of the dither path and which the plan now averages out of the row.
