# Stage-1 loop margin at slow_cold

The stage-1 differential loop is a two-stage Miller OTA closed through the capacitor array, loaded by stage 2's sampling network and the sixteen stage-2 comparators. Its phase margin is lowest at slow_cold, where the second stage carries the least current.

## Failure

On the extracted core, `ota_loop` gave a stage-1 phase margin of 60.3 deg at slow_cold, with the crossover at 5.53 MHz, against the 60 deg limit (`signoff sim signoff/adc.toml ota_loop --corner slow_cold -j 1`, 2026-12-22).

## Cause

The loop-gain phase at slow_cold falls from -95 deg at 1 MHz to -120 deg at the crossover and -135 deg at 17 MHz, where it flattens until 60 MHz. The second pole, the drivers' transconductance over the output load, therefore sits close to the crossover, and the left half-plane zero of the 10 kohm nulling resistor with the 0.4 pF Miller capacitor lies near 40 MHz, too far up to help there.

## Attempts

Each variant was made by editing the extracted core's netlist in a copy of the `ota_loop` deck at slow_cold and running its operating point and the two stage-1 differential analyses (ngspice by hand, 2026-12-22). The figures are on the extraction.

| Variant | Phase margin (deg) | Crossover (MHz) |
|---|---|---|
| as drawn | 60.3 | 5.53 |
| nulling resistor 16 kohm | 64.2 | 5.63 |
| nulling resistor 21 kohm | 67.5 | 5.79 |
| Miller capacitors 0.49 pF | 65.4 | 4.90 |
| second stage with 7 fingers | 63.3 | 5.74 |
| second stage with 8 fingers | 65.8 | 5.93 |
| first-stage sense caps 150 fF | 57.0 | 5.32 |
| sense caps 100 fF, nulling resistor 21 kohm | 65.3 | 5.67 |
| sense caps 100 fF, nulling resistor 18 kohm, 7 fingers | 67.1 | 5.86 |

The larger Miller capacitors were rejected because they slow the loop, and a large resistor alone moves the zero toward the crossover. The first-stage sense caps must grow to 100 fF for the settling at ff_hot_low (`ota-cmfb-leakage.md`), which costs about 2 deg here. The last variant was chosen. With 100 fF sense caps, a 26 kohm resistor alone and a 16 kohm one with eight fingers found no operating point in the same deck, which led to the nodeset below.

## Fix

The OTA (`ip/ota.sp`, drawn in `layout/mdac1_core.py`) now has:

| Device | Before | After |
|---|---|---|
| xrzp, xrzn | rppd 1 um by 38 um, 9.8 kohm | rppd 0.5 um by 35 um, 17.9 kohm (typical) |
| xm5p, xm5n | 6 fingers of 2.26 um | 7 fingers of 2.26 um |
| xm6p, xm6n | 6 fingers of 8 um | 7 fingers of 8 um |
| xcs1a, xcs1b | 50 fF | 100 fF |

The zero moves to about 22 MHz. The narrow resistor has the same squares as a 1 um by 70 um one, with a quarter of its area to the substrate. The replica keeps one finger of each device, so it is now a seventh of an output branch. The second stage draws about 14 uA more a side at typical (see the runs below).

Stage 2 uses the same OTA. With the new sizes, the operating point of `ota_loop` failed at slow_cold in gmin stepping with a singular matrix at `xs1.xota.zp`, and source stepping and the transient operating point did not finish. The bench now gives the far ends of the nulling resistors (zp, zn) a nodeset at the first-stage level for each of the three OTAs. With it the operating point converges in about 5 s.

## Runs

`signoff sim signoff/adc.toml ota_loop --corner CORNER -j 1` for the corners and `signoff sim benches/crossings.toml ota_loop --corner CROSSING -j 1` for the crossings, on the extracted core with the other cells from their schematics, 2026-12-22:

| Corner | stage1_pm_deg | stage1_cm_pm_deg | stage2_pm_deg | stage2_cm_pm_deg | Stage-1 crossover (MHz) |
|---|---|---|---|---|---|
| typical | 76.3 | 105.2 | 89.6 | 106.7 | 11.08 |
| slow_hot | 79.2 | 104.4 | 91.1 | 106.6 | 8.97 |
| slow_cold | 66.5 | 108.1 | 80.2 | 109.6 | 5.83 |
| fast_cold | 73.0 | 104.1 | 87.1 | 105.1 | 12.20 |
| ff_hot_low | 81.5 | 108.7 | 93.1 | 110.0 | 11.26 |
| ss_passives_best | 76.3 | 93.7 | 88.7 | 97.7 | 11.27 |
| ff_passives_worst | 77.9 | 109.0 | 91.5 | 110.6 | 10.68 |

With the planted fault `tests/faults/ota_nulling_bypassed.patch` applied to a copy of the project and `make layout` run there, the same command at slow_cold gives 54.0 deg, so the fault still fails `stability_stage1`.

The noise testbench (`signoff sim signoff/adc.toml noise --corner CORNER -j 1`, and `benches/crossings.toml` for the crossings, 2026-12-22) gives the input-referred noise below. It is 0.5 uV to 3.3 uV above the CI figures of `noise-operating-point.md` (commit dce0e88), and well inside the 150 uV of `input_noise`. How much of the rise comes from the larger nulling resistor and how much from other cells changed since was not separated.

| Corner | input_uvrms | ota_uvrms |
|---|---|---|
| typical | 94.9 | 78.2 |
| slow_hot | 101.7 | 81.8 |
| slow_cold | 77.5 | 61.3 |
| fast_cold | 86.7 | 72.6 |
| ff_hot_low | 104.8 | 85.7 |
| ss_passives_best | 107.4 | 88.8 |
| ff_passives_worst | 82.4 | 67.3 |

`adc_ramp`, which gives the `power` row, was not run, because it runs three ngspice processes for more than an hour. An operating point of the `ota_loop` deck at typical draws 86 uA more from the supply with the new OTA than with the old one (0.972 mA against 0.886 mA, three OTAs), and the second-stage driver carries 99.5 uA against 85.3 uA. For the two OTAs of the converter that is about 70 uW, on top of the 0.80 mW that `adc_ramp` gave on the extracted core (`mdac1-core-layout.md`), against the 3 mW limit.
