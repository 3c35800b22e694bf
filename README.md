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

@@RESULTS@@

## Getting started

You need the machine's tools: ngspice 45 with the Icarus co-simulation library, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Two commands do all the set-up on a fresh machine and run
the work:

| Command | What it does |
|---|---|
| `make convert` | Installs the Python packages, builds the co-simulated PRBS and runs the whole converter at the typical corner (`adc_ramp`) |
| `make check` | The test command: installs and builds as above, runs the pytest cases, then `signoff run` on every configuration in `signoff/` |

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
MDAC that the comparators feed samples, the bottom plates then move to the cell's two ladder taps, and a PMOS-input
StrongARM compares the two top plates once the taps have settled. The node that drives a comparator therefore sees only
a fixed capacitor, and the latch always works at the same common mode. An SR latch holds each decision until the next
strobe.

| Comparators | Track | Sample | Settle on the taps | Strobe |
|---|---|---|---|---|
| Stage 1 (16) and flash (15) | p1 | p1e falls | p2 | stb1b falls 11 to 23 ns after p2 rises |
| Stage 2 (16) | p2 | p2e falls | p1 | stb2b falls 11 to 23 ns after p1 rises |

The strobe delay is a ramp of rsil and rppd into cap_cmim in `clockgen`, so it follows the ladder's settling over the
corners. The DAC switches of a stage connect at the start of its amplify phase and follow the new decision about 20 ns
later, which leaves more than 200 ns of amplification.

## Calibration logic

Only the dither PRBS (x^23 + x^18 + 1, `rtl/prbs.sv`) is built. In the converter deck of `adc_ramp` it runs in Icarus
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

## Repository

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a cell, and the level files `stage1`, `stage2`, `flash` and `adc` (written by `tools/levels.py`) |
| `benches/` | ngspice decks, the `adc_ramp` command bench and its co-simulation wrapper |
| `measure/` | Ramp fit, gain estimate and settling code, tested by `tests/` |
| `rtl/` | The dither PRBS |
| `tools/` | gm/ID tables, level files, CPU-time report |
| `signoff/` | `adc.toml`, the locked `adc.limits.toml` and `pending` |
| `doc/` | Design review table and design notes |

The gm/ID tables come from `python3 tools/gmid.py --corner typical` (also `slow_hot`, `slow_cold`, `fast_cold`), which
sweeps the kit's sg13_lv devices in ngspice and writes CSV files under `build/gmid/`. They are not committed.
