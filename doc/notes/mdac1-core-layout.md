# Stage-1 MDAC core layout

The stage-1 core is drawn by `layout/mdac1_core.py` from the kit's PCells (`make layout`, which writes `build/gds/mdac1_core.gds`) and judged by `signoff/mdac1_core.toml`.

## Base cells off the drawing grid

### Failure

KLayout's deck reported 360 MIM, 544 Metal5 and a few hundred TopVia1, TopMetal1, TopVia2 and TopMetal2 corners off grid (rule 3.1, 5 nm drawing grid).

### Cause

The schematic's base cell is 8.944 um square, which is no multiple of 5 nm, and centres of half-cell positions inherit the odd nanometre.

### Fix

Every base cell is drawn 8.945 um square, within the 1% that LVS allows and equal for all 74 cells, so the ratios of the array are kept. The script snaps every drawn coordinate to the 5 nm grid.

## Small gate pads and short via ends

### Failure

The first drawing had 37 Metal1 areas under 0.09 um2 (M1.d) and 151 Via1 ends without the Metal2 endcap (M2.c1).

### Cause

The gate contact pads were 0.29 um square (0.084 um2), and the Metal2 drops started 0.035 um below their Via1.

### Fix

The gate pads are 0.29 by 0.34 um, and every Metal2 drop starts 0.055 um below its via.

## Summing nodes coupled through the top-plate lines

### Failure

The first extraction gave 144 fF between topp and topn, against about 4.4 pF of array on each side.

### Cause

Each column carried a TopMetal2 line for both sides straight over the base cells, so every line crossed the top plates of the other side.

### Fix

The rows of the array alternate between the sides, so the top plates of a row are bridged on TopMetal1 across every second gap, and the TopMetal2 lines run over the gaps (P lines over the odd gaps, N lines over the even ones). The coupling fell to 44 fF. Grounded Metal3 tracks now part the channel into bands, so that the bottom plates, the outputs and the first-stage outputs do not run beside the summing nodes and the top plates.

## Output common mode pulled by a clock

### Failure

With the summing nodes shielded, `mdac1_settling` on the extraction at typical gave an output common mode of 0.682 V, against 0.597 V on the schematic.

### Cause

The packing had put the CMFB sense node (`xota/cmsense`) beside `phs` for most of the channel, with 9.3 fF between them. When phs falls at the end of reset, that coupling moves the held sense node, and the output CMFB then holds a shifted common mode.

### Fix

The clocks have a band of their own at the bottom of the channel, under a grounded track. The sense node has no coupling to a clock left, and the output common mode is 0.584 V at typical.

## LVS refuses the wire loads of the subcells

### Failure

`signoff run signoff/mdac1_core.toml` fails LVS with "the schematic holds ideal elements, which can't be drawn: xcdp/xwtop, xcdp/xwb0, xcdp/xwb1, xcdp/xwb2, xcdp/xwb3 and 43 more". The extraction and the settling row still run.

### Cause

signoff reads the kit's `cparasitic` as an ideal capacitor. LVS flattens the whole schematic under `mdac1_core`, so the 19 wire loads of each `cdac1` and the 10 of `ota` are part of the circuit that the layout must match, and an ideal element fails the check. Removing the core's own four wire loads from `ip/mdac1_core.sp` is not enough.

### Fix

`make layout` writes the LVS netlist `build/lvs/mdac1_core.sp` from `ip/mdac1_core.sp`, `ip/ota.sp` and `ip/cdac1.sp` without their `cparasitic` lines, and `signoff/mdac1_core.toml` gives it as the core's schematic. The estimated loads stay in `ip/` for the benches that simulate the schematic. The drawing matched with 115 devices and 47 ports, and with 124 after the OTA changes of `ota-loop-margin.md`.

## Settling row held back by the other cells

### Failure

The row `settling_error` fails with "ladder, bias, mdac2, comparator has no layout yet", although the extracted core meets it at every corner.

### Cause

signoff judges a spec row on layout only when every cell of its bench is laid out, and `mdac1_settling` also holds the ladder, the bias, stage 2 and the comparators.

### Fix

`signoff/mdac1_core.toml` lists the core alone. The other cells of the bench are its load, simulated from their schematics through the deck's own includes, and are judged in `signoff/adc.toml`. The figures on the first extraction were:

| corner | error_mv | residue_v | output_cm_v |
| --- | --- | --- | --- |
| typical | 0.00416 | 0.4988 | 0.584 |
| slow_hot | 0.00211 | 0.4975 | 0.576 |
| slow_cold | 0.0164 | 0.4999 | 0.592 |
| fast_cold | 0.00744 | 0.4993 | 0.582 |

On the schematic, the same deck gives 0.00213 mV, a residue of 0.4969 V and an output common mode of 0.597 V at typical.


## Dummy plates on no net

### Failure

On the extracted core, the AC bench `ota_loop` stops at its operating point with a singular matrix ("check node xs1.net_164_9_100_67_m5"), and none of its loop-gain measures is written.

### Cause

Every dummy base cell has its plates shorted, so LVS drops it, but nothing tied the short to a net. The extraction held 44 nets that only a MIM capacitor touches, the 42 cells of the ring and the spares at column 0, row 3 and column 12, row 2. Such a node has no DC path, and the simulator can't solve for it.

### Fix

Each of these dummies carries a Via4 in the Metal5 strap that shorts its plates, and a Metal4 drop from there to the grounded track at the bottom of the channel. In the array columns the drop runs down the middle of the column, between the bottom-plate drops, and in the two ring columns it is moved 1 um left to clear the topp and topn drops. The spares at column 0, row 2 and column 12, row 3 stay on topn and topp, because a bridge on TopMetal1 reaches them and pulling it back to the gap would break the 1.64 um TopMetal1 spacing. The extraction now has no net that only capacitors touch, and `ota_loop` runs on it.

| figure at typical | schematic | extracted core |
| --- | --- | --- |
| stage-1 phase margin | 73.5 deg | 69.9 deg |
| stage-1 crossover | 9.64 MHz | 8.88 MHz |

The stage-1 common-mode margins then read 452 deg and 486 deg. The next section finds their cause.

## First-stage common-mode loop inverted by the output CMFB

### Failure

On 2026-12-21, `ota_loop` on the extracted core at typical gave a first-stage common-mode loop gain of 9.5 at 180 deg at 1 kHz, against 60 at 0 deg on the schematic. The loop was inverted at low frequency, and the bench reported `stage1_first_cm_pm_deg` as 452 deg.

### Cause

All CMFB nodes shared the bias band of the channel, and the packing put `cm1` beside `cmsense` and `cm1s` beside `vb6` for about 100 um each. The output sense node follows the output common mode, which the second stage inverts and amplifies, so 15 fF to 17 fF there outweighed the 50 fF first-stage sense capacitors.

### Fix

From the clocks upward, the channel now holds the output CMFB nodes (`cmsense`, `cmgate`), the replica output `vb6` alone, the supplies and bias, and the first-stage CMFB nodes (`cm1`, `cm1s`) just below the first-stage outputs. Each of these is a band of its own under a grounded track, and the bias band lies between the two loops. The channel grows by three tracks, and the array is raised by 1.8 um.

| coupling | before | after |
| --- | --- | --- |
| cm1 to cmsense | 16.6 fF | 0.13 fF |
| cm1s to vb6 | 15.0 fF | none extracted |
| cm1s to cmsense | 2.6 fF | 0.49 fF |
| cmsense to tail | 9.3 fF | 0.57 fF |
| cmgate to tail | 2.0 fF | 0.04 fF |

The couplings that are left above 1 fF are within one loop, for example `cm1s` to `o1a` and `o1b` (4.2 fF and 3.6 fF, beside the sense capacitors and the reset switches), `cmsense` and `cmgate` to the outputs (1.1 fF to 1.7 fF) and `cmsense` to `vb6` (1.8 fF, at the reset switches).

| figure at typical | schematic | extracted core |
| --- | --- | --- |
| stage-1 phase margin | 73.5 deg | 69.7 deg |
| stage-1 common-mode margin | 98.6 deg | 97.6 deg |
| stage-1 output common-mode margin | 130.9 deg | 132.2 deg |
| stage-1 first-stage common-mode margin | 98.6 deg | 97.6 deg |
| first-stage common-mode loop gain at 1 kHz | 60 at 0 deg | 83 at -2.2 deg |

The settling error on the extracted core is 0.0025 mV at typical and 0.0129 mV at slow_cold, the worst corner.

## OTA resized for margin and leakage

The OTA changes of `ota-loop-margin.md` and `ota-cmfb-leakage.md` are drawn as they are in `ip/ota.sp`. The second-stage NMOS drivers and PMOS sources have seven fingers each, the nulling resistors are 0.5 um by 35 um rppd bodies hanging below the row as before, and the first-stage sense capacitors are 8.16 um square, which widens the column of OTA capacitors by 4.8 um. The core measures 282.2 um by 187.1 um. `signoff run signoff/mdac1_core.toml -j 2` (2026-12-22) ended SIGNOFF PASS, with DRC, LVS (124 devices), the extraction, `settling_error` at the four corners and the planted open plate.

## Converter benches on the extraction

`signoff/adc.toml` still simulates the core's schematic. Two benches were run on the extraction before the dummies were tied, through a configuration that includes `signoff/adc.toml` and gives `mdac1_core` its layout (2026-12-21, outside the project). `adc_ramp` at typical failed in all three decks with "Dynamic gmin stepping failed" at the start, after 933 s of CPU in its gain deck, and `comparator_array_hold` at typical (target 1) stopped with a too small time step at 17 ns, inside its supply ramp. On the drawing as it is now (commit 9ec3f0c, the same configuration, 2026-12-21) both ran through. `adc_ramp` at typical gave 0.68 LSB corrected (0.53 LSB on the schematic in CI), 0.84 LSB uncorrected, 0.80 mW and a dither step of 0.062% (0.018% on the schematic), in 4,050 s of CPU. `comparator_array_hold` at slow_cold, target 1, gave 2.66 mV threshold error and 2.63 mV tap error (2.81 mV and 2.62 mV on the schematic). The other corners and benches have not been run on the extraction, and they must run through before `signoff/adc.toml` gets the core's layout.
