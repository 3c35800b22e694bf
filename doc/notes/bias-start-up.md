# Bias start-up

## What failed

Without its start-up circuit, the constant-gm core still started on every supply ramp. The testbench could not show that the start-up circuit works, because a broken one would pass.

## Cause

Subthreshold leakage of the PMOS mirror feeds vbn, and at very low current the degeneration resistor is negligible, so the loop gain is about K = 4. The zero-current state was therefore unstable in the models.

## Fix

A long NMOS (0.15 um / 10 um, gate at vdd) drains about 1 uA from vbn. Below that current the core cannot regenerate, so the zero state is stable and only the start-up device (xstartkick) leaves it. With xstartkick removed, ib1 stays at 3 nA after a 1 ms ramp and the testbench prints 1000 us.

The start-up senses current, not voltage. Its pull-up (about 1 uA) loses only when the copy of xcore1 carries more, so the kick stops after the loop gain has taken over.

The currents come from `signoff sim signoff/adc.toml bias_startup --at ramp_us=1,1000` runs on 2026-12-20.

## Core in fingers of the reference width

### What failed

xcore2 and xcmfeed were single 16 um fingers, while every other device of the design keeps its fingers at 10 um or less, because the kit's model does not scale a single finger linearly with its width. Redrawn as four 4 um fingers (ng=4, the width of xcore1 and xcorep1), the core came up at slow_cold with ib1 at 2.44 uA against 5.89 uA before, and `bias_startup` printed 30 us there (the bench calls any current under 5 uA a core that never started).

### Cause

At l = 2 um, one 16 um NMOS finger carries 40% more current than four 4 um fingers at the same bias (108 uA against 77 uA at 0.5 V gate and drain, ss, -40 C, an operating point of the devices alone). The core had therefore run at an effective K of about 5.6 rather than 4, plus a threshold difference between the wide and the narrow fingers that acts like an extra voltage across the degeneration resistor. At slow_cold the core sits in weak inversion, where its current is about n Vt ln(K) / R, and K = 4 with 14 kohm gives too little. At K = 6 and K = 4 with a weaker start-up pull-up, the core also settled in a low state of 1.1 to 2.6 uA at slow_cold.

### Fix

xcore2 is eight 4 um fingers (K = 8), rdeg is 12.4 kohm (l = 24 um), the start-up pull-up is shorter (l = 5 um) so the kick holds until the core has left its low state, and xcmfeed is three 4 um fingers so that vcmi stays where it was. Every device of the cell now has fingers of its reference width.

| Corner | ib1 before (uA) | ib1 now (uA) | vcmi before (V) | vcmi now (V) | settle_us now |
|---|---|---|---|---|---|
| typical | 10.89 | 13.26 | 0.358 | 0.355 | 0 |
| slow_hot | 12.50 | 15.80 | 0.388 | 0.389 | 0 |
| slow_cold | 5.89 | 5.61 | 0.393 | 0.379 | 0 |
| fast_cold | 8.75 | 10.15 | 0.328 | 0.322 | 0 |

Schematic, `signoff sim signoff/adc.toml bias_startup --corner typical,slow_hot,slow_cold,fast_cold` on 2026-12-21 (both ramps settle in 0 us at every corner); the figures before come from hand runs of the same deck with the earlier cell. The OTAs now get 16% to 26% more current except at slow_cold. `ota_loop` on the schematic read 66.4 deg for stage 1 at slow_cold (67.1 before) and at least 72.8 deg at the other corners, with the stage-2 and common-mode loops at least 76.4 and 97.0 deg. The planted start-up fault (`bias_startup_open.patch`, its context renewed for the new cell) still leaves the current out of its band at typical, slow_cold and fast_cold.

The benches that read vcmi and the OTA currents at slow_cold moved as follows between the CI run of commit d2b69dc (earlier cell, stage-1 core from its schematic) and the signoff run of 2026-12-22 on commit 45fc0bb (this cell, stage-1 core from its extraction, and the DAC and comparator changes of that day, so the bias cell is not their only cause): stage-1 phase margin 67.1 to 60.3 deg, `mdac1_settling` 0.0089 to 0.117 mV, noise 77.0 to 77.3 uVrms. A run that changes the bias cell alone against these was not made.
