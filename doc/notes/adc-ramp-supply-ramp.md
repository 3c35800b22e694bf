# adc_ramp: supply ramp at slow_cold and fast_cold

## Failure

In the CI run of 2026-12-20 the stage-1 gain deck of `adc_ramp` stopped with "Timestep too small ... trouble with node vdd" at slow_cold (at 1.08 us, with the supply near 0.58 V) and at fast_cold (at 2.10 us, on the first clock edge after the ramp). Typical and slow_hot ran through.

## Cause

Short copies of the gain deck (the 2 us ramp and up to one clock cycle, written by a script under `build/`) stopped at exactly the same instants. At slow_cold the clock generator wakes up near 0.58 V with the clock still low: its feedback delay crosses the threshold of its squaring inverter, both strobes rise by 0.32 V within one 5 ns step, and the 47 comparators begin to switch together. At fast_cold the same happens on the first clock edge, when the delayed feedback of phase 2 crosses its threshold. From the point after that step, Newton failed at every time step down to 6e-21 s, so smaller steps alone do not mend it. Both failures are at reltol 3e-4 with gear. The slow_cold deck also started from a failed operating point (gmin and source stepping failed, then a transient operating point) because the references, vcm, the inputs and the dither bit were at their full values while the supply was at 0 V.

The table lists the short runs. Every run is the gain deck with KLU, gear and trtol 12 unless stated otherwise. The CPU seconds are ngspice's analysis time on a machine shared with other runs.

| Corner | Ramp | Change from the deck of 2026-12-20 | Stop | Time points | Result | CPU s |
|---|---|---|---|---|---|---|
| slow_cold | 2 us | none | 2.85 us | 225 | stops at 1.075 us | 71 |
| fast_cold | 2 us | none | 3.10 us | 569 | stops at 2.105 us | 69 |
| typical | 2 us | none | 2.85 us | not counted | runs through | 102 |
| slow_cold | 2 us | references, vcm and inputs ramp with the supply | 2.85 us | 227 | stops at 1.078 us | 33 |
| slow_cold | 2 us | sparse solver in place of KLU | 2.85 us | 225 | stops at 1.075 us | 199 |
| slow_cold | 2 us | trtol 7 | 2.10 us | 226 | stops at 1.074 us | 63 |
| slow_cold | 2 us | rshunt 1e12 | 2.40 us | 225 | stops at 1.075 us | 111 |
| slow_cold | 2 us | itl4 100 | 2.35 us | 225 | stops at 1.075 us | 62 |
| slow_cold | 2 us | largest step 1 ns in place of 5 ns | 2.10 us | 2128 | runs through | 125 |
| slow_cold | 2 us | reltol 1e-4 | 2.10 us | 596 | runs through | 98 |
| slow_cold | 2 us | trapezoidal integration | 2.10 us | 468 | runs through | 63 |
| fast_cold | 2 us | rshunt 1e12 | 2.40 us | 886 | runs through | 101 |
| fast_cold | 2 us | largest step 1 ns | 2.40 us | 2730 | runs through | 155 |
| fast_cold | 2 us | reltol 1e-4 | 2.40 us | 1141 | runs through | 99 |
| fast_cold | 2 us | trapezoidal integration | 2.40 us | 696 | runs through | 63 |
| slow_cold | 0.5 us | none | 1.35 us | 79 | stops at 0.295 us | 60 |
| slow_cold | 0.5 us | reltol 1e-4 | 1.35 us | 92 | stops at 0.294 us | 67 |
| slow_cold | 0.5 us | trapezoidal integration | 1.35 us | 66 | stops at 0.271 us | 58 |
| fast_cold | 0.5 us | trapezoidal integration | 1.35 us | 48 | stops at 0.185 us | 25 |
| slow_cold | 0.5 us | PWL corner every 1 ns through the ramp | 1.35 us | 2375 | stops at 0.609 us | 184 |
| fast_cold | 0.5 us | PWL corner every 1 ns through the ramp | 1.35 us | 2936 | runs through | 189 |

A ramp of 0.5 us failed at slow_cold whatever the tolerance, so the wake-up needs the slower ramp. A 10 pF cap_cmim on vdd and gmin of 1e-10 had not helped either in earlier runs. Trapezoidal integration ran through the 2 us ramp at both cold corners in the fewest time points, but it failed on the 0.5 us ramp at the same wake-up, and it was not used for the conversions, because the residue is judged with gear everywhere else in the project.

## Fix

The decks keep the 2 us ramp and run at reltol 1e-4 with gear and KLU, which converged through the ramp and the first clock edge at both cold corners. The references, vcm, the inputs and the dither bit ramp with the supply, so that every deck starts from all nodes at 0 V, where the operating point converged at once (slow_cold, no gmin or source stepping), and every latch starts from the ramp.

Running only the ramp and the first cycle at 1e-4 was tried on a short fast_cold copy of a converter deck: it stopped 20 ns after the second rising clock edge (`stop when time > 2.62e-06`), set `option reltol=3e-4` and resumed. The deck ran through to 3.4 us (5523 time points, 510 s), but `option` printed reltol 1e-4 after the resume, so ngspice keeps the tolerance that the run started with. The conversions therefore also run at 1e-4. A short typical copy of a converter deck took 814 time points to 2.05 us at 1e-4 against 646 at 3e-4, and earlier runs found about twice the time steps over whole clock cycles.

Each converter deck of `adc_ramp` now holds four conversions with its own ramp and warm-up (see adc-ramp-cpu.md), so the ramp is paid three times a corner in the converter decks. The whole bench has not yet been run with these decks, so its CPU time a corner is not known.

## Switched-capacitor comparators

With the switched-capacitor comparators the decks stopped again with a too small time step, now mostly at a strobe. A short copy of the gain deck at typical (ramp and two cycles, reltol 1e-4) stopped at 1.06 us in the ramp, where the 47 set-reset latches of the comparators resolved from a balanced state, and at 2.37 us, just as the stage-1 strobe fell. KLU or the sparse solver, cshunt 1e-17, rshunt 1e12, gmin 1e-10, trtol 7, itl4 200, a 100 pF supply decoupling capacitor and trapezoidal integration each stopped at one of these points or at the next strobe. A largest step of 1 ns ran on to 3.12 us (the next strobe) at four times the time points.

Two changes were kept. The q wire of every comparator runs beside vdd, so each latch powers up with q high instead of resolving a balanced state. The supply source drives vdd directly, without the 0.5 ohm in series, which took the typical copy through the ramp and the first two clock cycles. With both, short copies of the gain deck to 3.7 us ran through at typical and slow_hot. At slow_cold the copy stopped at 3.13 us and at fast_cold at 0.70 us in the ramp (3.12 us with a largest step of 2 ns), each where a strobe of 16 comparators falls. Halving reltol to 5e-5 stopped earlier, at 2.37 us.

On the fast_cold copy with a largest step of 2 ns, which stopped at 3.12 us, three settings ran through to 3.3 us: vntol 1e-7 with abstol 1e-13 (3345 time points), trtol 7 (3743) and backward Euler (9438). Halving reltol did not help, so the failures come from time points accepted with too loose a Newton tolerance rather than from too long steps. The decks now run with vntol 1e-7, abstol 1e-13 and trtol 7 at their 5 ns largest step. In the CI run of 2026-12-21 (`.ci/run` on a clean clone of commit 03f09e2), the first whole run with them, every deck ran through at typical and slow_hot, but the gain deck still stopped in the ramp at slow_cold (1.45 us) and fast_cold (0.70 us). The ramp at the cold corners is not mended. The next step is to hold the largest step near 1 ns through the ramp alone (a PWL corner every nanosecond on the supply), because a 2 ns largest step took the fast_cold copy through the ramp.

The same run found a second fault in the converter deck that held conversions 6 to 11. Its PRBS was advanced by six extra logic clock pulses during the ramp, and whenever ngspice rejected a time step just after one of them, the Icarus shim reported a time reversal, which voids the deck. Each deck's PRBS is now compiled with its seed advanced by the conversions of the decks before (`-Pdither_source.SKIP`), so no logic event falls in the ramp.

These copies were run outside the project on 2026-12-21 from the decks that `adc_ramp` wrote. Which device fails to converge at those strobes is not known.

## A corner every nanosecond through the ramp

The supply's PWL now has a corner every nanosecond through the 2 us ramp, which holds the time step there to at most 1 ns and leaves the 5 ns largest step for the conversions. Short copies (ramp and one clock cycle, to 3.0 us) of the gain deck and of the first converter deck, written by `adc_ramp` at commit dd9e927 with this PWL put in by hand, ran through at both cold corners on 2026-12-21:

| Corner | Deck | Stop | Result | ngspice analysis time (s) |
|---|---|---|---|---|
| slow_cold | gain | 3.0 us | runs through | 727 |
| fast_cold | gain | 3.0 us | runs through | 725 |
| slow_cold | converter deck 0 | 3.0 us | runs through | 1205 |
| fast_cold | converter deck 0 | 3.0 us | runs through | 1132 |

Four copies ran at once on the machine, so the times are elapsed times of shared cores. `adc_ramp` now writes this PWL (`RAMP_STEP`).
