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

`doc/datasheet.md` is the user guide: ports, timing, the calibration's rules, every row of the specification with its
limit, figure, margin, corner, source and run, the model's figures at each corner and the main curves. This table
comes from the CI run of 2026-12-23 on commit 896b5ad (`.ci/run` on a clean clone, empty HOME), which ran `signoff run`
on `signoff/adc.toml` and `signoff/mdac1_core.toml`; both ended SIGNOFF PASS. Every bench that holds the stage-1 core
simulates its extraction.

| Row of the specification | Limit | Figure, worst corner | Source |
|---|---|---|---|
| Stage-1 settling error, input-referred | at most 0.24 mV | 0.027 mV (slow_cold) | transistors, extracted core |
| Comparator offset sigma, 30 samples | at most 4 mV | 2.95 mV (fast_cold) | transistors, schematic |
| Whole converter, 12 conversions, corrected, every corner | at most 1.5 LSB | 0.58 LSB (slow_cold) | transistors, extracted core |
| SNDR with correction | at least 57 dB | 60.1 dB (slow_hot) | model |
| Gain-estimate error after 2^22 samples | at most 0.3% | 0.144% (typical) | model |
| Power at typical | at most 3.0 mW | 1.68 mW | transistors, extracted core |
| Model gain against the extracted MDAC | at most 0.2% | 0.166% (slow_hot) | model and extracted core |
| SFDR with correction (stretch) | at least 68 dB | 76.7 dB (fast_cold) | model |
| Input-referred noise (stretch) | at most 150 uVrms | 101.8 uVrms (slow_hot) | estimate, extracted core |

Every row of the specification and of the project was met in that run (36 of 36 in `signoff/adc.toml`, 2 of 2 in
`signoff/mdac1_core.toml`), the stability, start-up, logic and flow rows included, and the five planted faults were
caught. `signoff/pending` is empty. Power at typical is over the 1.5 mW design target (`doc/notes/comparator-offset.md`).

The whole of `.ci/run` took 53 minutes on 8 cores. By its own accounting `adc_ramp` took 5,004 to 5,406 s of CPU a
corner against a budget of 4,000 s, and the `model` bench 782 to 855 s against 300 s. The array benches took 203 to
304 s (`comparator_array`) and 406 to 593 s (`comparator_array_hold`) of analysis time a run against 300 s
(`doc/notes/comparator-array-cpu.md`, `doc/notes/ci-time.md`). The next clean-clone CI run, of 2026-12-23 on commit
c2e4cbd (documents alone differ), gave the same figure for every row, SIGNOFF PASS twice and an empty
`signoff/pending` in 56 minutes, with `adc_ramp` at 5,331 to 5,808 s a corner.

## Getting started

You need the machine's tools: ngspice 45 with the Icarus co-simulation library, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout with its Python
API, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Two commands do all the set-up on a fresh machine and run
the work:

| Command | What it does |
|---|---|
| `make convert` | Installs the Python packages, builds the co-simulated PRBS and runs the whole converter at the typical corner (`adc_ramp`) |
| `make check` | The test command: installs and builds as above, draws the stage-1 core, runs the pytest cases, then `signoff run` on every configuration in `signoff/` |
| `make layout` | Draws the stage-1 core (`build/gds/mdac1_core.gds`) and writes its LVS netlist; `make layout-png` redraws `doc/mdac1_core.png` |
| `make flow` | The calibration logic through the OpenROAD flow, with its routed timing, in `build/flow` |
| `make plots RUN=... LABEL=...` | The datasheet's curves and generated tables from a signoff run folder |
| `make model-seeds RUN=...` | Outside CI: the model's gain-estimate error over 100 capacitor mismatch seeds at each corner of a signoff run |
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

The input pair is two 10 um by 0.25 um fingers a side behind a weak 1 um tail, and a 1 um by 1 um PMOS keeper holds the
tail near its working level between strobes, so the latch integrates at once and decides 1 mV within 2.5 ns at every
corner while the input pair runs at a low current density. The keeper draws about 1.6 uA a comparator at typical. Near
0.6 V from a 1.08 V supply the settle switches' NMOS sits 0.6 V above the substrate and barely conducts, so the settle
switches are two 10 um fingers of each kind, which halves the resistance that the strobe's kick meets at the inner taps
(`doc/notes/comparator-offset.md`, attempts 7 to 10).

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

`rtl/calibration.sv` holds the whole calibration: the dither PRBS (x^23 + x^18 + 1, `rtl/prbs.sv`), the capture and
alignment of d1, d2 and d3, the correlator with its busy test (`rtl/correlator.sv`), the serial divider that forms the
reciprocal of each new estimate (`rtl/reciprocal.sv`), and the correction with 2 fraction bits, clamping and
`over_range`. `doc/datasheet.md` gives its ports, latency, output format and the busy rule. A window of 2^22 counted
conversions updates the estimate only if the dither-free back-end code took at least 16 distinct values for each sign
of r and no value held more than 1/8 of the conversions expected for a sign. The plan had 1/32, which rejected sines
below about -1 dBFS (`doc/notes/busy-share.md`). The distinct test reads a bitmap of the values seen, and the share test
runs three frequent-value slots for each sign in place of a histogram. It counts every conversion of a dwell exactly and
rejects a value above about 3/8 in any order, but it can accept a value that holds between 1/8 and 3/8 while other
values keep arriving between its conversions, such as a DC level with 2 to 3 LSB rms of noise
(`doc/notes/busy-test-size.md`).

`model/calibration.py` is a bit-exact model of the same arithmetic. The `logic` bench (`benches/logic.py`) writes
vectors from the converter model (`model/converter.py`) for every case of `model/cases.py`, checks each case's window
verdicts and estimate in the model, runs the RTL in Icarus against the vectors cycle by cycle, and runs a reset test
that counts output bits left X or Z. One case runs a whole 2^22-conversion window. `adc_ramp` replays the d1, d2, d3
and r of its 12 transistor conversions through the RTL correction with the measured gain, and the project row
`calibration_replay` requires the RTL's codes to equal the bit-exact model's. In the converter decks the PRBS runs in
Icarus through ngspice's d_cosim.

`flow/run.sh` takes the logic through the kit's stock OpenROAD flow (synthesis with Yosys and read_slang, placement,
clock tree, routing), and `benches/flow.py` reads the routed violations and times the routed design with OpenRCX
parasitics at the slow and fast corners with a 5% derate, one corner at a time.

## Converter model

`benches/converter_model.py` is the `model` bench. At each corner it simulates its own parameters on the extracted
stage-1 core and the schematic cells: the held OTA's DC transfer over the residue range (nominal and with mismatch),
the capacitances of both stage-1 arrays from the current they draw at 1 MHz (nominal and from a fixed mismatch seed),
the loaded closed-loop bandwidth, the comparator offset sigma from 30 mismatched comparators with a bias cell each, the systematic threshold
errors of an outer and an inner comparator on the real ladder and clock phases, and the tracking lags of the MDAC's
and a comparator's sampling networks (`benches/model_stage1.py`, `benches/model_comparator.py`). It also runs the gain
deck of `adc_ramp` over two conversions, so that the model's stage-1 gain is compared with the gain measured on the
extracted core at the same corner. `model/stage1.py` turns the measurements into the weights, the settled transfer and
the noise estimate, and `model/converter.py` converts with them. The bench prints the SNDR and SFDR of two -1 dBFS sines
with and without correction, the gain-estimate error after one 2^22-conversion window, the model gain against the
measured one, and each stage's worst threshold error against its redundancy. The smaller margin of the two stages is
the project row `redundancy_margin` (at least 3 mV), with the sampling skew taken on a full-scale sine at 0.45 fs.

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

| Fault | Patch | Must fail | Seen when planted (CI run of 2026-12-22 on commit 9b17e77) |
|---|---|---|---|
| Miller capacitors returned to the first-stage outputs, in the schematic and in the drawing alike, so the nulling resistors are bypassed | `ota_nulling_bypassed.patch` (rebuilds the layout) | `stability_stage1` | 53.0 deg at slow_cold against 60, missed at three corners (extracted core) |
| Drain of the bias start-up device left unconnected | `bias_startup_open.patch` | `bias_startup` | the bias current stays out of its band (30 us printed) at typical, slow_cold and fast_cold; at slow_hot the core starts from leakage alone (schematic) |
| TopVia2 of one base cell (unit bp0) left out, so its top plate floats off topp | `mdac1_core_open_plate.patch` | `lvs` in `signoff/mdac1_core.toml` | 43 capacitors in the layout against 42 in the schematic, and an unmatched net |
| The fourth base cell of Cf left out of the `cdac1` schematic, while the drawn core keeps it | `cdac1_feedback_cell_missing.patch` | `model_gain` | the model puts the stage-1 gain 33.0% above the gain deck on the extraction at every corner, against 0.2% (model) |
| The busy test marks a slot as crowded when its count reaches 1/8 of a sign's conversions instead of passing it | `busy_share_off_by_one.patch` | `logic_bench` | 47,007 outputs differ from the model, all in case `share_edge` (RTL, logic bench on a patched copy, 2026-12-22) |

The Miller fault is planted in the drawing too, because `signoff/adc.toml` simulates the stage-1 OTA from the
extraction, which a change to `ip/ota.sp` alone does not reach.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a cell, and the level files `stage1`, `stage2`, `flash` and `adc` (written by `tools/levels.py`) |
| `benches/` | ngspice decks, and the command benches `adc_ramp`, `model` (`converter_model.py`), `logic` and `flow`, and the modules they share |
| `measure/` | Ramp fit, gain estimate, settling and spectrum code, tested by `tests/` |
| `model/` | Converter model, its stage-1 parameters, the bit-exact calibration model and the logic cases |
| `rtl/`, `tb/`, `flow/` | Calibration logic, its Icarus testbenches, and the OpenROAD flow script with its constraints |
| `layout/` | The KLayout script of the drawn stage-1 core |
| `tools/` | gm/ID tables, level files, CPU-time report, crossings report, model seed sweep |
| `signoff/` | `adc.toml`, the locked `adc.limits.toml`, `mdac1_core.toml` for the drawn core, and `pending` |
| `doc/` | Datasheet and its curves (written by `doc/plots.py`), design review table, design notes, the crossing runs (`crossings.md`, generated) |
| `tests/` | pytest cases, test inputs in `tests/cases/`, and the planted faults as patches in `tests/faults/` |

The gm/ID tables come from `python3 tools/gmid.py --corner typical` (also `slow_hot`, `slow_cold`, `fast_cold`), which
sweeps the kit's sg13_lv devices in ngspice and writes CSV files under `build/gmid/`. They are not committed.
