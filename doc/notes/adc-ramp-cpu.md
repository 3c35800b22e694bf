# adc_ramp: CPU time of the converter decks

## Failure

The first stage-1 gain deck (stage 1 loaded by stage 2, 14 conversions) had not finished after 20 minutes at typical, against a budget of 10 minutes a corner for both decks together.

## Cause

Two things, found by writing every node of a short run and counting which node moved fastest at each time step. About three quarters of the time steps fell inside the delay-cell chains of the clock generator (see clockgen-gap.md). Each time step also cost about 0.1 s, because the converter held 2343 PSP transistors, 1363 of them in the 47 comparators and 732 in the two DAC switch cells. At reltol 1e-4 a clock edge took about 400 time steps.

## Fix

- The clock generator's delays are RC ramps (1821 against 4006 time points for two cycles).
- The comparator's output stage is 10 own transistors in place of two buffers and two NAND gates (23 against 29 a comparator), with the same offset and kickback.
- The DAC switches are an inverter on the references and a transmission gate a unit and side (150 against 366 transistors a stage), with the same settling.
- The decks ran with KLU at reltol 3e-4, and now run at 1e-4 because of the supply ramp (see adc-ramp-supply-ramp.md). At 1e-3 the differential residue of stage 1 moved by 0.1 uV against 1e-4 and the run took a third of the time, but the supply ramp stopped with a too small time step at about 0.45 V, where the latches start.
- The gain deck takes 9 conversions, and the converter deck 12 after one warm-up conversion.
- The PRBS in Icarus takes its clock and reset from a digital stimulus on the bench clock's edges. Bridged from the analog clock node, every clock event doubled the time steps around the edge (2721 against 1388 time points for the ramp and two cycles).

The time-point counts and times come from short copies of the two converter decks run outside the project on 2026-12-20, which are not kept.

## Split converter decks

The 12 conversions run in two converter decks of six conversions, each with its own supply ramp, one warm-up conversion and one closing cycle for the last flash code (`convert_0.sp` and `convert_1.sp` in the run folder). The two decks and the stage-1 gain deck run at the same time, three ngspice processes with one thread each, and take about as long as each other. `adc_ramp` prints the CPU time of each process and their sum as `cpu_s`, and it fails once all have ended if any of them failed.

The PRBS of deck k is compiled with its seed advanced by 6k clocks from the seed of `benches/cosim/dither_source.sv`, so the decks together see the same r sequence as one deck of 12 conversions. The pattern check counts transitions within a deck only, because consecutive conversions of two decks never follow each other in the circuit.

Power is the signed sum of the power that each source delivers (vsup, vrp, vrn, vcms), averaged over the six whole clock cycles of the recorded conversions in each deck and then over the decks. A source that sinks current subtracts its share. `adc_ramp` prints each share as `power_<source>_mw` beside `power_mw`.

A short copy with one deck of four conversions at typical and reltol 1e-4 took 1381 s of CPU on 2026-12-21 (run folder `build/sim-gear-typical`, not kept), about 230 s a clock cycle with the switched-capacitor comparators. In the CI run of 2026-12-21 (clean clone of commit 03f09e2) a corner of `adc_ramp` took 82 CPU-minutes at typical and 78 at slow_hot by the processes' own accounting (`cpu_s`), against the 30-minute budget, and three processes at once bring its wall time down to that of the slowest deck, about 33 minutes on an idle core. The budget is missed. ngspice's own analysis time, which `tools/cpu_report.py` sums, counts elapsed time and read 124 minutes at typical on the loaded machine. Where the time steps go was counted on a two-cycle copy at reltol 3e-4: each clock edge costs about 530 time steps, most of them in the clock generator's RC ramps and squaring inverters (about 900 of 2300 steps after the ramp), then in the comparators' decisions.

## With the supply ramp in 1 ns steps

In the CI run of 2026-12-21 on commit 60e59e8, where the supply ramp has a corner every nanosecond, a corner of `adc_ramp` took 101 CPU-minutes at typical and 99 at slow_hot by the processes' own accounting (`cpu_s`: 1335 s for the gain deck and about 2380 s for each converter deck at typical). At slow_cold and fast_cold the gain deck stopped after about 1250 s and took the converter decks down with it. The budget of 30 minutes is missed by more than three times. ngspice's analysis time over all benches was 50,104 s on 8 shared cores, and the `spec` check took 89 minutes.

In the CI run of 2026-12-21 on commit d2b69dc, with the strobe-window breakpoints (reference-decoupling.md), every corner ran through and `adc_ramp` took 73 CPU-minutes at typical (`cpu_s` 4364 s: 972 s for the gain deck, about 1700 s for each converter deck), 70 at slow_hot, 76 at slow_cold and 74 at fast_cold. The breakpoints cut the typical gain deck from 1335 s to 972 s. Why they save time was not examined. The budget of 30 minutes is still missed by about 2.5 times.

## Ramp of 0.5 us and a gain deck of ten conversions

Short copies of a converter deck at typical (one deck, stage-1 core from its extraction, hand runs of `ngspice -b` on 2026-12-21) put 9,289 time points and 300 s into the 2 us supply ramp alone, and about 2,480 time points and 93 s into each clock cycle after it. The ramp therefore took about a third of a deck, because its corner every nanosecond holds the step near 0.2 ns. Copies at slow_cold and fast_cold with a ramp of 0.5 us (3,032 and 2,783 time points in the ramp) and of 1 us (5,201 and 4,929) ran through the ramp and the first cycle, where the earlier netlist had stopped with a 0.5 us ramp (adc-ramp-supply-ramp.md). The decks now ramp in 0.5 us. vcmi is then within 6 mV of its settled value at the first clock edge at slow_cold, and the warm-up conversion follows.

The gain deck holds ten conversions at one input, eight of them counted (dither-step.md), in place of ten at two inputs. The units' and the DAC's gains now come from a fit to the residues of the twelve converter conversions, which the converter decks read as p2e falls (`gain_input`, `gain_dac`, `gain_dither_converter`, `residue_fit_rms_mv`). Those residues fit a model with one gain for input and DAC only to 5 mV rms, because the DAC path is about 0.2% weaker than the input path, so the two are fitted apart (0.6 to 0.8 mV rms left).

| Run | Corner | Gain deck (s) | Converter decks (s) | `cpu_s` |
|---|---|---|---|---|
| stage-1 core extracted, bias in fingers, earlier DAC and comparator, no gain deck | typical | | 1,016 and 1,024 | 2,040 |
| the same with the gain deck | slow_cold | 574 | 1,027 and 1,069 | 2,670 |
| with the DAC that waits for the decision and the comparator of the MDAC's kind | typical | not split | not split | 2,468 |
| the same | slow_cold | not split | not split | 2,648 |

These are `signoff sim signoff/adc.toml adc_ramp` runs on 2026-12-21 in copies of the project, two corners at a time beside other runs. A corner took 4,364 s at typical in the CI run of commit d2b69dc. The CI figures are in the README.
