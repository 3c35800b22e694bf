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

Not fixed yet. With copies of `ip/ota.sp` and `ip/cdac1.sp` that lack the `cparasitic` lines (kept under `build/layout/`, outside the project), the same drawing matches: 115 devices and 47 ports. The wire loads must leave the subcircuits that the layout instantiates, for example into a wrapper that only the benches of `ota` and `cdac1` use, before LVS of the core can pass.

## Settling row held back by the other cells

### Failure

The row `settling_error` fails with "ladder, bias, mdac2, comparator has no layout yet", although the extracted core meets it at every corner.

### Cause

signoff judges a spec row on layout only when every cell of its bench is laid out, and `mdac1_settling` also holds the ladder, the bias, stage 2 and the comparators.

### Fix

None in the drawing. The row stays failed until those cells are drawn, and needs a pending row until then. The figures on the extracted core are listed below.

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

Note that the bench reports the stage-1 common-mode margins on the extracted core as 452 deg and 486 deg. The unwrapped phase of those loops ends one turn higher than on the schematic, so read them as 92 deg and 126 deg (98.6 deg and 130.9 deg on the schematic).
