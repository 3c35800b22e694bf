# First-stage common mode leaking away at ff_hot_low

In the hold phase both CMFB loops of the OTA run from charge that the reset left on their sense nodes (`ota-first-stage-cm.md`, `ota-output-cm.md`). Any current into those nodes moves the held common mode for as long as the hold lasts.

## Failure

`settling_error` was 0.253 mV against 0.24 mV at the crossing ff_hot_low (ff, 1.08 V, 105 C) in `make crossings` of 2026-12-22 on commit 45fc0bb. The figure was reproduced on the extracted core with `signoff sim benches/crossings.toml mdac1_settling --corner ff_hot_low -j 1` (2026-12-22): the residue was 0.49273 V at the end of the normal hold and 0.49070 V at the end of the 2.5 us hold, so error_mv = 0.253. Every corner and the two other crossings met the row.

## Cause

A copy of that deck ran the long hold alone and saved the core's nodes (ngspice by hand, extraction, 2026-12-22). Its residue at the instant where the normal hold ends (0.49276 V) is within 0.03 mV of the normal run's, so the two instants that the bench compares can be read from one run:

| Node (V) | 1.25 us, end of the normal hold | 3.50 us, end of the long hold |
|---|---|---|
| residue, outp1 - outn1 | 0.49276 | 0.49073 |
| output common mode | 0.5774 | 0.5599 |
| summing nodes, topp - topn | -0.00117 | -0.00134 |
| summing nodes, common mode | 0.3208 | 0.3191 |
| vcmi | 0.3243 | 0.3240 |
| first-stage outputs, o1a - o1b | -0.0345 | -0.0355 |
| first-stage common mode | 0.4787 | 0.4920 |
| cm1, sink gates | 0.4640 | 0.4638 |
| cmsense | 0.5906 | 0.5824 |
| vb6 | 0.6007 | 0.6008 |
| tail | 0.7302 | 0.7290 |

The residue had settled by 1.1 us and then fell steadily, by about 0.9 mV per microsecond, so the bench's settled value was itself moving. The summing nodes follow the output common mode through Cf, and vcmi stays put, so the summing-node reset switches (xsrp, xsrn) see only 3 mV across them. The first-stage common mode, on the other hand, rose by 13 mV. It raised the current of the NMOS drivers, the output CMFB could only partly follow, and the output common mode fell by 17.5 mV, taking outn from 0.33 V to 0.31 V. The OTA's gain at this swing is low (0.49 V out for 1.2 mV between the summing nodes, about 52 dB), and it fell further as outn sank, so the summing nodes parted by another 0.17 mV and the residue fell by 2 mV.

The leakage of each device on the held nodes was found with a deck of single devices at the same voltages (ff, 105 C, ngspice by hand, 2026-12-22):

| Device | Node | Current |
|---|---|---|
| xm3a, xm3b, gate tunnelling of a 10 um by 4 um sink | out of cm1 | 0.37 nA each |
| xm6p, xm6n, gate tunnelling | into cmgate | 0.23 nA each |
| xm1, xm2, gate tunnelling of the input pair | into the summing node | 0.15 nA each |
| xsrp, summing-node reset, 3 mV across | into the summing node | 1.5 pA |
| xsr1a, xsr1b, first-stage sense switches | cm1s | 0.3 pA |

The first-stage loop holds cm1 nearly still, so the 0.74 nA that the sinks' gates draw is taken from the 2 x 50 fF sense caps. That predicts 7 mV a microsecond of first-stage drift, near the 6 mV seen. The switches leak a thousand times less. A current source of 0.75 nA into cm1 in the same copy cut error_mv to 0.0039 mV, which confirms the sinks' gate current as the cause.

## Fix

The first-stage sense caps (xcs1a, xcs1b) are 100 fF instead of 50 fF, drawn 8.16 um square. The sinks keep their 40 um2 of gate, which the offset needs (`ota-offset.md`). In the probe copy, 150 fF gave 0.054 mV and 100 fF, with the loop changes of `ota-loop-margin.md`, gave 0.094 mV. The larger caps load the first-stage outputs, and the loop changes of that note recover the margin.

In the converter the hold lasts 250 ns, so the drift moves a residue by about a tenth of what the bench's 2.5 us hold shows.

## Runs

`signoff run signoff/mdac1_core.toml -j 2` for the corners (it ended SIGNOFF PASS) and `signoff sim benches/crossings.toml mdac1_settling --corner CROSSING -j 1` for the crossings, on the extracted core with the other cells from their schematics, 2026-12-22. The figures before the change come from the crossings run of commit 45fc0bb and, for the corners, from `dac-switch-timing.md`. The limit is 0.24 mV.

| Corner | error_mv before | error_mv after | output_cm_v after |
|---|---|---|---|
| typical | 0.0039 | 0.0023 | 0.594 |
| slow_hot | 0.0037 | 0.0019 | 0.577 |
| slow_cold | 0.1357 | 0.0306 | 0.582 |
| fast_cold | 0.0055 | 0.0032 | 0.599 |
| ff_hot_low | 0.253 | 0.0911 | 0.582 |
| ss_passives_best | 0.0128 | 0.0046 | 0.563 |
| ff_passives_worst | 0.0040 | 0.0027 | 0.602 |

The drop at slow_cold came with the higher phase margin of `ota-loop-margin.md`, although its waveform was not examined. ff_hot_low stays the worst case.
