# Comparator array testbenches: CPU time

## Failure

In the CI run of 2026-12-21 on commit d2b69dc, `comparator_array` took about 1,300 s of ngspice analysis time a run and `comparator_array_hold` 900 to 1,790 s a run, against 300 s for every run (one corner, one target). They took most of CI's time after `adc_ramp`.

## Where the time goes

ngspice's "Total analysis time" is elapsed time, not CPU time. A short copy of `comparator_array` that shared one core with another run reported 69.7 s for 36.6 s of user CPU. The CI figures therefore carry the load of the CI machine. On the development machine the old decks took 230 to 240 s a run of `comparator_array` and 550 to 570 s a run of `comparator_array_hold` (table below), a fifth and a third to a half of the CI figures, so compare decks by their ratio on one machine.

Short copies of both decks at typical (schematic, 2026-12-21) wrote every accepted time point. Each half period of the clock costs about 500 time points in `comparator_array` and 540 in `comparator_array_hold`, spread as follows:

| Part of each half period | comparator_array | comparator_array_hold |
|---|---|---|
| first 8 ns after the clock edge (clock generator, phases, switches) | 150 | 165 |
| 8 to 31 ns (strobe window, strobes, decisions, DAC) | 210 to 290 | 310 |
| the remaining 220 ns | 95 to 140 | 40 to 70 |

The supply ramp and the 200 ns before the first clock edge take another 340 points. One Newton iteration costs about 4.6 ms in `comparator_array` and about 11 ms with the whole converter, so a clock cycle costs about 28 s and 60 s. The time is spent at the edges, which belong to the circuit, and the options move it little:

| Change on a short copy | Effect |
|---|---|
| largest step 10 ns in place of 2 ns (`comparator_array`) | 12% fewer time points, 2% less time, because the quiet points converge in one or two iterations |
| strobe-window breakpoints removed (`comparator_array`, typical only) | 6% less time; not taken, because the cold corners need them (reference-decoupling.md) |
| KLU in place of the default solver (`comparator_array`) | 12% less time; taken |
| default solver in place of KLU (`comparator_array_hold`) | 40% more time |
| default vntol and abstol in place of 1e-7 and 1e-13 (`comparator_array_hold`) | the same iteration count |

So the time of a run is set by its number of conversions.

## Fix

Both decks now take five decisions of the target comparator, and their first conversion counts:

- The search starts on the ideal threshold with a step of 4 mV (on the residue in `comparator_array_hold`, 0.5 mV at the stage-1 input), halved each conversion. Five decisions reach 7.75 mV either side and leave the threshold within 0.25 mV, the same resolution as the old hold search (the old `comparator_array` search ended within 0.06 mV).
- A threshold beyond the reach makes every decision go one way and the search end at its full reach. The deck then prints the reason and no threshold figure, so the row fails instead of reading a clipped value.
- In `comparator_array` the input moves 60 ns after each phase-2 edge, and the run stops after the last step.
- In `comparator_array_hold` the last step is not converted. The figure is the residue that the stage-2 comparators sampled for the last decision, moved by half the last bracket in the direction of that decision at the stage's gain of 8. The run stops 60 ns after the last stage-2 strobe.
- The strobe-window guide sits in `benches/strobe_guide.sp`, which both decks include.

The first conversion can count because the residue of conversion 0 lay within 0.08 mV of that of conversion 1 for the same input at typical.

| Deck | Simulated time, old and new | Conversions, old and new |
|---|---|---|
| comparator_array | 4.61 us, 2.51 us | 1 to clear the latches, 8 decisions from 8 mV; 5 decisions from 4 mV |
| comparator_array_hold | 4.25 us, 2.76 us | 2 to settle, 6 decisions, 1 to sample the last residue; 5 decisions |

## Runs

Old and new testbenches on the same circuits at typical, schematic, 2026-12-21. The new ones ran under `signoff sim signoff/adc.toml comparator_array comparator_array_hold --corner typical -j 2 --out build/h3-typical`, the old ones by hand from the same run folders (`build/h3-cmp`), two at a time on shared cores:

| Run | Threshold, old and new (mV) | Taps, old and new (mV) | Analysis time, old and new (s) |
|---|---|---|---|
| comparator_array, target 0 | -0.93, -0.75 | 0.76, 0.75 | 238, 125 |
| comparator_array, target 1 | -0.18, -0.25 | 0.87, 0.86 | 230, 123 |
| comparator_array_hold, target 0 | -0.06, -0.05 | 0.72, 0.72 | 571, 369 |
| comparator_array_hold, target 1 | 0.09, 0.08 | 0.73, 0.73 | 546, 366 |

The new threshold lies within the 0.25 mV resolution of the old figure in every run. A run of `comparator_array` now takes about 0.53 of its old time and a run of `comparator_array_hold` about 0.65.

The corrected testbenches (tap reference before the clock edge, comparator-array-taps.md) then ran at typical and slow_cold with `signoff sim signoff/adc.toml comparator_array comparator_array_hold --corner C`, two runs at a time on shared cores (`build/h3-final-typical`, `build/h3-final-slow_cold`, schematic, 2026-12-21):

| Corner, target | comparator_array threshold (mV) | taps (mV) | time (s) | comparator_array_hold threshold (mV) | taps (mV) | time (s) |
|---|---|---|---|---|---|---|
| typical, 0 | -0.75 | 0.75 | 118 | -0.05 | 0.72 | 359 |
| typical, 1 | -0.25 | 0.86 | 115 | 0.08 | 0.73 | 387 |
| slow_cold, 0 | -2.25 | 0.50 | 138 | -2.52 | 0.33 | 433 |
| slow_cold, 1 | -3.25 | 0.62 | 120 | -2.75 | 0.36 | 419 |

The inner stage-1 comparator at slow_cold lies between -3.5 and -3.0 mV, so that row misses whatever the resolution. With `--at steps=1`, which leaves every search at its full reach, both runs of `comparator_array` printed the out-of-range message and gave no figure, and signoff reported the row as not measured.

## Still open

`comparator_array_hold` takes 360 to 430 s a run on the development machine, over the 300 s budget. One conversion of the whole converter costs about 60 s there, so the budget allows about four decisions after the start-up, which would double the resolution step to 0.5 mV. `comparator_array` meets the budget on the development machine. At the load of the last CI run, which read the old decks at 1.6 to 5.5 times their time here, both would still read over 300 s.
