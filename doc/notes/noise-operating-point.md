# noise: no operating point at slow_cold

## Failure

In the CI runs of 2026-12-21 the `noise` deck found no operating point at slow_cold. Gmin stepping, source stepping and the transient operating point all failed, so `.noise` did not run and the stretch row `input_noise` has no figure at that corner. The deck took 2010 s of ngspice analysis time before it gave up. The other three corners gave 83.8 to 99.3 uVrms.

## Cause

Not found yet. The deck now carries the sixteen stage-2 comparators as the load of stage 1, each with a set-reset latch that has two stable states. The latch outputs have nodesets toward a held state, as in `ota_loop`, and `ota_loop` converges at slow_cold with them. With the earlier comparator (4 um settle NMOS, q wire to vss) and the four-finger OTA second stage the same deck converged at slow_cold and gave 76.2 uVrms.

## Fix

No change was aimed at it. After the ladder was given 50 ohm segments, 2 pF a tap and 150 pF of decoupling on each reference (comparator-array-taps.md, reference-decoupling.md), the operating point converged at every corner in the CI run of 2026-12-21 on commit dce0e88: 77.0 uVrms at slow_cold, 83.8 at fast_cold, 91.6 at typical and 99.3 at slow_hot, in 3 to 19 s of analysis each. Why the stiffer ladder helps the operating point was not studied, so the deck may fail again after another change. If it fails again, the next step is to give the latch outputs of the noise deck a DC path to their held state (for example a large resistor to a rail, which adds no noise at the stage-1 output) or to take the operating point from a short transient.
