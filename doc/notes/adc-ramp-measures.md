# adc_ramp: measures of the converter decks

## Failure

The first stage-1 gain deck stopped at parsing with `Undefined parameter [tp2_0]`, and the next one read no residue at all: `no such vector as v(res1p,res1n)`.

## Cause

A `.meas` line in the netlist cannot take another measure's result as its `at=` time. In the control section it can (`at=$&tp2_0`), but there `v(a,b)` is not a vector, so `find v(res1p,res1n)` fails.

## Fix

Both decks measure in a `.control` block after the transient, and the differential residue is a vector of its own (`let res = v(res1p) - v(res1n)`). The residue is taken where p2 falls, which is where stage 2 samples it.

## Residue read as p2 falls

### Failure

With the comparators of the MDAC's kind and the DAC that waits for the decision, `adc_ramp` read a stage-1 gain of 1.050 at typical and 1.026 at slow_cold and corrected the codes with it, so `linearity` read 3.06 LSB at typical (`signoff sim signoff/adc.toml adc_ramp --corner typical,slow_cold` in a copy of the tree on 2026-12-21). The back-end codes were those of the earlier circuits, conversion for conversion.

### Cause

The decks read the residue where p2 falls, but stage 2 samples when p2e falls, about 1.2 ns earlier. A hand run of the gain deck at typical with the stage-1 outputs written out read 205.15 mV until p2e fell and 217.7 mV when p2 crossed vdd/2, because the switches that open with p2 kick the stage-1 output after stage 2 has sampled.

### Fix

Both decks read the residue as p2e falls. The CI run of commit 64ab11d read dither-path gains of 0.989 to 0.994 and met `linearity` at every corner (0.56 LSB worst).
