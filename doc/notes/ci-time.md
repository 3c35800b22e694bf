# CI time with the model, the logic and the flow

## Failure

The clean-clone CI run of commit 9b17e77 took 67 minutes on 8 cores against the budget of 60 minutes. `signoff run`
on `signoff/adc.toml` spent 3,638 s on its rows and 430 s on its five faults. The run of commit 3315377, with the same
benches and `signoff/mdac1_core.toml` run after `signoff/adc.toml`, reached 65 minutes before its faults had ended.

## Cause

The benches added with the model and the calibration logic take about 9,000 s of CPU beside the 31,000 s of
ngspice analysis of the earlier benches: the `model` bench 296 to 323 s a corner, its planted fault as much again, the
`logic` bench and its fault about 130 s each, and the OpenROAD flow 4,087 s on four threads. Among the other benches the
flow ran for 38 minutes, 18 minutes of it in detailed routing, where alone it takes 18 minutes in all. Its size comes
from the busy test's histogram: 3,966 flip-flops and 23,072 cells. The model's CPU time is over its own budget of
300 s under the load of CI, and 248 to 285 s with the machine otherwise idle.

## Fix

`make check` now runs the two configurations at the same time, which took the drawn core's run (about 4 minutes)
off the end. A denser floorplan (55% utilisation, 0.68 placement density) was tried for the flow and stopped after
12 minutes of detailed routing beside the model benches, with no gain in sight, so the flow keeps 40% and 0.55. Not
mended: the histogram could be made smaller. Moving the flow out of CI into a make target is not an option,
because the specification asks for the flow in CI.

## Attempts on the model's CPU time

1. First whole run of the model bench at typical (before any CI run): 317 s, of which 209 s was the two-conversion gain deck, 50 s the offset deck of 24 comparators and 38 s the threshold deck of five conversions.
2. Sixteen comparators in the offset deck and four conversions in the threshold deck (resolution 0.5 mV in place of 0.25 mV): 248 to 285 s a corner on an otherwise quiet machine.
3. The same code in the CI runs of commits 3315377 and 9b17e77: 291 to 323 s and 296 to 323 s a corner, because every deck takes longer on a loaded machine. A shorter supply ramp in the gain deck would take most of the rest, but a 0.5 us ramp is already the shortest that starts at slow_cold (`doc/notes/adc-ramp-supply-ramp.md`), so it was not tried. Not met.

## Smaller logic, slower conversion decks

With the busy test's slots the flow routes 561 flip-flops in 609 s on two threads (1,068 s of CPU) in place of 38
minutes on four (`doc/notes/busy-test-size.md`). The clean-clone CI run of commit c6f64ee, started at 19:49 UTC on
2026-12-22, with two crossing runs of `mdac1_settling` beside it for its last ten minutes, had not ended 77 minutes
later: each of the eight
conversion decks of `adc_ramp` had taken over 1,800 s of CPU by then, against about 900 s before, while the gain decks
took 1,119 to 1,214 s. The decks changed in two ways at once: the comparator of attempt 10 (`comparator-offset.md`),
whose keeper holds the input pairs conducting between strobes, and the strobe guide running on to 40 ns
(`reference-decoupling.md`). Which of them costs the time was not measured. Not mended.

## CI run of 2026-12-23

The clean-clone CI run of commit 896b5ad (the circuits and benches of c6f64ee; only documents differ) ended in 53
minutes on 8 cores with nothing else running, within the 60-minute budget. `adc_ramp` took 5,004 to 5,406 s of CPU a
corner and the `model` bench 782 to 855 s, both still over their budgets of 4,000 s and 300 s. The c6f64ee run above had
two crossing runs beside it for its last ten minutes; how much they slowed it was not measured.
The next clean-clone run, of commit c2e4cbd on the same day, took 56 minutes, with `adc_ramp` at 5,331 to 5,808 s
of CPU a corner and the `model` bench 781 to 863 s.
