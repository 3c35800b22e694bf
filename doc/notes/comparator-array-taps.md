# Comparator array: tap error at the strobe

## Failure

`comparator_array` at typical, with the sixteen stage-1 and fifteen flash comparators strobing together on one ladder, missed both of its rows with 4 um NMOS and 10 um PMOS settle switches. The ladder's worst tap was 4.7 mV from its settled value at the stage-1 strobe (row: at most 1 mV), and the outer stage-1 comparator's threshold lay 4.6 mV below its ideal value (row: at most 3 mV), against -0.26 mV for the same cell alone in `comparator_offset`. The inner comparator's threshold was 1.0 mV off.

## Cause

A copy of the testbench that writes the taps every nanosecond shows two disturbances in every phase 2. As the settle switches close, every tap falls (the centre tap by 10 mV), and it has recovered to -3.5 mV when the strobe comes 16 ns later. The ladder's slowest mode, 32 segments of 100 ohm with 1 pF a tap, decays with about 10 ns. The fall is the gate charge of the settle switches: the 10 um PMOS gate's falling edge and channel charge outweigh the 4 um NMOS, so every switch draws charge from its tap. At the strobe the 31 comparators' common-mode kick then lifts the taps by up to 25 mV for some tens of ns. The outer comparator also shares taps t1 and t31 with the comparator at the opposite threshold, which decides at once with a full-scale input and moves those two taps apart while the outer comparator still integrates.

## Fix

The settle switches are now 10 um NMOS and 10 um PMOS, so their gate charge cancels on the tap and the switch resistance stays low at both ends of the ladder. With them `comparator_array` gives a tap error of 0.73 mV and a threshold error of -2.78 mV for the outer comparator and 0.75 mV and -0.65 mV for the inner one at typical. The price is the cell's own offset at the outer taps without mismatch, 2.6 mV at typical and 3.9 mV at fast_cold, because only the PMOS conducts at 0.834 V and only the NMOS at 0.366 V, so the strobe's kick sees unequal resistances there.

| Settle switches, NMOS and PMOS (typical) | Tap error (mV) | Outer offset alone (mV) |
|---|---|---|
| 4 um and 10 um | 4.7 | -0.26 |
| 4 um and 10 um, ladder of 50 ohm and 2 pF a tap | 2.3 | -0.26 |
| 5 um and 7 um | 1.3 | 2.6 (4.5 at fast_cold) |
| 6 um and 6 um | 0.40 | 4.2 (6.7 at fast_cold) |
| 10 um and 10 um (kept) | 0.71 | 2.6 (3.9 at fast_cold) |

The whole array testbench with the 10 um switches stopped at a strobe with a too small time step, with and without gmin, KLU or supply decoupling. Allowing 200 Newton iterations a time point (`itl4`) let it run through, so the project's simulation options now carry `itl4=200`.

The tap errors in the table come from a three-conversion copy of `benches/comparator_array.sp` (outer target), the offsets from `comparator_offset` without mismatch, and the kept figures from the whole testbench, each variant in place of `ip/comparator.sp`, run on 2026-12-21. The other variants were not kept.

## Stage-2 strobe: the second case

`comparator_array_hold` runs the whole converter (`ip/adc.sp`) with a search on the stage-1 input that puts the stage-1 residue on the threshold of a stage-2 comparator, so the stage-2 comparators sample the MDAC in hold with its real load while stage 1, the flash and both DACs switch. Its first run at typical (target 1, 1 pF a tap and 100 ohm segments, references at their values from the start, 2026-12-21) gave a threshold error of 0.11 mV but a tap error of 1.17 mV at the stage-2 strobe, against 1.0 mV. Every tap stood higher than 10 ns before the plates moved, 0.03 mV at the ends and 1.17 mV at the centre tap, the shape of charge spread over the whole ladder that its slowest mode (about 10 ns) had not yet carried away 16 ns after phase 1 began. In phase 1 the sixteen stage-2 comparators arrive on the taps while the sixteen stage-1 and fifteen flash comparators leave them. Because the taps of a pair move together, the threshold moved by far less than the taps.

The ladder now has segments of 50 ohm (w=4u) and 2 pF a tap. The product of segment and tap capacitance, and so the ladder's settling and the strobe delay's replica, are unchanged, while the same charge lands on twice the capacitance. Runs at typical on 2026-12-21 (schematic, 60 pF of reference decoupling, see reference-decoupling.md):

| Bench, target | Threshold error (mV) | Tap error (mV) | Before, 100 ohm and 1 pF |
|---|---|---|---|
| comparator_array, outer | 1.06 | 0.35 | 2.68 and 0.77 (CI run, commit 0286dea) |
| comparator_array_hold, inner | 0.23 | 0.58 | 0.11 and 1.17 |

The references now deliver 312 uA to the ladder in place of 156 uA, about 0.08 mW more. `comparator_offset` models its taps as 50 ohm and 2 pF to match; its figure without mismatch at typical is 2.65 mV at the outer taps and 0.55 mV at the inner ones (2.6 mV before).

## The hold case at every corner

With the strobe-window breakpoints (reference-decoupling.md) all eight runs of `comparator_array_hold` ran through (`signoff sim signoff/adc.toml comparator_array_hold --at target=T`, 2026-12-21, schematic, circuits of commit 2492d3b):

| Corner | Threshold, target 0 (mV) | Taps, target 0 (mV) | Threshold, target 1 (mV) | Taps, target 1 (mV) |
|---|---|---|---|---|
| typical | 0.22 | 0.59 | 0.23 | 0.59 |
| slow_hot | 2.08 | 0.43 | 0.29 | 0.43 |
| slow_cold | 3.43 | 2.58 | 2.81 | 2.62 |
| fast_cold | 0.42 | 0.70 | 0.35 | 0.69 |

Both rows miss at slow_cold only, where the taps stand 2.6 mV off at the stage-2 strobe against at most 0.7 mV elsewhere. The stage-1 array (`comparator_array`) has 0.14 mV of tap error at slow_cold, so the difference lies in what the stage-2 case adds: the sixteen stage-2 bottom plates arriving on the taps in phase 1 while the stage-1 and flash plates leave them, and the DAC switching of stage 1. Which of them leaves the taps off at slow_cold was not run.

## Stage-2 strobe at slow_cold: the reference instant

The tap error of `comparator_array_hold` at slow_cold comes from the instant that the testbench took as the taps' quiet value, not from the ladder.

The testbench compared each tap at the stage-2 strobe with its value 10 ns before phase 1 rose. The gap from phase 2 falling to phase 1 rising is 10.0 ns at slow_cold with the circuits of the CI run and 10.2 ns with those of the work tree, against 7.1 ns at typical, so at slow_cold the reference landed on the falling edge of phase 2. On that edge the settle switches of the sixteen stage-1 and fifteen flash comparators turn off, and their gate charge lifts every tap by up to 2.8 mV for about 1 ns. The taps were read at the top of that kick and compared with their settled value at the strobe, which showed as an error of the opposite sign over the whole ladder. The references moved by less than 0.06 mV, and the bottom plates of stage-2 comparator 8 had settled on their taps within 0.1 mV 6 ns after phase 1 rose.

Short copies of the target-0 testbench (to 1.26 us, two stage-2 strobes) wrote every tap, vrefp, vrefn, the bottom plates of the sixteen stage-2 comparators and of one stage-1 and one flash comparator, the phases, the strobes and the DAC connect signals. They ran on 2026-12-21 (schematic), once with the circuits of the CI run (commit d2b69dc, largest step 5 ns and time step 1 ns, because with a 2 ns time step that copy stopped with a too small time step at 260 ns) and once with the circuits in the work tree at that time, whose comparator has wider track switches and whose DAC switches connect after the strobe. Worst tap error at the stage-2 strobe against each reference:

| Circuits, corner | Gap (ns) | Taps at the reference, t16 (mV) | 10 ns before phase 1 (mV) | 2 ns before the clock edge (mV) |
|---|---|---|---|---|
| CI run, slow_cold | 10.01 | +2.0 | 2.82 and 2.65 | 0.28 and 0.08 |
| work tree, slow_cold | 10.18 | +1.0 | 1.71 and 1.49 | 0.17 and 0.17 |
| work tree, typical | 7.09 | 0.0 | 0.67 and 0.72 | 0.67 and 0.72 |

The first column of figures is the lift of the centre tap at the old reference against its value before the clock edge. The two figures in each cell are the first and the second stage-2 strobe.

Both testbenches now take the reference 2 ns before the clock edge that ends the previous phase, ahead of every phase edge at every corner. The ladder itself settles no worse at slow_cold than at typical, so no change of a cell follows from this case. With the corrected reference `signoff sim signoff/adc.toml comparator_array comparator_array_hold --corner C` gave on 2026-12-21 (schematic, work-tree circuits, `build/h3-final-typical` and `build/h3-final-slow_cold`):

| Bench, corner | Taps, target 0 (mV) | Taps, target 1 (mV) |
|---|---|---|
| comparator_array_hold, typical | 0.72 | 0.73 |
| comparator_array_hold, slow_cold | 0.33 | 0.36 |
| comparator_array, typical | 0.75 | 0.86 |
| comparator_array, slow_cold | 0.50 | 0.62 |

`comparator_array` read 0.41 and 0.51 mV at slow_cold with its old reference 10 ns before phase 2 rose, and the same figures as now at typical. The threshold of the stage-2 comparators at slow_cold (-2.52 and -2.75 mV in the same runs) does not come from the taps, whose error at the strobe is a tenth of it.
