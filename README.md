# pawl-gain

pawl-gain is a 10-bit, 2 MS/s pipelined ADC hard macro on IHP SG13G2 (sg13_lv devices) for motor-drive and
current-sense chips. It converts a 1.0 Vpp differential input from a 1.08 V to 1.32 V supply over -40 C to 105 C.
Stage 1 resolves 17 levels with an interstage gain of 8 and adds a pseudorandom dither of a quarter DAC step through
a half-unit capacitor pair, so that a correlator in the calibration logic can measure and correct the stage-1 gain
in the background. Stage 2 repeats the stage without dither, and a 4-bit flash ends the pipeline.

```
 vinp,vinn -+-[bootstrap]-[MDAC1 x8]--+-[bootstrap]-[MDAC2 x8]--+-[flash, 15 comparators]-- d3[14:0]
            +-[16 comparators]- d1    +-[16 comparators]- d2    |
                      dither r --> half-unit pair, latched in phi1
   vrefp,vrefn -[rsil ladder, 31 taps]-> all 47 comparators      |
   clk -[clock phases]   [constant-gm bias, vcmi]                v
                 d1, d2, d3 -> calibration logic (PRBS, correlator, correction) -> code[11:0], gain
```

## Results

The figures come from the CI run of 2026-12-22 on commit 64ab11d (`.ci/run` on a clean clone, which runs `signoff run`
on `signoff/adc.toml` and `signoff/mdac1_core.toml`; the commits after it change documents only), unless a row names another run. Every bench that holds the stage-1 core
(`mdac1_core`: the OTA with its CMFB, both `cdac1` arrays and the reset switches) simulates its capacitance-only
extraction, and the other cells their hand-written netlists on transistors (sg13_lv devices, the kit's capacitors and
resistors, junction areas and estimated wire loads). The source column says which of the two a row rests on. A figure is
the worst over the four corners unless a corner is named. Noise is an estimate from `.noise`, because ngspice has no
periodic noise analysis. The model and the calibration logic are not built yet, so no figure comes from them.

| Row | Limit | Figure | Margin | Source | Status |
|---|---|---|---|---|---|
| Whole converter at typical, 12 conversions, corrected (`convert_typical`) | at most 1.5 LSB | 0.45 LSB (uncorrected 0.84) | 1.05 LSB | extracted core | met |
| Power at typical, 2 MS/s (`power`) | at most 3.0 mW | 0.91 mW | 2.09 mW | extracted core | met |
| Whole converter at every corner (`linearity`) | at most 1.5 LSB | 0.56 LSB (slow_cold); 0.45 typical, 0.45 slow_hot, 0.53 fast_cold | 0.94 LSB | extracted core | met |
| Stage-1 settling error, input-referred, DAC driven as in the converter (`settling_error`) | at most 0.24 mV | 0.117 mV (slow_cold); at most 0.006 mV at the other corners | 0.12 mV | extracted core, both configurations | met |
| Comparator offset sigma, 30 samples, outer taps (`comparator_offset`) | at most 4.0 mV | 3.77 mV (fast_cold) | 0.23 mV | schematic | met |
| Comparator offset sigma, 30 samples, inner taps (project row) | at most 4.0 mV | 2.69 mV (fast_cold) | 1.31 mV | schematic | met |
| Comparator decision for 1 mV, outer and inner taps (project rows) | at most 3.0 ns | 2.74 and 2.76 ns (slow_hot) | 0.24 ns | schematic | met |
| Comparator array, threshold error of the outer and an inner stage-1 comparator (project row) | at most 3.0 mV | 3.25 mV (slow_cold, inner); 1.75 mV at slow_hot | -0.25 mV | schematic | open, met at three corners |
| Comparator array, ladder tap error at the stage-1 strobe (project row) | at most 1.0 mV | 0.87 mV (fast_cold) | 0.13 mV | schematic | met |
| Comparator array in hold, threshold error of two stage-2 comparators (project row) | at most 3.0 mV | 2.81 mV (slow_cold, comparator 8) | 0.19 mV | extracted core | met |
| Comparator array in hold, ladder tap error at the stage-2 strobe (project row) | at most 1.0 mV | 0.78 mV (fast_cold) | 0.22 mV | extracted core | met |
| Sampling instant of the stage-1 comparators against the MDAC's (project row) | at most 0.5 ns | 0.40 ns (slow_cold); 0.13 to 0.15 ns at the other corners | 0.10 ns | extracted core | met |
| Strobe delay after its phase (project rows) | 10 to 25 ns | 10.9 ns (fast_cold) to 23.0 ns (slow_hot) | 0.9 and 2.0 ns | schematic | met |
| Dither step, r toggling against r held, four conversions of each (project row) | at most 0.05% | 0.0034% (slow_cold) | 0.047% | extracted core | met |
| Phase margin, stage 1, differential and common mode | at least 60 and 45 deg | 60.3 deg (slow_cold) and 96.0 deg (slow_hot) | 0.3 and 51.0 deg | extracted core | met |
| Phase margin, stage 2, differential and common mode | at least 60 and 45 deg | 74.2 deg (slow_cold) and 97.4 deg (slow_hot) | 14.2 and 52.4 deg | schematic, loaded by the extracted core | met |
| Bias start-up after supply ramps of 1 us and 1 ms | at most 10 us | 0 us (in band before the ramp ends) | 10 us | schematic | met |
| Input-referred noise, stretch (`input_noise`), estimate | at most 150 uVrms | 99.2 uVrms (slow_hot) | 50.8 uVrms | extracted core | printed |
| SNDR, SFDR, gain estimate, model gain | see `signoff/adc.limits.toml` | not measured | | | model not built |
| Calibration logic bench and flow | see `signoff/adc.limits.toml` | not measured | | | logic not built |

`signoff/mdac1_core.toml` passed whole in the same run: DRC clean, LVS of 115 devices and 47 ports, 2,462 fF of
extracted wiring, `settling_error` 0.117 mV at slow_cold on the extraction, and the open-plate fault caught by LVS. The
whole converter converts at every corner with the PRBS from co-simulation. Its stage-1 gain comes from a gain deck of
ten conversions at +10 mV, whose eight counted conversions take each triple of previous, own and next r once, so that
the dither step compares four conversions of each kind (`doc/notes/dither-step.md`). The converter decks also read
their own residues as p2e falls and fit the input, DAC and dither gains to them (`gain_input`, `gain_dac`,
`gain_dither_converter`, printed, gating nothing): at typical 0.9908, 0.9886 and 0.9933, with 0.64 mV rms left.

One row is open. The inner stage-1 comparator misses by 0.25 mV at slow_cold, where the cell alone is about 3 mV off at
the inner taps because its settle switches barely conduct near 0.6 V. Three further attempts on the cell moved the outer
comparator instead (`doc/notes/comparator-offset.md`). The stage-1 phase margin has 0.3 deg left at slow_cold on the
extraction with the present comparator load, and the crossing runs (`doc/crossings.md`, make crossings of 2026-12-22
on commit 45fc0bb) meet every row except `settling_error` at ff_hot_low (0.253 mV), which is listed in
`signoff/pending`.

The whole of `.ci/run` took 50 minutes on 8 cores (73 minutes for commit d2b69dc), and it prints each bench's ngspice
analysis time: 31,358 s in all (75,000 s before). `adc_ramp` took 2,658 to 2,956 s of CPU a corner by its own accounting
(`cpu_s`: about 590 s for the gain deck and 1,040 to 1,200 s for each converter deck), against a budget of 4,000 s. The
array benches read 308 to 345 s (`comparator_array`) and 542 to 736 s (`comparator_array_hold`) of analysis time a run,
over the budget of 300 s. That time counts elapsed seconds on shared cores, and a run alone on an idle core takes 115 to
140 s and 360 to 430 s (`doc/notes/comparator-array-cpu.md`). The drawn core is 277.4 um by 190.1 um (52,720 um2) with 2,462 fF of extracted wiring capacitance.

## Getting started

You need the machine's tools: ngspice 45 with the Icarus co-simulation library, Icarus Verilog, KLayout with its Python
API, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Two commands do all the set-up on a fresh machine and run
the work:

| Command | What it does |
|---|---|
| `make convert` | Installs the Python packages, builds the co-simulated PRBS and runs the whole converter at the typical corner (`adc_ramp`) |
| `make check` | The test command: installs and builds as above, draws the stage-1 core, runs the pytest cases, then `signoff run` on every configuration in `signoff/` |
| `make layout` | Draws the stage-1 core (`build/gds/mdac1_core.gds`) and writes its LVS netlist; `make layout-png` redraws `doc/mdac1_core.png` |
| `make -j8 crossings` | Outside CI: each block's shortest bench at the three crossings of `benches/crossings.toml`, written to `doc/crossings.md` |

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

While you design, run one bench at one corner:

```
signoff sim signoff/adc.toml comparator_offset --corner typical --out build/sim
```

## Interface

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | Differential input, 0.35 V to 0.85 V each around vcm |
| vrefp, vrefn, vcm | in | 0.85 V, 0.35 V and 0.60 V from the chip's reference, low impedance |
| clk | in | 2 MHz clock, high for phi1, when stage 1 samples |
| dither | in | PRBS bit r, launched on the rising clk edge |
| d1[15:0], d2[15:0] | out | Thermometer codes of stages 1 and 2, held by the comparators' SR latches |
| d3[14:0] | out | Flash thermometer code |
| vdd, vss | supply | 1.08 V to 1.32 V |

The logic captures d1 and d3 on the rising clk edge and d2 on the falling edge. d3 of a conversion arrives one clock
cycle after its d1 and d2. The corrected code is `64 k1 + B / gain + 16 r`, where k1 is the number of ones in d1 less 8,
B = 8 k2 + f - 7.5 is the back-end code from the stage-2 count k2 (ones less 8) and the flash count f, and r is +1 or -1.

## Comparators

All 47 comparators are one cell, `ip/comparator.sp`. A 150 fF capacitor a side tracks the comparator's input through a
transmission gate while its top plate is held at vcmi. The early phase opens the top plates at the instant when the
MDAC that the comparators feed samples, through a switch of the same device and length as the MDAC's own top-plate
switch, scaled to the capacitance, so that the two sampling instants follow each other over the corners
(`doc/notes/sampling-skew.md`). The bottom plates then move to the cell's two ladder taps, and a PMOS-input
StrongARM compares the two top plates once the taps have settled. The node that drives a comparator therefore sees only
a fixed capacitor, and the latch always works at the same common mode. An SR latch holds each decision until the next
strobe.

| Comparators | Track | Sample | Settle on the taps | Strobe |
|---|---|---|---|---|
| Stage 1 (16) and flash (15) | p1 | p1e falls | p2 | stb1b falls 11 to 23 ns after p2 rises |
| Stage 2 (16) | p2 | p2e falls | p1 | stb2b falls 11 to 23 ns after p1 rises |

The strobe delay is a ramp of rsil and rppd into cap_cmim in `clockgen`, so it follows the ladder's settling over the
corners. The ladder (`ip/ladder.sp`) has 32 rsil segments of 50 ohm and 2 pF of cap_cmim on every tap, so the charge
that the arriving and leaving bottom plates leave on a tap is small by the strobe, and 150 pF of cap_cmim from each
reference to vss at its ends, which keeps the strobes' and the DAC's current steps off the references
(`doc/notes/comparator-array-taps.md`, `doc/notes/reference-decoupling.md`). The ladder draws 312 uA from the
references. The unit plates of a stage's DAC float from the start of its amplify phase until a delayed copy of the
stage's strobe, so that they never take the previous conversion's code, and then connect once to the references as the
comparators decided, 15 to 30 ns into the phase. That leaves more than 200 ns of amplification
(`doc/notes/dac-switch-timing.md`).

## Calibration logic

Only the dither PRBS (x^23 + x^18 + 1, `rtl/prbs.sv`) is built. In the converter decks of `adc_ramp` it runs in Icarus
through ngspice's d_cosim and drives the dither input through a bridge with 1 ns edges. It starts from a seed whose
first conversions take both values of r and both transitions, and `adc_ramp` fails when the recorded r lacks any of
them, because a constant r would turn a swapped dither sign into an offset that the best-fit line removes.

The rest of the calibration logic is specified but not built. It must keep these rules:

- The estimate is `gain = -(1/16) mean(B r)` over 2^22 conversions, with 14 fraction bits.
- A conversion whose corrected code lies outside the 10-bit range is neither accumulated nor counted.
- A window updates the estimate only if the dither-free back-end code took at least 16 distinct values for each sign
  of r, and no single value holds more than 1/32 of the conversions of either sign. Otherwise the previous estimate is
  kept, and until the first accepted window the correction uses a gain of 1.
- The corrected code keeps 2 fraction bits and is clamped to the range, with `over_range` set.
- `adc_ramp` writes the d1, d2, d3 and r of every conversion and the measured gain to `conversions.csv` in its run
  folder, so that the correction RTL can be judged on the codes of the transistor converter.

## Drawn core

The stage-1 MDAC core (`mdac1_core`: the OTA with its CMFB, both `cdac1` arrays and the reset switches) is drawn by
`layout/mdac1_core.py`, which places the kit's PCells through KLayout and wires them with straight segments. The 74
base cells of the two arrays sit in one common-centroid array of 13 by 6 with a ring of dummies tied to vss, so that
the units, the dither cell and Cf of each side share that side's centroid (the script checks this on every build). The
OTA's input pair is interdigitated on one centroid with shorted dummies, and each pair of CMFB sense capacitors is drawn
alike and mirrored. The routing channel runs on Metal3 in bands under grounded tracks, so that the clocks, the output
CMFB, the replica, the bias and the first-stage CMFB do not run beside each other
(`doc/notes/mdac1-core-layout.md`).

![Drawn stage-1 core](doc/mdac1_core.png)

`signoff/mdac1_core.toml` runs DRC, LVS against the core's schematic without its estimated wire loads, a
capacitance-only extraction, the settling row on the extraction at the four corners, and a planted layout fault. The
other cells of the settling bench are its load and are simulated from their schematics. `signoff/adc.toml` gives
`mdac1_core` the same layout, so every bench that holds the stage-1 core, `adc_ramp` included, simulates its
extraction, and the other cells their schematics.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and the check or row it names
must then fail, at one corner at least. Their first lines say that they are deliberate test bugs.

| Fault | Patch | Must fail | Seen when planted (CI run of 2026-12-22 on commit 64ab11d) |
|---|---|---|---|
| Miller capacitors returned to the first-stage outputs, in the schematic and in the drawing alike, so the nulling resistors are bypassed | `ota_nulling_bypassed.patch` (rebuilds the layout) | `stability_stage1` | 53.0 deg at slow_cold against 60, missed at three corners (extracted core) |
| Drain of the bias start-up device left unconnected | `bias_startup_open.patch` | `bias_startup` | the bias current stays out of its band (30 us printed) at typical, slow_cold and fast_cold; at slow_hot the core starts from leakage alone (schematic) |
| TopVia2 of one base cell (unit bp0) left out, so its top plate floats off topp | `mdac1_core_open_plate.patch` | `lvs` in `signoff/mdac1_core.toml` | 43 capacitors in the layout against 42 in the schematic, and an unmatched net |

The Miller fault is planted in the drawing too, because `signoff/adc.toml` simulates the stage-1 OTA from the
extraction, which a change to `ip/ota.sp` alone does not reach.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a cell, and the level files `stage1`, `stage2`, `flash` and `adc` (written by `tools/levels.py`) |
| `benches/` | ngspice decks, the `adc_ramp` command bench and its co-simulation wrapper |
| `measure/` | Ramp fit, gain estimate and settling code, tested by `tests/` |
| `rtl/` | The dither PRBS |
| `layout/` | The KLayout script of the drawn stage-1 core |
| `tools/` | gm/ID tables, level files, CPU-time report, crossings report |
| `signoff/` | `adc.toml`, the locked `adc.limits.toml`, `mdac1_core.toml` for the drawn core, and `pending` |
| `doc/` | Design review table, design notes, the crossing runs (`crossings.md`, generated) and the picture of the drawn core |
| `tests/faults/` | The planted faults, as patches |

The gm/ID tables come from `python3 tools/gmid.py --corner typical` (also `slow_hot`, `slow_cold`, `fast_cold`), which
sweeps the kit's sg13_lv devices in ngspice and writes CSV files under `build/gmid/`. They are not committed.
