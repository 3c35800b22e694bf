# Clock generator: strobe delay over the corners

## Failure

The first strobe delay line was a plain replica of a ladder section, 10 kohm of rsil into 2 pF of cap_cmim, squared by an inverter. It gave a delay from p2 rising to stb1b falling of 15.4 ns at typical, 24.3 ns at slow_hot, 17.4 ns at slow_cold and 9.4 ns at fast_cold. The fast_cold figure misses the 10 ns floor, and a longer line to lift it would have pushed slow_hot past the 25 ns ceiling.

## Cause

The delay of a pure rsil and cap_cmim ramp scales with their product. Besides the sheet corners (6.02 to 7.98 ohm/sq) and the capacitor corners (0.9 to 1.1), rsil has a temperature coefficient of 3100 ppm/K, so the product runs from 0.61 of its typical value at fast_cold (bcs, -40 C) to 1.58 at slow_hot (wcs, 105 C). That ratio of 2.6 is wider than the 2.5 between the two limits, and the gates add a little more spread in the same direction.

## Fix

The line is now 6 kohm of rsil in series with 4 kohm of rppd (170 ppm/K) into 2.2 pF, and it is driven from the p1 or p2 predriver rather than from the feedback inverter, whose low level the line's current lifted and which had stretched the gap by 0.8 ns. The delay runs from 10.9 ns at fast_cold to 23.0 ns at slow_hot, a ratio of 2.1, and it stays above the taps' settling time scaled by the rsil and cap_cmim corners at every corner. Check `clockgen_phases.strobe_delay_min_ns` at fast_cold and `strobe_delay_max_ns` at slow_hot if you change the line or the ladder.

The figures come from `signoff sim signoff/adc.toml clockgen_phases` at each corner.
