# Reference decoupling: decks stopping on vrefp at a strobe

## Failure

With the supply ramp mended (a corner every nanosecond, see adc-ramp-supply-ramp.md), the stage-1 gain deck of `adc_ramp` at fast_cold ran through the ramp and stopped at 4.116 us with "Timestep too small ... trouble with node vrefp", 16 ns after a rising clock edge, where the sixteen stage-2 comparators strobe and the stage-2 DAC switches follow their decisions. The new `comparator_array_hold` deck stopped the same way on vrefp at typical: at 1.22 us (a stage-2 strobe, without KLU and the converter decks' tolerances), at 17.8 ns in its 20 ns supply ramp when the references ramped with the supply, and at 2.42 us (a stage-2 strobe) with a 200 ns ramp. After the ladder's segments were halved to 50 ohm (comparator-array-taps.md), `comparator_array` at typical, which holds no DAC at all, stopped on vrefp at 4.47 us and `comparator_array_hold` at 0.97 us.

## Cause

vrefp and vrefn reached the circuit through the bench's 2 ohm with only the wires' 40 fF on them, a time constant of about 80 fs. Every strobe and every DAC decision draws a current step from them, through the ladder and the DAC switch inverters, so the node moved faster than any time step that the truncation-error control allowed. A lower-resistance ladder couples the comparators' kick more strongly to vrefp, which is why the array decks began to stop once the ladder was halved. Which device's current fails to converge was not found.

## Runs

Short copies of the fast_cold gain deck (commit dd9e927 with the 1 ns ramp, to 4.3 us), four at once on 2026-12-21, ngspice analysis time as elapsed time on shared cores:

| Change | Result | Time (s) |
|---|---|---|
| largest step 2 ns in place of 5 ns | stops at 3.116 us on vrefp | 752 |
| trapezoidal integration | stops at 3.615 us on vrefp | 782 |
| trtol 1 in place of 7 | runs through | 1230 |
| 150 pF cap_cmim from vrefp and from vrefn to vss | runs through | 970 |

## Fix

The ladder cell carries 60 pF of cap_cmim from each reference to vss at its ends, as a reference on a chip is decoupled where it is used. The local charge store also keeps the DAC's and the comparators' charge off the bench's reference. The tighter trtol was not taken, because it adds time steps everywhere while the decoupling is part of the circuit.

## Not mended at the cold corners

With 150 pF a reference, 50 ohm segments and 2 pF a tap, the CI run of 2026-12-21 on commit dce0e88 (stopped by hand before its end, once its results showed that its pending list no longer matched) found the gain deck of `adc_ramp` stopping on vrefp again, at slow_cold at 5.63 us (a stage-2 strobe) and at fast_cold at 5.87 us (a stage-1 strobe), later than before but not at the end. The same gain deck at slow_cold with the earlier ladder (100 ohm segments, 1 pF a tap, no decoupling) had run through the whole deck and the converter decks (`signoff sim`, 0.53 LSB). In a short copy of `comparator_array_hold` at fast_cold (to 1.3 us), 60 pF a reference stopped at 0.97 us, while 150 pF and, separately, a largest step of 1 ns ran through. So the decoupling moves the failures but does not remove them, and their cause is still not known. The OSDI model of the rsil segments printed "V(i2,c) voltage is greater than specified by vmax" just before one of the stops (fast_cold), which points at a Newton iterate far outside the circuit's range rather than at a real voltage. Next steps: save every node over the last nanosecond before a stop from a short copy, and try trtol 1, which ran through the first failing strobe at fast_cold.

## The nodes at the stop

A copy of the fast_cold `comparator_array_hold` deck with 60 pF a reference (target 0), which stops at 0.9659 us, wrote every node from 0.955 us to the stop (run on 2026-12-21, `build/`, not kept). At the last accepted time point vrefp stood at 0.8491 V and had not moved over the last eight points, the strobes stb1b and stb2b were still high and phase 2 had been high for about 15 ns. What moved were the RC ramps of the clock generator: the stage-1 strobe's ramp (f1t) had reached 0.81 V and was rising through the threshold of its squaring inverter, so stb1b was about to fall and the sixteen stage-1 and fifteen flash comparators to fire. Over the quiet part of the phase before it the time step had grown to 1.03 ns. So the stop comes at the first step into a strobe after a long step, not from a disturbance already on vrefp, and the node that ngspice names is only where the Newton update was largest. This fits the runs above: a largest step of 1 ns carried this copy through. The next attempt is to hold the step short only where the strobes can fall (from 8 to 30 ns after each phase edge, about 5% of the time), which costs far less than a 1 ns step everywhere.

A first try of that attempt, outside the project on 2026-12-21: the `comparator_array_hold` deck of the CI run on commit 60e59e8 at typical, target 1, which stops at 0.972 us, was run to 1.3 us twice, once as it is and once with a source on a node of its own (a PWL with a corner every 0.2 ns from 8 to 30 ns after each clock edge, into 1 kohm), which adds time-step breakpoints and nothing else to the circuit. As it is, the copy stopped at 0.972 us again (298 s); with the corners it ran through to 1.3 us (402 s). One run is not a fix. The windows must come from the deck's clock, and the other stops (the gain deck at 5.63 and 5.87 us, the other hold runs) are still to be run with them.

## Strobe-window breakpoints in the decks

The gain deck of `adc_ramp` was run alone at slow_cold and fast_cold on 2026-12-21 (`signoff sim signoff/adc.toml adc_ramp`, circuits of commit e25f4c8, schematic, four decks at once on shared cores), once with a source that puts a breakpoint every nanosecond from 8 to 30 ns after every clock edge (`vguide`, a PWL repeated every half period on a node of its own) and once with a largest step of 1 ns everywhere in place of the guide:

| Variant | slow_cold | fast_cold |
|---|---|---|
| breakpoints every 1 ns in the strobe windows | runs through, 996 s of CPU | runs through, 973 s of CPU |
| largest step 1 ns | stops at 2.859 us, 9 ns after a falling clock edge | runs through, 1079 s of CPU |

The stop with the 1 ns step came with the OSDI warning of an rsil segment in the ladder (`V(i1,c)` above its vmax), as before. So a short step everywhere is not what carries the deck. The breakpoints make ngspice restart its integration at first order with a small step in every strobe window, and that carried both cold decks, in less CPU than the unchanged gain deck took at typical in CI (1335 s). The figures of the two guided runs: dither step 0.069% at slow_cold and 0.023% at fast_cold, stage-1 gain with the units 0.99801 and 1.00444.

`adc_ramp`, `comparator_array` and `comparator_array_hold` now carry the guide.

In the CI run of 2026-12-21 on commit d2b69dc every deck of `adc_ramp` (all four corners), `comparator_array` and `comparator_array_hold` (eight runs each) ran through. The one crossing that had stopped, `comparator_array` at ff_passives_worst, ran through as well (`signoff sim benches/crossings.toml comparator_array --corner ff_passives_worst`, 2026-12-21): 0.31 mV threshold error and 0.49 mV tap error, both met.

## A stop after the strobe window

With the comparator of attempt 10 (`comparator-offset.md`), `comparator_array_hold` at slow_hot, target 0, stopped on
vrefp at 1.983 us, 33.9 ns after a falling clock edge and so 3.9 ns past the end of the guide's window, where the stage-1
DAC connects to the references after the strobe (`signoff sim signoff/adc.toml comparator_array_hold --corner slow_hot
--at target=0 -j 1`, 2026-12-22, schematic apart from the extracted stage-1 core). The guide's window now runs from 8 to
40 ns after every clock edge, in `benches/strobe_guide.sp` and in `adc_ramp`'s own guide.
