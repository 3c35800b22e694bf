# Stage-1 sampling skew

Stage 1 samples its input twice. The MDAC's capacitor arrays track it on their bottom plates through the bootstrapped switches, with their top plates held at vcmi by xsrp and xsrn in `ip/mdac1_core.sp`. The sixteen sub-ADC comparators track it on their 150 fF input capacitors, with their top plates held at vcmi by xtopp and xtopn in `ip/comparator.sp`. Both pairs of top-plate switches open on the falling edge of p1e, and that edge fixes the charge in both paths. Each path therefore holds the input as it was somewhat before p1e falls, earlier by its tracking lag and shifted by where on the falling edge its switch turns off. The difference between the two instants is the skew. With an input slope S it moves every comparator threshold by S times the skew, and that shift has to fit in the stage's redundancy of ±15.6 mV together with offset and kickback. A 1 MHz, 1.0 Vpp differential sine crosses zero at 3.1 V/us, so every nanosecond of skew costs 3.1 mV. The skew must be 0.5 ns at most at every corner.

## Matched sampling networks

The comparator's sampling network is built from the same kind of parts as the MDAC's, so that the two lags follow each other over process, supply, temperature and vcmi:

| Part | MDAC, a side | Comparator, a side |
|---|---|---|
| Sampling capacitance | 3.96 pF (16 units and the dither cell of `cdac1`) | 150 fF |
| Top-plate switch | xsrp, sg13_lv_nmos 8 um by 0.13 um, ng=2 | xtopp, sg13_lv_nmos 0.52 um by 0.13 um |
| Top-plate switch gate | p1e (phse) | p1e (sample) |
| Top plate held at | vcmi | vcmi |
| Input switch | bootstrapped NMOS | CMOS, 6 um NMOS and 12 um PMOS (two fingers), both 0.13 um |

Scaled from xsrp by the capacitance, the comparator's top switch would be 8 um × 150 fF / 3.96 pF = 0.30 um wide. A finger that narrow conducts about a quarter less per width than xsrp's 4 um fingers in the kit's model, so 0.4 um gives the resistance ratio of the capacitances (26.4) at typical. The switch is 0.52 um. The first 0.05 um takes up the lag of the track switches, which the bootstrapped switches of the MDAC do not have, and the rest the gate of the comparator's input pair, which conducts while the plates track (attempt 3). The track switches add about 0.3 ns at slow_cold, where a CMOS switch at 0.6 V conducts worst. They are no wider, because their junctions ride on the bottom plates onto the ladder taps (attempt 2).

Resistance with 1 mV across, the top switches' sources at the vcmi of the bias cell alone and the track switches at 0.6 V (hand runs of the kit's models, 2026-12-21):

| Corner | vcmi (V) | xsrp (ohm) | 0.30 um over xsrp | xtopp over xsrp | Earlier 0.3 um by 0.5 um over xsrp | Track switches (ohm) | Earlier track switches (ohm) |
|---|---|---|---|---|---|---|---|
| typical | 0.357 | 183 | 36.0 | 24.0 | 53.4 | 332 | 3,210 |
| slow_hot | 0.392 | 481 | 43.8 | 27.9 | 47.0 | 662 | 5,630 |
| slow_cold | 0.382 | 604 | 49.9 | 31.3 | 26.6 | 1,350 | 11,000 |
| fast_cold | 0.324 | 104 | 31.9 | 21.8 | 51.0 | 161 | 1,560 |

The earlier 0.5 um long switch varied by a factor of two against xsrp over the corners, and the earlier 1 um and 2 um track switches reached 11 kohm at slow_cold. The present top switch still varies by ±18% against xsrp, because of the narrow finger, and this sets the remaining spread of the skew. Wider fingers in series track xsrp more closely but load p1e far more (see Attempts).

The wider track switches put about 10.5 fF (NMOS) and 17 fF (PMOS) of gate on each side of every comparator, against 1.3 fF and 2.3 fF before (gate charge over vdd at typical). On the 31 comparators of stage 1 and the flash this adds about 0.6 pF to p1 and 0.9 pF to p1b, and the 16 comparators of stage 2 add about half as much to p2 and p2b. In a copy of the testbench at typical (to 965 ns), p1 fell in 0.37 ns, p1b rose in 0.58 ns and p2 rose in 0.46 ns (0.12 V to 1.0 V), and p1 crossed vdd/2 1.27 ns after p1e.

## Testbench

`benches/sampling_skew.sp` contains stage 1 with all sixteen comparators, the ladder, the clock generator, the bias and stage 2 as the MDAC's load. The clock runs at 2 MS/s with 1 ns edges through 50 ohm, the references and vcm come through 2 ohm and ramp with the supply as in `comparator_array_hold`, and the dither bit is held low through 200 ohm. The comparators' own decisions set the DAC code. The fifteen flash comparators are replaced by the gate capacitance of their switches and tails on the phases they share with stage 1 (p1, p1b, p1e, p2, p2b and stb1b). If you resize a switch in `ip/comparator.sp`, scale these capacitors with it. The deck includes `benches/strobe_guide.sp`, which adds time-step breakpoints in the strobe windows, and keeps its largest step at 1 ns.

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

Run one corner with `signoff sim signoff/adc.toml sampling_skew --corner CORNER -j 1 --out build/FOLDER`. A corner takes 180 s to 230 s of ngspice analysis time on shared cores, because the deck carries the whole stage 1 and stage 2 through three conversions (1.71 us).

## Results

Schematic, `signoff sim signoff/adc.toml sampling_skew --corner CORNER -j 1`, run on 2026-12-21 with the present comparator. Instants are in ns against p1e falling.

| Corner | MDAC | xcmp0 | xcmp7 | Skew, xcmp0 | Skew, xcmp7 | `skew_abs_ns` | `code_changes` | Analysis time (s) |
|---|---|---|---|---|---|---|---|---|
| typical | -1.51 | -1.35 | -1.34 | +0.15 | +0.17 | 0.17 | 0 | 221 |
| slow_hot | -3.44 | -3.25 | -3.26 | +0.19 | +0.19 | 0.19 | 0 | 213 |
| slow_cold | -4.10 | -4.39 | -4.41 | -0.29 | -0.31 | 0.31 | 0 | 216 |
| fast_cold | -0.98 | -0.87 | -0.84 | +0.11 | +0.14 | 0.14 | 0 | 184 |

These runs had 8 um and 16 um track switches (attempt 1). The present 6 um and 12 um switches read 0.40 ns at slow_cold and 0.15 ns at typical (attempt 2), and the CI run in the README gives the four corners. The skew was met at every corner with 8 um and 16 um, with 0.19 ns of margin at slow_cold. At a 1 MHz full-scale input it costs at most 1.0 mV of the ±15.6 mV redundancy. The MDAC gains were 7.91 to 7.95 and the comparator gains -0.89 to -0.91.

With the earlier comparator (0.3 um by 0.5 um top switch, 1 um and 2 um track switches) and earlier revisions of the bias cell, the same deck read a skew of -1.31 ns (typical), -2.64 ns (slow_hot), -1.58 ns (slow_cold) and -0.59 ns (fast_cold), with the comparators earlier than the MDAC at every corner. A rerun at typical on 2026-12-21 read -1.30 ns (MDAC -1.24 ns, xcmp0 -2.54 ns, 175 s).

## Attempts

### Attempt 1: comparator's top switch of xsrp's kind

Met and kept. The top switch became 0.45 um by 0.13 um on p1e and the track switches 8 um (NMOS) and 16 um (PMOS), and the flash stand-ins in the testbench were scaled by the ratio of the new to the old gate charge (p1 480 fF, p1b 880 fF, p1e 30 fF). The figures are in Results.

The slow_cold run first stopped at 0.730 us with "Timestep too small" on vrefp, 31 ns after a rising clock edge, where the stage-2 comparators strobe. This is the failure of `reference-decoupling.md`. With `strobe_guide.sp` included it ran through, and the other three corners gave the same figures with and without the guide to within 0.00003 ns.

The sizes came from copies of the deck (`ngspice -b` on a copy of the typical run folder with the corner's models and a changed comparator cell, 2026-12-21, schematic). These copies still had the earlier flash stand-ins and an earlier bias cell, which held vcmi 0.03 V to 0.04 V lower. Skew in ns, signed as `skew_ns`:

| Top switch | Track switches, NMOS and PMOS | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| 0.40 um | 4 um and 8 um | -0.08 | | -0.47 | |
| three 1 um fingers in series | 4 um and 8 um | -0.14 | | stopped on vrefp at 1.48 us | |
| 0.40 um | 10 um and 20 um | +0.03 | -0.03 | -0.22 | +0.05 |
| 0.40 um | 8 um and 16 um | +0.01 | | -0.26 | |
| 0.45 um | 8 um and 16 um | +0.10 | +0.11 | -0.08 | +0.10 |

The stack of 1 um fingers tracks xsrp within ±10% over the corners, but puts about seven times the gate of a single 0.45 um finger on p1e, which one inv_8 drives for the stage-1 MDAC and 31 comparators, so it was not pursued. The wider track switches of the third row gain only 0.04 ns at slow_cold over 8 um and 16 um.

Between those copies and the final runs, the bias cell changed and raised vcmi. The MDAC's instant at slow_cold moved from -1.87 ns to -4.10 ns and the comparators' from -1.96 ns to -4.40 ns, so the two paths moved together within 0.23 ns while the lags more than doubled. With the earlier network a change of this kind moved the skew by the whole difference, because the 0.5 um long switch and the CMOS track switches respond to vcmi and temperature unlike xsrp.

### Attempt 2: narrower track switches

With 8 um and 16 um track switches, `comparator_array` read a tap error of 1.03 mV at fast_cold (target 1) against its 1 mV row, where the earlier cell had read 0.56 mV, because the switches' junctions carry charge from the input to the taps as the bottom plates move. Copies of the project with other track switches, `signoff sim signoff/adc.toml sampling_skew` and `comparator_array --corner fast_cold`, 2026-12-21, schematic cells with the stage-1 core from its extraction:

| Track switches, NMOS and PMOS | Skew, slow_cold (ns) | Skew, typical (ns) | Skew, slow_hot (ns) | Skew, fast_cold (ns) | Taps at fast_cold, target 1 (mV) |
|---|---|---|---|---|---|
| 8 um and 16 um | 0.31 | 0.17 | 0.19 | 0.14 | 1.03 |
| 4 um and 8 um | 0.58 | 0.09 | 0.05 | 0.10 | 0.87 |
| 6 um and 12 um | 0.40 | 0.15 | not run | not run | 0.88 |

The cell keeps 6 um and 12 um, which meets both rows at the corners run. The flash stand-ins of the testbench were scaled to the new gate charge (p1 360 fF, p1b 660 fF).

### Attempt 3: wider top switch for the comparator's input pair

The comparator of `comparator-offset.md` (attempt 10) has a 5 um2 input pair whose tail is held by a keeper, so the pair conducts while the plates track and its gate loads the top plates. The comparator gain fell from about -0.90 to -0.85 (xcmp0) and -0.80 (xcmp7), and with the 0.45 um top switch the comparators sampled 0.55 ns earlier at slow_cold. `sampling_skew` read 0.85 ns at slow_cold (missed) and 0.04 ns at typical. The top switch is now 0.52 um, about 15% wider, as the top-plate capacitance grew. The settle switches, now two 10 um fingers, put twice the gate on p2 and p2b, and the testbench's flash stand-ins on those phases (570 fF each) stand for the earlier 10 um switches.

Runs of `signoff sim signoff/adc.toml sampling_skew --corner CORNER -j 1`, 2026-12-22, schematic cells with the stage-1 core from its extraction, instants in ns against p1e falling:

| Top switch | Corner | MDAC | xcmp0 | xcmp7 | `skew_abs_ns` | `code_changes` | Analysis time (s) |
|---|---|---|---|---|---|---|---|
| 0.45 um | slow_cold | -4.11 | -4.96 | -4.96 | 0.85 | 0 | 409 |
| 0.45 um | typical | -1.50 | -1.47 | -1.47 | 0.04 | 0 | 362 |
| 0.52 um | slow_cold | -4.12 | -4.31 | -4.31 | 0.20 | 0 | 386 |
| 0.52 um | typical | -1.51 | -1.34 | -1.34 | 0.16 | 0 | 369 |
| 0.52 um | slow_hot | -3.46 | -3.14 | -3.14 | 0.32 | 0 | 321 |
| 0.52 um | fast_cold | -0.97 | -0.86 | -0.86 | 0.11 | 0 | 336 |

The skew is met at every corner with at least 0.18 ns of margin (slow_hot). The flash stand-ins of the testbench on p2 and p2b should be about 1,140 fF each for the two-finger settle switches. They act only in phase 2, after the sampling instant, so they were left as they are for these runs.

## What set the skew of the earlier comparator

The earlier comparator's top switch (0.3 um by 0.5 um) was sized to an assumed MDAC top-plate time constant of 1.4 ns, but the MDAC's top plates track with only 0.72 ns at typical. A copy of the deck read the top plates 3 ns before the sampling edge of both ramps, where half the difference between the ramps is the lag voltage, and divided it by the slope:

| Corner | Comparator top plates, R C (ns) | MDAC top plates, R C (ns) |
|---|---|---|
| typical | 1.49 | 0.72 |
| slow_hot | 3.76 | 2.05 |
| slow_cold | 2.90 | 2.99 |

The MDAC's instants imply that its lag referred to the input is about 1.3 times its R C, because its top plates also carry Cf and the OTA's input, and its bootstrapped switches add about 0.05 ns. The comparator's lag referred to the input is its R C divided by the plate's gain to the gates (0.90), and its bottom plates followed the pins through 1 kohm track switches, which added about 0.6 ns at typical. The 0.5 um long switch slowed most at slow_hot, xsrp at slow_cold, where the track switches were slowest too. These lags come from hand runs of the copy on 2026-12-21 with the earlier bias cell, and fast_cold was not broken down.

## Accuracy

Copies of the typical run with an earlier comparator (the 0.5 um long top switch and track and settle switches twice as wide as in the earlier cell above), with a ramp of 6.2 V/us crossing +5 mV at the clock's falling edge and -20 mV held, 2026-12-21:

| Copy | Skew, xcmp0 (ns) | Skew, xcmp7 (ns) | Analysis time (s) |
|---|---|---|---|
| as the deck then (trtol 7, largest step 2 ns) | -1.032 | -1.046 | about 260 |
| trtol 1, largest step 1 ns | -1.032 | -1.047 | 522 |
| the whole converter (`ip/adc.sp`), flash included | -1.030 | -1.045 | 431 |
| two more conversions before conversion 0 | -1.046 | -1.046 | 474 |

The time step, the flash's stand-in load and the slope each moved the skew by 0.03 ns at most. The held conversion at 450 ns reads xcmp0 0.17 mV away from the same input a microsecond later, which moves its instant by about 0.02 ns. With a largest step of 2 ns, typical stopped with a too small time step on vrefp just before a stage-1 strobe, so the deck uses 1 ns.
