# Stage-1 sampling skew

Stage 1 samples its input twice. The MDAC's capacitor arrays track it on their bottom plates through the bootstrapped switches, with their top plates held at vcmi by xsrp and xsrn in `ip/mdac1_core.sp`. The sixteen sub-ADC comparators track it on their 150 fF input capacitors, with their top plates held at vcmi by xtopp and xtopn in `ip/comparator.sp`. Both pairs of top-plate switches open on the falling edge of p1e, and that edge fixes the charge in both paths. Each path therefore holds the input as it was somewhat before p1e falls, earlier by its top plate's tracking lag and shifted by where on the falling edge its switch turns off. The difference between the two instants is the skew. With an input slope S it moves every comparator threshold by S times the skew, and that shift has to fit in the stage's redundancy of ±15.6 mV together with offset and kickback. A 1 MHz, 1.0 Vpp differential sine crosses zero at 3.1 V/us, so every nanosecond of skew costs 3.1 mV. The design aims at 0.5 ns at most.

## Testbench

`benches/sampling_skew.sp` contains stage 1 with all sixteen comparators, the ladder, the clock generator, the bias and stage 2 as the MDAC's load. The clock runs at 2 MS/s with 1 ns edges through 50 ohm, the references and vcm come through 2 ohm and ramp with the supply as in `comparator_array_hold`, and the dither bit is held low through 200 ohm. The comparators' own decisions set the DAC code. The fifteen flash comparators are replaced by the gate capacitance of their switches and tails on the phases they share with stage 1 (p1, p1b, p1e, p2, p2b and stb1b).

The differential input reaches each side through 50 ohm around vcm. It is set anew in phase 2 of the preceding conversion, while the input switches are open:

| Conversion | Stage 1 samples at | Input while phase 1 tracks |
|---|---|---|
| 0 | 450 ns | -15 mV, held |
| 1 | 950 ns | ramp up at 3.1 V/us, crossing 0 V 2 ns before the clock's falling edge |
| 2 | 1450 ns | ramp down, the mirror of conversion 1 |

Each ramp starts 40 ns before its crossing, so the tracking networks reach their steady lag at every corner, and continues 8 ns past it, beyond the opening of every switch.

The MDAC is read as its differential residue when p2e falls at the end of the hold phase. A comparator is read as `v(xstage1.xcmpN.gatep) - v(xstage1.xcmpN.gaten)` 1 ns before the stage-1 strobe, once its bottom plates have settled on the taps and before the latch kicks the gates. The bench reads xcmp0 (outer taps t1 and t31) and xcmp7 (inner taps t15 and t17). For each path, the mean of the two ramp readings stands for a held input at the crossing level, so the gain G is that mean less the held reading, divided by 15 mV. The instant against the crossing is the difference of the two ramp readings divided by 2 S G. Taking the difference of opposite ramps cancels each path's offset and the charge its switches inject as they open.

| Figure | Meaning |
|---|---|
| `mdac_instant_ns` | MDAC sampling instant against p1e falling through vdd/2, negative before the edge |
| `outer_instant_ns`, `inner_instant_ns` | the same for xcmp0 and xcmp7 |
| `skew_outer_ns`, `skew_inner_ns` | comparator instant minus MDAC instant |
| `skew_ns` | the larger of the two in magnitude, signed |
| `skew_abs_ns` | magnitude of `skew_ns` |
| `mdac_gain`, `outer_gain`, `inner_gain` | gain of each reading from the differential input |
| `code_changes` | decisions of xcmp7 and xcmp8 that differ from those of conversion 0 |

`code_changes` has to read 0. The ramps are valid only if all three conversions amplify with one code, and the 2 ns lead and the slope keep the input at every sampling instant within 9 mV of 0 V at every corner, far from the thresholds at ±31.25 mV. If you change the timing or the clock generator, check this figure and the MDAC gain (about 7.9) first.

A corner takes 250 s to 320 s of ngspice analysis time on shared cores, because the deck carries the whole stage 1 and stage 2 through three conversions (1.71 us) with a largest step of 1 ns.

## Results

Schematic, `signoff sim` with a configuration that includes `signoff/adc.toml` and adds this bench, `--corner typical`, `slow_hot`, `slow_cold` and `fast_cold`, run on 2026-12-21. Instants are in ns against p1e falling.

| Corner | MDAC | xcmp0 | xcmp7 | Skew, xcmp0 | Skew, xcmp7 | `skew_abs_ns` | Analysis time (s) |
|---|---|---|---|---|---|---|---|
| typical | -1.37 | -2.67 | -2.67 | -1.30 | -1.31 | 1.31 | 294 |
| slow_hot | -3.17 | -5.78 | -5.81 | -2.61 | -2.64 | 2.64 | 248 |
| slow_cold | -4.39 | -5.94 | -5.97 | -1.55 | -1.58 | 1.58 | 318 |
| fast_cold | -0.85 | -1.44 | -1.44 | -0.59 | -0.58 | 0.59 | 260 |

The comparators sample before the MDAC at every corner, and the skew misses 0.5 ns at all four. At a 1 MHz full-scale input it costs from 1.8 mV (fast_cold) to 8.2 mV (slow_hot) of the ±15.6 mV redundancy. The outer and inner comparators agree within 0.04 ns, so the taps and their settle switches play no part.

## What sets the skew

Each path tracks the input with a lag and holds it when its top-plate switch opens, close to the time p1e falls through vdd/2 in both. The skew is therefore the difference of the two tracking lags. A copy of the deck reads the top plates 3 ns before the sampling edge of both ramps, where half the difference between the ramps is the lag voltage, and divides it by the slope:

| Corner | Comparator top plates, R C (ns) | MDAC top plates, R C (ns) |
|---|---|---|
| typical | 1.49 | 0.72 |
| slow_hot | 3.76 | 2.05 |
| slow_cold | 2.90 | 2.99 |

The comparator's top plates track with the designed 1.49 ns at typical, but the MDAC's track with only 0.72 ns (2.23 mV of lag against the 3.84 pF array), about half the 1.4 ns that `mdac1_core.sp` gives for them. The MDAC's instants imply that its lag referred to the input is about 1.3 times its R C, because its top plates also carry Cf and the OTA's input, and its bootstrapped switches add about 0.05 ns. The comparator's lag referred to the input is its R C divided by the plate's gain to the gates (0.90), 1.66 ns at typical, and its bottom plates follow the pins through the 1 kohm track switches. The instants imply about 0.6 ns for that at typical, more than the MDAC's bootstrapped switches by an order of magnitude. The two top-plate switches also scale differently over the corners. The comparator's 0.3 um by 0.5 um device slows most at slow_hot, the MDAC's 8 um by 0.13 um device at slow_cold, where the comparator's track switches are slowest too.

These lags come from hand runs of the copy (`ngspice -b` in its run folder) on 2026-12-21, made while the comparator cell had track and settle switches twice as wide as now, which does not change the top plates' lag. Its instants matched the deck's with that cell to the last digit. fast_cold was not broken down.

## Accuracy

Copies of the typical run with that wider-switch comparator, with an earlier ramp of 6.2 V/us crossing +5 mV at the clock's falling edge and -20 mV held, 2026-12-21:

| Copy | Skew, xcmp0 (ns) | Skew, xcmp7 (ns) | Analysis time (s) |
|---|---|---|---|
| as the deck then (trtol 7, largest step 2 ns) | -1.032 | -1.046 | about 260 |
| trtol 1, largest step 1 ns | -1.032 | -1.047 | 522 |
| the whole converter (`ip/adc.sp`), flash included | -1.030 | -1.045 | 431 |
| two more conversions before conversion 0 | -1.046 | -1.046 | 474 |

The time step, the flash's stand-in load and the slope each moved the skew by 0.03 ns at most. The held conversion at 450 ns reads xcmp0 0.17 mV away from the same input a microsecond later, which moves its instant by about 0.02 ns. A first version of the deck with the present comparator (the whole converter, ±15 mV held and ramps through 0 V at 6.2 V/us) put both comparators at -2.67 ns at typical, as the table above does. With a largest step of 2 ns and the present comparator, typical stopped with a too small time step on vrefp just before the stage-1 strobe of conversion 1, so the deck uses 1 ns.
