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

Met at every corner, and kept in `ip/comparator.sp`, where its track and top-plate switches were later resized for the sampling skew (see the last section). A 150 fF cap_cmim a side tracks the input while its top plate is held at vcmi, the early phase samples it, the bottom plates then move to the two taps, and a PMOS-input StrongARM (inputs 8 um by 0.5 um, about 45 fF of gate each) compares the top plates. Near its threshold every comparator's gates sit at vcmi whatever its taps, so the outer and inner pairs see the same latch, and the inner-tap failure of attempt 2 is gone. The tail is weak (1.5 um by 0.4 um) to keep the strobe's kick on the floating gates small (see `comparator-tail-kick.md`).

| Corner | Outer sigma (mV) | Inner sigma (mV) | Outer, nominal (mV) | Inner, nominal (mV) | Slowest decision for 1 mV (ns) |
|---|---|---|---|---|---|
| typical | 2.94 | 2.25 | 2.64 | 0.55 | 1.69 |
| slow_hot | 2.45 | 2.04 | 0.94 | -0.13 | 2.84 |
| slow_cold | 1.97 | 1.80 | 0.55 | -3.46 | 2.78 |
| fast_cold | 3.74 | 2.71 | 3.95 | 0.36 | 1.10 |

The sigmas are sample standard deviations of 30 mismatch samples, and the decision time is the slowest of the 30 samples at either tap pair. They come from the comparator_offset runs of the CI run of 2026-12-21 (`.ci/run` on a clean clone of commit 03f09e2). The 3.0 mV design target is missed at fast_cold, where the inputs run at the highest current density. The nominal offsets come from the strobe's kick through the settle switches, whose resistances differ at the two outer taps.

## Attempt 4: settle switches in 10 um fingers, twice as wide

Met the inner target on the ladder at slow_cold, but not kept, because the outer comparator's threshold error on the ladder grew at three corners and one array run stopped. `ip/comparator.sp` still holds attempt 3.

### Cause of the inner offset at slow_cold

Without mismatch the attempt-3 cell sits 3.5 mV off at the inner taps at slow_cold (-3.46 mV in the CI run, -3.51 mV in the rerun of 2026-12-21). A copy of the comparator_offset run deck that stops after the search (521 ns) and saves the inner comparator's nodes shows where it comes from. At the found threshold the gates held 2.53 mV of difference before the strobe. As the tail rose, both bottom plates were lifted above their taps, by 17 mV at 0.616 V and by 20 mV at 0.584 V, and they relaxed over about 2 ns. The gate difference fell to between -0.9 and +1.3 mV for the whole integration, so the latch decided on about 2.5 mV less than the sampled difference.

The bottom plates move because the settle switches barely conduct near 0.6 V at slow_cold. The 10 um NMOS and 10 um PMOS together measure 1.8 kohm at 0.616 V and 2.45 kohm at 0.584 V (against 450 ohm and 330 ohm at the outer taps), and the common-mode kick of a few uA from the floating gates finds unequal resistances on the two sides. This is the mechanism of `comparator-tail-kick.md`, which at the other corners is small at the inner taps.

About 0.6 mV of the 3.5 mV is memory of the previous comparison. When the top switches opened, the bottom plates still differed from the input by 0.3 mV and the top plates from each other by 0.3 mV, because the tracking time constant at slow_cold is about 7 ns (17 kohm of top switch and 11 kohm of track switch at 0.6 V on 150 fF) against 20 ns of tracking in this testbench. The ladder testbench tracks for 250 ns, so this part is absent there.

### Single fingers wider than 10 um

Widening the settle switches as single devices did not help (20 um: -3.44 mV) or made the offset worse (40 um: +9.35 mV). In the kit's PSP model a single PMOS finger wider than 10 um loses drive. At 0.6 V and slow_cold a 10 um PMOS measures 2.2 kohm, a 20 um finger 3.1 kohm, a 40 um finger 119 kohm, and two 10 um fingers 1.1 kohm. Draw a PMOS switch wider than 10 um in fingers of at most 10 um.

### Variants

Each variant below replaced the settle or track switches in the short copy of the slow_cold deck (`ngspice -b run.sp` in `build/`, 2026-12-21, schematic, not kept).

| Settle switches, NMOS and PMOS | Track switches, NMOS and PMOS | Inner (mV) | Outer (mV) |
|---|---|---|---|
| 10 um (attempt 3) | 1 um and 2 um | -3.51 | 0.55 |
| 20 um, one finger | 1 um and 2 um | -3.44 | 0.76 |
| 40 um, one finger | 1 um and 2 um | +9.35 | 1.94 |
| 20 um, two fingers | 1 um and 2 um | -2.24 | 0.25 |
| 40 um, four fingers | 1 um and 2 um | -1.76 | 0.04 |
| 60 um, six fingers | 1 um and 2 um | -2.11 | -0.12 |
| 10 um | 2 um and 4 um | -2.99 | 0.58 |
| 20 um, two fingers | 2 um and 4 um | -1.69 | 0.28 |
| 30 um, three fingers | 2 um and 4 um | -1.22 | 0.17 |
| 40 um, four fingers | 2 um and 4 um | -0.97 | 0.11 |

Wider settle switches put more gate charge on the taps. In the same copies the charge that one comparator drew from a tap between settle and strobe reached 4.9 fC with attempt 3, 6.8 fC with 20 um switches and 11.6 fC with 40 um switches (fast_cold, tap 1). So the 20 um variant with 2 um and 4 um track switches was taken to the ladder.

### Figures

Runs of 2026-12-21, schematic, with the variant in place of `ip/comparator.sp`. The offsets and decision times come from `signoff sim signoff/adc.toml comparator_offset --corner CORNER --samples 0`, the ladder figures from `signoff sim signoff/adc.toml comparator_array --corner CORNER --at target=T --samples 0` (threshold error and tap error). The attempt-3 offsets are the reruns of the same day. Its ladder figures are the worse target of the CI run of commit 60e59e8. The ladder runs of the outer target at typical and fast_cold and of the inner target at slow_cold were made before `benches/comparator_array.sp` gained its time-step guide, the others after it.

| Corner | Outer offset (mV) | Inner offset (mV) | Decision (ns) | Ladder, outer (mV) | Ladder, inner (mV) | Attempt 3: offsets, decision, ladder |
|---|---|---|---|---|---|---|
| typical | 1.31 | 0.27 | 1.64 | 2.31, taps 0.16 | 0.43, taps 0.20 | 2.65, 0.55, 1.65, 1.06 |
| slow_hot | 0.45 | -0.03 | 2.74 | 2.18, taps 0.19 | stopped at 3.98 us | 0.94, -0.13, 2.75, 1.81 |
| slow_cold | 0.28 | -1.69 | 2.65 | 2.56, taps 0.07 | 1.93, taps 0.07 | 0.55, -3.51, 2.70, 3.06 |
| fast_cold | 1.95 | 0.17 | 1.07 | 2.68, taps 0.62 | 0.56, taps 0.63 | 3.99, 0.36, 1.08, 0.81 |

The inner comparator on the ladder moved from 3.06 mV to 1.93 mV at slow_cold. The slow_hot run of the inner target stopped with "Timestep too small" on vrefp at a strobe, the failure of `reference-decoupling.md`. The attempt-3 cell in a copy of the same deck ran through (0.56 mV, taps 0.24 mV).

The outer comparator on the ladder grew from 1.06 to 2.31 mV at typical and from 0.81 to 2.68 mV at fast_cold. The ladder itself moves the outer threshold by about -3.6 mV at typical and -4.6 mV at fast_cold, and the cell's own outer offset (2.65 mV and 3.99 mV, from the unequal settle resistances at 0.834 V and 0.366 V) cancelled most of it. Halving that offset exposes the ladder's share. A copy of the offset testbench with a second comparator at the opposite outer threshold on the same taps and input moved the outer threshold by -1.5 mV at typical and -2.4 mV at fast_cold with either cell. That comparator decides at once on a full-scale input, and its kick moves the two shared taps apart while the outer comparator still integrates. A cell that removes its own kick offset at the inner taps therefore needs the ladder's share at the outer taps removed first.

With four 10 um fingers and the same track switches the offsets were 0.65, 0.17, 0.11 and 0.96 mV (outer) and 0.13, -0.13, -0.97 and 0.09 mV (inner) at typical, slow_hot, slow_cold and fast_cold. With 30 samples at fast_cold its sigma was 3.74 mV (outer) and 2.71 mV (inner), the same as attempt 3, because the settle switches shift every sample alike (`signoff sim signoff/adc.toml comparator_offset --corner fast_cold --samples 30`). It was not run on the ladder.

## Attempt 5: cross-coupled capacitors against the decision kick

Not kept. Capacitors from each integration node to the opposite gate cancel part of the input devices' gate-drain coupling, which carries the decision kick to the gates and on to the taps. In the two-comparator copy above with the 20 um switches, 6 fF reduced the opposite comparator's shift from -2.4 to -1.6 mV at fast_cold and 12 fF to -1.0 mV. They also feed the regeneration back to the gates. The decision for 1 mV took 2.99 ns (4 fF) and 3.13 ns (6 fF) at slow_hot and 3.04 ns and 3.26 ns at slow_cold, the inner offset at slow_cold grew to -2.0 and -2.1 mV, and 18 fF and 24 fF gave offsets of 3 to 10 mV at the slow corners. The capacitors were ideal capacitors in copies of the comparator_offset run deck (2026-12-21, schematic, not kept).

## Attempt 6: track switches only, twice as wide

Not kept. With 2 um NMOS and 4 um PMOS track switches and the attempt-3 settle switches, `comparator_offset` without mismatch gave an inner offset of -2.99 mV at slow_cold, and the other corners moved by less than 0.05 mV (2026-12-21, schematic, same commands as attempt 4). On the ladder the figures were exactly those of attempt 3: 3.06 mV for the inner comparator at slow_cold (taps 0.17 mV), 1.06 mV for the outer one at typical (taps 0.45 mV) and 0.81 mV at fast_cold (taps 0.66 mV). The track switches only shorten the memory part, which the ladder testbench does not have.

## Mismatch contributions at fast_cold

The 30 sample decks of `signoff sim signoff/adc.toml comparator_offset --corner fast_cold --samples 30` were rerun with the attempt-3 cell and with mismatch on one group of devices at a time (`mm_ok=0` on every other comparator device, 2026-12-21, schematic). With mismatch on every device the rerun gave 3.73 mV (outer) and 2.70 mV (inner).

| Mismatch on | Outer sigma (mV) | Inner sigma (mV) |
|---|---|---|
| input pair | 2.21 | 2.04 |
| latch PMOS pair (3 um by 0.3 um) | 1.56 | 1.44 |
| latch NMOS pair (2 um by 0.5 um) | 1.78 | 1.45 |
| switches and input capacitors | 0.21 | 0.21 |
| tail, resets and output latch | 0.43 | 0.44 |

The latch pairs together contribute as much as the input pair, so the 3.0 mV target needs larger latch devices. Every larger latch tried decided 1 mV too slowly at slow_hot (full comparator_offset run deck copies, no mismatch): NMOS 4 um by 0.5 um took 3.28 ns, 3 um by 0.7 um 3.41 ns, 4 um by 1 um 4.52 ns, PMOS 6 um by 0.3 um 3.24 ns, and both enlarged 3.53 to 3.78 ns. A faster decision must come first, for example from a stronger tail once the tail's kick no longer sets the offset.

## Sampling network matched to the MDAC

The top-plate switches are now 0.45 um by 0.13 um (before 0.3 um by 0.5 um) and the track switches 8 um NMOS and 16 um PMOS in two fingers (before 1 um and 2 um), so that the comparators sample with the MDAC (`sampling-skew.md`). Neither switch conducts while the latch integrates, and the offset and the decision time did not move beyond a few tens of microvolts and picoseconds, except the inner offset at slow_cold. That one fell by 0.65 mV, because the faster tracking removes the memory of the previous comparison described under attempt 4.

The present cell's figures come from `signoff sim signoff/adc.toml comparator_offset --corner fast_cold -j 2` (30 samples) and `--corner slow_hot --samples 0` and `--corner slow_cold --samples 0`, run on 2026-12-21 (schematic, at most 8.5 s of analysis time a deck). The earlier cell's figures come from the same decks with its subcircuit in place of the present one (`ngspice -b`, same day), so both see the same bias cell and the same mismatch draws.

| Figure | Corner | Earlier cell | Present cell |
|---|---|---|---|
| Outer sigma, 30 samples (mV) | fast_cold | 3.77 | 3.79 |
| Inner sigma, 30 samples (mV) | fast_cold | 2.72 | 2.70 |
| Outer and inner offset, nominal (mV) | fast_cold | 4.03 and 0.35 | 4.06 and 0.36 |
| Decision for 1 mV, outer and inner (ns) | fast_cold | 1.08 and 1.07 | 1.08 and 1.07 |
| Outer and inner offset, nominal (mV) | slow_hot | 0.93 and -0.13 | 0.95 and -0.13 |
| Decision for 1 mV, outer and inner (ns) | slow_hot | 2.74 and 2.76 | 2.74 and 2.76 |
| Outer and inner offset, nominal (mV) | slow_cold | 0.61 and -3.66 | 0.63 and -3.01 |
| Decision for 1 mV, outer and inner (ns) | slow_cold | 2.55 and 2.61 | 2.55 and 2.60 |

The CI run of commit d2b69dc, with the bias cell of that commit, gave 3.73 mV (outer) and 2.70 mV (inner) at fast_cold and 2.74 ns at slow_hot. Earlier on 2026-12-21, with the earlier cell and another revision of the bias cell, the slow_hot deck decided in 2.61 ns. The decision time therefore follows the bias cell, not the sampling network.

## Why the settle switches barely conduct at slow_cold

Near the middle of the ladder the settle switches pass 0.6 V from a 1.08 V supply. The NMOS then has 0.48 V of gate drive, and its source stands 0.6 V above the substrate that is its bulk, so body effect raises its threshold past the drive. The PMOS sits in its own well on the driven side, so it has no body effect, but its 0.6 V of source-gate voltage lies only about 0.1 V above its threshold at ss and -40 C. Neither device is therefore in strong inversion, and the switch's resistance changes steeply with the tap voltage. The two inner taps (0.584 V and 0.616 V) see resistances about 30% apart, and the common-mode kick that the floating gates receive at the strobe leaves a differential on them.

Resistance of one 10 um by 0.13 um switch with 1 mV across, source at 0.6 V, gate at vdd (NMOS) or vss (PMOS), hand runs of the kit's models (`build/cm-dev/mk.py`, 2026-12-22):

| Corner | NMOS, bulk on vss (ohm) | NMOS, bulk on its source (ohm) | PMOS (ohm) | Both (ohm) |
|---|---|---|---|---|
| typical | 591 | 340 | 917 | 359 |
| slow_hot | 3,902 | 1,377 | 1,206 | 921 |
| slow_cold | 44,900 | 6,480 | 2,202 | 2,099 |
| fast_cold | 203 | 144 | 662 | 155 |

At slow_cold the PMOS alone measures 4.8 kohm at 0.55 V, 2.2 kohm at 0.60 V and 1.3 kohm at 0.65 V. The kit has no lower-threshold core device, and an NMOS with its bulk on its source would need an isolated p-well, which this cell does not use and which would still leave 6.5 kohm. Wider switches lower the resistance and the difference in proportion, and the kick through them is cut at its source (Attempts 7 to 10).

The kick itself has two parts. In a copy of the slow_cold deck that saved the inner comparator's nodes (`build/cm-exp`, 2026-12-22, schematic), both gates rose by 35 mV within 0.3 ns of the strobe while the tail climbed from 0.68 V to 0.97 V, and by another 15 mV while the integration nodes rose to 0.9 V over the next nanosecond. The bottom plates stood 13 mV (0.616 V) and 17 mV (0.584 V) above their taps, and the gate difference fell from 2.7 mV to between -0.7 mV and +1.0 mV while the latch integrated.

## Offset sensitivities

Thirty mismatch samples cost about 8 minutes a corner, so the variants below were compared by their sensitivities instead. Each run of a copy of the comparator_offset deck without mismatch moved one device of a pair: 5 mV in series with its gate for its threshold, and 20 nm on its length, because the kit's mismatch model also varies every device's length by 2 nm (sigma) whatever its area. The predicted sigma adds the threshold term (sensitivity times the kit's Avt of 2.2 mV um for PMOS and 3.9 mV um for NMOS over the root of the area, times the root of 2 for a pair) and the length term of the input pair and both latch pairs. For the earlier cell it predicts 3.04 mV at fast_cold against 3.77 mV from the 30 samples of the CI run, and for the kept cell (attempt 10) 2.55 mV against 2.95 mV, so the 30 samples read 1.15 to 1.25 times the prediction for these draws.

The length term of the input pair was 0.91 mV a sigma at fast_cold, against 0.36 mV from the drain current alone. The rest most likely comes from the channel charge that each input device draws from its floating gate at the strobe, which scales with its length, so a 2 nm difference in length moves one gate by about 0.5 mV against the other. This term falls with a lower current density in the input pair and with a shorter gate.

| Variant, at fast_cold | Input pair, sensitivity to Vth (mV/mV) | Latch PMOS | Latch NMOS | Predicted sigma (mV) |
|---|---|---|---|---|
| earlier cell, inputs 8 um by 0.5 um | 1.12 | 0.40 | 0.27 | 3.04 |
| inputs 16 um by 0.3 um | 1.19 | 0.33 | 0.17 | 2.47 |
| inputs 20 um by 0.25 um, one finger | 1.22 | 0.27 | 0.14 | 2.17 |
| inputs two 10 um by 0.25 um fingers, keeper, tail 1 um (kept) | 1.35 | 0.36 | 0.15 | 2.55 |

A wider and shorter input pair runs at a higher gm/ID for the same tail current. The latch offsets are then divided by a larger integration gain, and the charge term shrinks. A larger latch does little, because its own sensitivity rises almost as fast as its mismatch falls. With a 3 um by 0.5 um NMOS and a 4 um by 0.3 um PMOS beside a 2 um tail, the NMOS sensitivity rose from 0.27 to 0.39, so the latch devices keep their size.

## Attempt 7: tail keeper

Not kept alone. A 1 um by 0.5 um PMOS from vdd to the tail, gate on vss, holds the tail at 0.94 V between strobes in place of 0.74 V at slow_cold, so the input pair already conducts when the strobe comes. The decision for 1 mV fell from 2.76 ns to 2.13 ns at slow_hot and the inner offset at slow_cold from -3.05 mV to -2.18 mV. The gates still rose by 33 mV at the strobe, because most of the kick comes with the integration nodes rising, not with the tail. The predicted sigma at fast_cold rose from 3.04 mV to 3.58 mV, because the input devices then hold an inverted channel while the top plates are sampled and load the gates more (sensitivity 1.31 in place of 1.12). The same keeper with a 3 um tail and latch devices twice as large (6 um by 0.3 um PMOS, 4 um by 0.5 um NMOS) decided in 2.44 ns at slow_hot but read 4.20 mV (outer) and 5.37 mV (inner) with 30 samples at fast_cold.

## Attempt 8: a 2 um tail and a faster set path

Missed. With a 2 um by 0.4 um tail, settle switches of two 10 um fingers, set inverters of a 2 um NMOS and a 0.3 um PMOS and 4 um set devices, the decision at slow_hot took 2.43 ns and the inner offset at slow_cold was -2.02 mV, but the 30 samples at fast_cold read 4.14 mV (outer) and 2.96 mV (inner), over the 4.0 mV limit (`signoff sim signoff/adc.toml comparator_offset --corner fast_cold --samples 30 -j 2`, 2026-12-22, schematic). A stronger tail raises the current density of the input pair, which lowers its gm/ID. The set path itself is fast and holds no offset: the outputs crossed vdd/2 2.38 ns after the strobe at slow_hot, the set inverter fired 0.17 ns later and q crossed vdd/2 after another 0.19 ns, and the wider set path shortens the last two by 0.07 ns.

## Attempt 9: a wide and short input pair

Not kept as drawn. The input pair went from 8 um by 0.5 um to 11 um by 0.35 um, 16 um by 0.3 um, 20 um by 0.25 um and 24 um by 0.2 um, each as one finger, with the earlier tail. The predicted sigma at fast_cold fell to 2.82, 2.47, 2.17 and 2.07 mV, but the decision at slow_hot took 2.55, 2.65, 2.93 and 3.49 ns, and at slow_cold the widest did not decide. The 20 um single finger breaks the 10 um finger rule, and in the kit's model it conducts less than two 10 um fingers (attempt 4), which is part of why it read so well and so slowly. Drawn as two 10 um fingers with the keeper of attempt 7 and the 1.5 um tail, it decided in 2.01 ns at slow_hot and predicted 2.77 mV. Two 10 um by 0.3 um fingers with a 1.2 um tail and no keeper predicted 2.29 mV but took 2.77 ns.

## Attempt 10: wide input pair, weak tail and keeper (kept)

Kept in `ip/comparator.sp`. The input pair is two 10 um by 0.25 um fingers a side, the tail 1 um by 0.4 um, and a 1 um by 1 um keeper with its gate on vss holds the tail between strobes. The settle switches are two 10 um fingers each (NMOS and PMOS), and the set path has the set inverters and set devices of attempt 8. The latch pairs, the track switches and the resets are unchanged. The top switch is 0.52 um in place of 0.45 um, because the input pair now conducts while the plates track and its gate slowed the top plates by 0.55 ns at slow_cold (`sampling-skew.md`, attempt 3). The keeper draws about 1.6 uA at typical and 3 uA at fast_cold, so the 47 comparators add about 0.09 mW at typical.

The sigma misses its 2.8 mV aim at fast_cold (2.95 mV) but meets 3.2 mV and the 4.0 mV limit at every corner. The decision for 1 mV takes at most 2.27 ns over all 31 decks of a corner (slow_hot).

| Corner | Outer sigma (mV) | Inner sigma (mV) | Outer, nominal (mV) | Inner, nominal (mV) | Decision, nominal (ns) | Slowest decision, 31 decks (ns) | Power at 2 MHz (uW) |
|---|---|---|---|---|---|---|---|
| typical | 2.43 (earlier cell 2.94) | 2.10 | 1.56 | 0.31 | 1.39 | 1.42 | 2.25 |
| slow_hot | 2.08 | 1.85 | 0.65 | -0.08 | 2.24 | 2.27 | 1.16 |
| slow_cold | 1.79 | 1.67 | 0.45 | -2.05 | 2.14 | 2.21 | 1.25 |
| fast_cold | 2.95 (earlier cell 3.77) | 2.52 | 2.08 | 0.17 | 0.93 | 0.94 | 4.09 |

The figures come from `signoff sim signoff/adc.toml comparator_offset --corner CORNER --samples 30 -j 1` (2026-12-22, schematic) with the 0.45 um top switch. With the 0.52 um switch the 30 samples at fast_cold read 2.95 mV (outer) and 2.53 mV (inner), with the slowest decision at 0.95 ns, and the nominal offsets and decisions at typical, slow_hot and slow_cold moved by at most 0.03 mV and 0.01 ns (`--samples 0`). The earlier cell's sigmas are those of the CI run of commit 9b17e77 and of attempt 3.

On the ladder (`signoff sim signoff/adc.toml comparator_array --corner CORNER --at target=T`, 2026-12-22, schematic, 0.45 um top switch, resolution 0.25 mV):

| Corner | Threshold, target 0 (mV) | Taps, target 0 (mV) | Threshold, target 1 (mV) | Taps, target 1 (mV) | Earlier cell, target 1 (mV) |
|---|---|---|---|---|---|
| typical | -1.75 | 0.31 | -0.25 | 0.52 | 0.25 |
| slow_hot | -1.75 | 0.16 | -0.75 | 0.30 | |
| slow_cold | -2.25 | 0.20 | -2.25 | 0.32 | 3.25 |
| fast_cold | -1.75 | 0.78 | -0.25 | 0.91 | |

The inner comparator at slow_cold moved from -3.25 mV to -2.25 mV. The outer comparator moved from -0.75 mV to -1.75 mV at typical, because its own kick offset, which had cancelled most of the ladder's share, fell from 2.7 mV to 1.6 mV. The tap error at fast_cold for target 1 (0.91 mV) is the thinnest margin of the array rows, because the settle switches' junctions doubled.

With the worst threshold of the stage-1 array (2.25 mV), 3 sigma of 2.95 mV and the worst skew of 0.32 ns at 3.1 mV/ns, a comparator's worst threshold error is 12.1 mV, which leaves 3.5 mV of the 15.6 mV redundancy. At the 0.5 ns skew limit 2.9 mV would be left.

## Auto-zeroed preamplifier

The architecture names an auto-zeroed preamplifier between the capacitors and the latch as the next step. It would divide the latch's offset by its gain and keep the latch's kick off the floating gates and the taps, which removes the kick terms above (the inner offset at slow_cold, the ladder's share at the outer taps and the length term of the input pair). Its price is about 10 uA a comparator (0.56 mW for 47, which brings the converter to about the 1.5 mW design target), a storage capacitor and two switches a side with a phase to zero them, and a new sampling network, because input-offset storage moves the top plates off vcmi and puts the preamplifier's loop into the sampling instant that `sampling-skew.md` matches to xsrp. Attempt 10 meets every row without it, so it was not built. It is the step to take if the sigma must reach 2.8 mV.

The stage-2 case (`signoff sim signoff/adc.toml comparator_array_hold --corner CORNER --at target=T`, 2026-12-22, schematic, 0.52 um top switch) was run at slow_cold and for target 0 at typical. The threshold of stage-2 comparator 13 at slow_cold reads 2.98 mV against the 3.0 mV row (before 2.52 mV), so the outer case in hold has almost no margin left.

| Corner, target | Threshold (mV) | Taps (mV) | Analysis time (s) |
|---|---|---|---|
| slow_cold, 0 | 2.98 | 0.28 | 654 |
| slow_cold, 1 | 2.00 | 0.33 | 646 |
| typical, 0 | 0.96 | 0.75 | 588 |

The hold runs at typical for target 1, at slow_hot and at fast_cold were not made.

## Power of attempt 10 in the converter

In the CI run of commit c6f64ee (clean clone, 2026-12-22) `adc_ramp` read 1.68 mW at typical, 1.30 mW at slow_hot,
0.81 mW at slow_cold and 2.27 mW at fast_cold, against 0.91 mW at typical in the CI run of commit 9b17e77. The limit is
3.0 mW and the design target 1.5 mW, which typical now misses. The estimate of about 0.09 mW for the keepers (1.6 uA a
comparator at typical, from the comparator_offset testbench) and about 0.07 mW for the OTAs' larger second stage does
not explain 0.77 mW, or about 14 uA a comparator. A 1 um by 1 um PMOS with its gate on vss can carry about that much
when the tail sits near 0.8 V during reset, so the keeper's current in the converter is the first suspect. Not yet
measured or mended. The conversion decks also took about 2,100 s of CPU each, twice as long as before.
