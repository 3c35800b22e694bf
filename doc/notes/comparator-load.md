# Stage-1 phase margin with the comparator loads

## Failure

The ota_loop, mdac1_settling and noise testbenches load the stage-1 output with the input networks of the sixteen
stage-2 comparators and the stage-2 output with the fifteen flash comparators, on the ladder and the bias cell's vcmi.
With these loads the stage-1 differential loop misses its row at slow_cold by 0.15 deg. Every other row still holds.

| Figure | Row | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| stage1_pm_deg | at least 60 | 66.5 | 68.7 | 59.9 | 64.6 |
| stage1_cm_pm_deg | at least 45 | 100.5 | 100.4 | 103.2 | 100.5 |
| stage2_pm_deg | at least 60 | 77.4 | 78.5 | 71.3 | 76.4 |
| stage2_cm_pm_deg | at least 45 | 99.4 | 99.8 | 101.7 | 99.4 |
| stage1_crossover_mhz | | 8.82 | 7.01 | 5.63 | 10.36 |
| error_mv | at most 0.24 | 0.0019 | 0.0044 | 0.046 | 0.0037 |
| input_uvrms | at most 150 | 90.3 | 97.5 | 76.2 | 82.7 |

With the lumped loads the worst figures were 72.8 deg for stage 1 and 0.0036 mV for settling.

## Cause

While it tracks, each comparator puts its 150 fF input capacitor, 12 fF of bottom-plate capacitance and its switch
junctions on the OTA output. Sixteen of them add about 2.6 pF a side, where the lumped load was 0.4 pF. The extra
load moves the output pole of the Miller OTA toward the crossover, and it does so most at slow_cold, where the second
stage carries the least current (27 uA).

The same load lowers the stage-1 crossover at slow_cold from 7.1 MHz to 5.6 MHz, so the hold-phase time constant is
about 28 ns against the 27 ns budget. The settling error at slow_cold rises to 0.046 mV, which still meets the row
but leaves almost none of the 0.05 mV budget.

## Fix

The second stage of `ip/ota.sp` now has six fingers in place of four in both its NMOS drivers and its PMOS sources,
so it carries 1.5 times the current at the same current density, and the replica is a sixth of one branch. That moves
the output pole up without lowering the crossover. Raising the compensation capacitors by 15% instead gave 62.7 deg
at slow_cold in a trial, but the crossover fell to 5.2 MHz, which slows the settling further.

| Figure | Row | typical | slow_cold |
|---|---|---|---|
| stage1_pm_deg | at least 60 | 73.8 | 67.4 |
| stage2_pm_deg | at least 60 | 82.7 | 77.2 |
| stage1_crossover_mhz | | 9.66 | 6.25 |
| error_mv | at most 0.24 | 0.0021 | 0.0077 |

These come from `signoff sim signoff/adc.toml ota_loop mdac1_settling --corner CORNER`, run on 2026-12-21 with the
six-finger second stage. The other corners are in the CI run.

## Operating point

With the comparators in place, the operating point of ota_loop fails at slow_cold unless the set-reset latch outputs
get nodesets, and even then the latches there settle near mid-supply. A run with the latches pulled to a held state
did not converge either, so the effect of the latch state on the slow_cold margin is not known. The latch outputs
drive only their gate loads, and the other three corners converge with every latch held.

The figures above the fix come from `signoff sim signoff/adc.toml BENCH --corner CORNER` for ota_loop, mdac1_settling and noise at
the four corners.
