# DAC switch timing

Each stage's reference switches (`ip/dac_switches.sp`) connect the sixteen unit plates a side once per amplify phase, straight to the level that the stage's comparators decided. Every unit has an inverter between vrefp and vrefn, which follows its comparator's set-reset latch, and a transmission gate from that inverter to the plate. The gates of all units of a stage are driven by two nets that the cell makes from pha and the stage's strobe:

| Net | Made by | State |
|---|---|---|
| strobedelay | stbb through 30 kohm of rppd into 200 fF of cap_cmim | follows stbb with a delay of a few ns |
| decided | inverter on strobedelay | high from the delay after the strobe falls until after it rises |
| connectb | NAND of pha and decided | low while both are high |
| connect | inverter on connectb | high while both are high, drives the NMOS gates |

So from the start of pha the unit plates float at the voltage they sampled, and they connect once the comparators have decided. The falling edge of pha opens the gates again before the input switches close. The dither cell keeps its own timing: it goes to vcm in phs, to its reference as pha rises, and its bit r is latched in phs.

The strobe of stage 1 is stb1b, which falls 11 to 23 ns after p2 rises and stays low until p2 falls; stage 2 uses stb2b in the same way in p1. `dac_switches` takes it on the port `stbb`, after `phab`:

`bp0..bp15 bpd bn0..bn15 bnd d0..d15 db0..db15 r phs pha phab stbb vrefp vrefn vcm vdd vss`

The delay must cover the comparator's decision, which takes at most 2.84 ns for 1 mV at slow_hot (`comparator-offset.md`), the latch's second output and the unit inverter. In the three-conversion copy of the converter described below, the stage-1 latches changed 1.3 to 2.7 ns after the strobe at slow_cold, and the gates closed 7.2 ns after it.

| Corner | Gates close after the strobe (ns) | Gates open after pha falls (ns) | Plates connect after p2 rises (ns) | Hold time left (ns) |
|---|---|---|---|---|
| typical | 4.97 | 0.54 | 20.9 | 220.9 |
| slow_hot | 6.59 | 0.81 | 29.5 | 209.4 |
| slow_cold | 7.24 | 0.82 | 25.8 | 212.4 |
| fast_cold | 3.78 | 0.37 | 14.7 | 229.1 |

The first two columns come from `dac_switches_settle` (`connect_delay_ns`, `open_delay_ns`), the last two from `mdac1_settling` on the schematic (`connect_ns`, `hold_ns`). Every corner stays within the 40 ns that the architecture allows before the plates connect. The shared gating adds eight transistors, a resistor and a capacitor to each stage. In the converter copy at slow_cold it added 2% of time steps (12,806 against 12,551) and 6% of analysis time (530 s against 501 s).

## Failure

The stage-1 DAC first applied the previous conversion's code. A hand-written three-conversion copy of the deck that `adc_ramp` builds (schematic, slow_cold, inputs +60 mV, -480 mV and +402.75 mV, r = 1, 0, 1, 2026-12-21, 501 s of analysis) shows it. The conversion of +402.75 mV after -480 mV held the summing nodes at 0.025 V and 0.747 V, against vcmi at 0.39 V, for about 20 ns. The stage-1 outputs reached 0.069 V and 0.914 V, the residue stood at +0.78 V 25 ns into p2 against its final -0.391 V, and it still moved by 0.42 mV in the last 22 ns of p2. `mdac1_settling`, which stepped the plates from ideal sources straight to the final code, could not show this.

## Cause

The unit transmission gates closed when pha rose, while the unit inverters follow the comparators' latches, which change only at the strobe 11 to 23 ns later. For that time the plates sat on the old code. A summing node pulled below ground in this way also draws current from vcmi through its reset switch (xsrp in `ip/mdac1_core.sp`), which depends on the previous code.

## Fix

The gates now close on `connect`, as described above, and the unit plates float until the decision. In the same converter copy (530 s of analysis) the summing nodes stay between 0.19 V and 0.42 V and the outputs between 0.40 V and 0.67 V. The plates move only with their summing node while they float and never toward the old code. The residue of the last conversion moves by 0.14 mV in the last 22 ns of p2, because the output common mode in this short deck is still recovering from the supply ramp (`ota-output-cm.md`).

`benches/mdac1_settling.sp` now drives stage 1 as the converter does. The real clock generator makes the phases from clk, the bootstrapped switches sample the input, and the new `dac_switches` connects the plates. Kit inverters on stb1b stand in for the comparators' latches. Every decision input holds 0, the opposite full-scale code (k = -8), until the strobe, and then fourteen units a side turn to 1 (k = 6), as from -480 mV to +402.75 mV in the converter. The input of 453.125 mV then gives a residue of 0.5 V. With the former `dac_switches` (gates on pha) the same bench at slow_cold pulls the summing nodes to -0.028 V and 0.766 V and the outputs to 0.105 V and 0.931 V, and the residue overshoots to 0.762 V against its final 0.507 V. It recovers within the hold phase, so `error_mv` rises only from 0.0379 mV to 0.0432 mV there, well inside the limit. The figure alone therefore does not separate the two timings, and the waveforms above do.

`benches/dac_switches_settle.sp` holds every decision at 0 until 3 ns after the strobe, the slowest comparator's decision, and then changes it to 1. `wrong_way_mv` is the largest move of a plate toward the old code, which is the 2 mV feedthrough of the PMOS gate as the gates close, and `float_drift_mv` is the drift of a floating plate up to 1 ns before they close.

## Runs

`signoff sim signoff/adc.toml dac_switches_settle --corner CORNER -j 1`, schematic, 2026-12-21:

| Corner | settle_ns | wrong_way_mv | float_drift_mv | Analysis time (s) |
|---|---|---|---|---|
| typical | 14.4 | 2.39 | 0.011 | 5.1 |
| slow_hot | 17.1 | 1.90 | 0.039 | 1.8 |
| slow_cold | 22.0 | 2.26 | 0.023 | 4.2 |
| fast_cold | 11.1 | 2.77 | 0.005 | 5.2 |

`settle_ns` is now timed from the gates closing, for the dither plate too, because the dither plate follows its reference's dip as the units connect.

`signoff sim signoff/adc.toml mdac1_settling --corner CORNER --schematic -j 1` (schematic) and `signoff sim signoff/mdac1_core.toml mdac1_settling --corner CORNER -j 1` (the drawn core's extraction, the other cells from their schematics), 2026-12-21. The limit on `error_mv` is 0.24 mV.

| Corner | error_mv, schematic | Analysis time (s) | error_mv, extraction | Analysis time (s) | output_cm_v, schematic and extraction |
|---|---|---|---|---|---|
| typical | 0.0026 | 143 | 0.0039 | 170 | 0.594, 0.582 |
| slow_hot | 0.0018 | 140 | 0.0037 | 165 | 0.579, 0.569 |
| slow_cold | 0.0379 | 152 | 0.1357 | 175 | 0.584, 0.574 |
| fast_cold | 0.0039 | 141 | 0.0055 | 179 | 0.596, 0.583 |
| slow_cold, former `dac_switches` | 0.0432 | 150 | not run | | 0.583 |

The last row is a hand run of the schematic deck with the former cell. The former bench, with ideal plate sources and no DAC, took about 72 s at slow_cold.

At slow_cold the residue on the extraction rings with a period of about 180 ns, the loop's crossover near 6 MHz, and its envelope decays with about 30 ns. It overshoots by 42 mV at 95 ns after the plates connect and undershoots by 2.2 mV at 185 ns, so the 1.1 mV left at the end of p2 depends on where in that ringing the hold ends, and the 26 ns that the plates now wait for the decision cost part of the margin. These runs used the bias cell whose core ratio is K = 8 (`ip/bias.sp` of that day). With the earlier K = 4 cell, hand runs of an earlier version of this bench (input 78.125 mV, eight units a side changing) gave 0.0092 mV on the schematic and 0.110 mV on the extraction at slow_cold, against 0.0089 mV and 0.0164 mV from the former bench.

After the OTA changes of `ota-loop-margin.md` (2026-12-22), the extraction gives 0.0306 mV at slow_cold, where the loop's phase margin rose from 60.3 deg to 66.5 deg. The settling at the crossing ff_hot_low, which leakage on the held CMFB node had pushed to 0.253 mV, is described in `ota-cmfb-leakage.md`.
