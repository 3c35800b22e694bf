# Comparator offset at the outer taps

The specification's limit is 4.0 mV sigma of 30 schematic mismatch samples, at every corner. Each attempt is recorded here.

## Attempt 1: NMOS-input StrongARM, 12 um by 1 um inputs

Missed. With the cell's own output latch (23 transistors) sigma was 3.88 mV at typical, 4.34 mV at slow_hot, 3.75 mV at slow_cold and 3.74 mV at fast_cold (CI run of 2026-12-20, `signoff run signoff/adc.toml`, 30 samples a corner). The first cut with the kit's buffers and NAND latch gave 3.84 mV at typical and 4.32 mV at slow_hot.

At the outer tap pair one input device a side carries nearly all the current (gate at 0.834 V), and its partner at 0.366 V is nearly off. The offset is then about 2.8 times the threshold mismatch of one 12 um by 1 um device, which is about 1.1 mV with the kit's NMOS mismatch of about 3.9 mV um. The latch devices add little: doubling them gave 3.81 mV. Reaching 3 mV this way needs about 20 um2 a device, which breaks the 60 fF input budget.

The next attempt is a PMOS-input StrongARM, because the kit's PMOS mismatch (about 2.2 mV um) is lower and a PMOS input near 0.366 V is strongly on.

## Attempt 2: PMOS-input StrongARM, 28 um by 0.42 um inputs

Met at the outer taps, missed at the inner taps, so `ip/comparator.sp` still holds attempt 1 and the PMOS cell was not kept. It had the same ports and 25 transistors: an inverter that makes the evaluate clock, a PMOS tail of 6 um by 0.26 um, four PMOS inputs of 28 um by 0.42 um, a short PMOS cascode pair (4 um by 0.18 um), an NMOS pair of 3 um by 0.5 um, four resets to vss, and the latch of attempt 1 mirrored, so each output drives its own inverter and a PMOS set device.

The figures come from the comparator_offset bench with the PMOS cell in place of `ip/comparator.sp`, at each corner with no mismatch and with 30 samples (`signoff sim signoff/adc.toml comparator_offset --corner CORNER --samples 30`).

| Corner | Sigma, 30 samples (mV) | Nominal offset (mV) | Decision for 1 mV (ns) | Power at 2 MHz (uW) |
|---|---|---|---|---|
| typical | 2.44 (attempt 1: 3.88) | -0.84 | 1.40 | 0.84 |
| slow_hot | 2.14 (attempt 1: about 4.3) | -0.05 | 2.41 | 0.60 |
| slow_cold | 1.86 | -0.04 | 2.66 | 0.52 |
| fast_cold | 2.97 | -3.20 | 0.88 | 1.16 |

The slowest of the 30 samples decided in 2.71 ns at slow_cold. Into 20 fF the outputs rise in 0.24 ns and fall in 0.38 ns (10 to 90%) at slow_hot. The small-signal input capacitance is 48 fF in reset and 150 fF while the 0.366 V device conducts in evaluation, as in attempt 1.

At the outer taps the device at 0.366 V is well on and its partner at 0.834 V is off. With mismatch on one group at a time at typical, the input devices give 1.7 mV, the PMOS cascode pair 1.0 mV and the NMOS pair 0.3 mV. The offset falls as the input current density falls, because the latch offset is divided by gm/ID of the inputs times the voltage the integration nodes reach. A weaker tail, wider and shorter inputs or a longer cascode therefore lowered the offset, but every one of them slowed the slow_cold decision past 3 ns. Fingering the inputs sped the decision up by 1 ns and raised sigma by 0.8 mV, probably because the integration nodes then charge faster than the inputs can separate them. The worst corner for offset is fast_cold, where the inputs run at the highest overdrive.

### Inner taps

The cell fails near the middle of the ladder. With the taps at 0.584 V and 0.616 V (the 31.25 mV threshold) every input gate sits near 0.6 V, so at 1.08 V the inputs see about 0.48 V of source-gate voltage against a threshold of about 0.45 V at slow_cold. The integration nodes then rise at about 20 mV/ns. The comparator did not decide a 1 mV input within the 4 ns evaluation at slow_hot or slow_cold, and with a 12 ns evaluation it took 6.4 ns at slow_hot and still did not decide at slow_cold. Attempt 1 decides the same case in 2.1 ns at slow_cold and 2.7 ns at slow_hot. Tying the bulks of the inputs to the tail and those of the cascode pair to their sources did not change this. The check used a copy of the comparator_offset testbench with taps 15 and 17 and `vth_ideal` at 31.25 mV, because no bench of the project covers the inner taps.

The PMOS input therefore cannot serve all 47 comparators from a 1.08 V supply. A cell that meets both ends of the ladder needs NMOS and PMOS input pairs, which would exceed the input capacitance and device budgets as sized here.

An inner-tap decision check belongs beside comparator_offset before a third attempt, so that a cell that fails there cannot pass.

## Attempt 3: switched-capacitor input and a PMOS StrongARM

Met at every corner, and kept in `ip/comparator.sp`. A 150 fF cap_cmim a side tracks the input while its top plate is held at vcmi, the early phase samples it, the bottom plates then move to the two taps, and a PMOS-input StrongARM (inputs 8 um by 0.5 um, about 45 fF of gate each) compares the top plates. Near its threshold every comparator's gates sit at vcmi whatever its taps, so the outer and inner pairs see the same latch, and the inner-tap failure of attempt 2 is gone. The tail is weak (1.5 um by 0.4 um) to keep the strobe's kick on the floating gates small (see `comparator-tail-kick.md`).

| Corner | Outer sigma (mV) | Inner sigma (mV) | Outer, nominal (mV) | Inner, nominal (mV) | Slowest decision for 1 mV (ns) |
|---|---|---|---|---|---|
| typical | 2.94 | 2.25 | 2.64 | 0.55 | 1.69 |
| slow_hot | 2.45 | 2.04 | 0.94 | -0.13 | 2.84 |
| slow_cold | 1.97 | 1.80 | 0.55 | -3.46 | 2.78 |
| fast_cold | 3.74 | 2.71 | 3.95 | 0.36 | 1.10 |

The sigmas are sample standard deviations of 30 mismatch samples, and the decision time is the slowest of the 30 samples at either tap pair. They come from the comparator_offset runs of the CI run of 2026-12-21 (`.ci/run` on a clean clone of commit 03f09e2). The 3.0 mV design target is missed at fast_cold, where the inputs run at the highest current density. The nominal offsets come from the strobe's kick through the settle switches, whose resistances differ at the two outer taps.
