# Busy test size

## Failure

The calibration logic routed to 23,072 cells, 3,966 of them flip-flops, on 406,168 um2 of cells in a core of
880,594 um2 (CI run of 2026-12-22 on commit 9b17e77). The cells alone cover about eight times the drawn stage-1 core
of 0.053 mm2, and the flow took 38 minutes of the CI run, 18 of them in detailed routing.

## Cause

The busy test kept a histogram of the dither-free code: 98 values for each sign of r, each with a 19-bit counter, so
3,724 flip-flops and their read, increment and clear logic. The histogram served two tests, 16 distinct values for each
sign and no value above 1/8 of the 2^21 conversions expected for its sign (`doc/notes/busy-share.md`). Neither test
needs every count.

## Fix

The busy test now keeps a bitmap of the values seen and a few value counters for each sign (`rtl/correlator.sv`,
`crowded` and `busy` in `model/calibration.py`).

| Register | Size | Use |
|---|---|---|
| `seen` | 98 bits a sign | values seen in the window, which give the distinct count |
| `distinct_low`, `distinct_high` | 5 bits a sign | distinct count, held at 16 |
| `tags`, `tallies` | 3 slots a sign, 7 + 19 bits a slot | a value and its count |
| `crowded` | 1 bit a sign | a count has passed 1/8 |

The distinct test is exactly the one the histogram made. The share test runs the slots as a frequent-value counter.
A counted conversion whose value sits in a live slot (count above 0) of its sign adds one to that count. Any other value
takes the lowest free slot with a count of 1. When no slot is free, every count of that sign drops by one and the
conversion is not kept. The window is rejected once a count passes 1/8 of the sign's expected conversions (2^18 at
2^22), with `SHARE` and `SHARE_BITS` as before. Three properties follow, and the cases below hold each of them.

1. A count never exceeds the conversions of its value, so every window that the histogram accepted is still accepted.
   This covers the sines from -30 to -0.5 dBFS, whose largest value holds at most 8.5% of a sign's conversions.
2. Once a value holds a slot, its count drops only when a fourth value turns up. An input that dwells on one value
   therefore counts every conversion of the dwell, less the smallest count held when the dwell starts (nothing at the
   start of a window). A dwell of more than 1/8 of a sign's conversions is rejected, and exactly at the histogram's
   edge when it opens the window. This covers an input parked on one value.
3. Every drop takes one from each of three counts and discards one conversion, so a sign has at most 1/4 of its
   conversions in drops. A value with more than 2^18 conversions plus a quarter of its sign's conversions, about 3/8,
   is rejected in any order.

The two tests now differ only for a value that holds between 1/8 and about 3/8 of its sign's conversions while other
values keep turning up between its conversions. The histogram rejected such a window, and the slots can accept it. Seven slots
would bring the bound to 1/4 for about 20,000 um2 more (Yosys mapping with the typical Liberty, 81,247 against
61,127 um2) and change no verdict in the table below, so three were kept.

You can compare the two tests on one 2^22-conversion window with the comparator thresholds of `drawn_thresholds(15)`
(3 mV sigma, 3 mV systematic) and the stage-1 noise of the cases. The share is that of the largest value for one sign.

| Input | Distinct values (fewest of a sign) | Largest share (%) | Histogram | Slots |
|---|---|---|---|---|
| sine near fs/8, -0.5 dBFS | 76 | 3.2 | accepted | accepted |
| sine near fs/8, -1 dBFS | 76 | 2.5 | accepted | accepted |
| sine near fs/8, -3 dBFS | 76 | 3.1 | accepted | accepted |
| sine near fs/8, -6 dBFS | 76 | 4.5 | accepted | accepted |
| sine near fs/8, -20 dBFS | 71 | 5.3 | accepted | accepted |
| sine near fs/8, -30 dBFS | 34 | 7.5 | accepted | accepted |
| sine near 0.45 fs, -1 dBFS | 76 | 2.5 | accepted | accepted |
| DC with 1 LSB rms noise | 10 | 35.9 | rejected | rejected |
| DC with 2 LSB rms noise | 20 | 18.8 | rejected | accepted |
| DC with 2.5 LSB rms noise | 25 | 15.1 | rejected | accepted |
| DC with 3 LSB rms noise | 30 | 12.6 | rejected | accepted |
| DC with 4 LSB rms noise | 39 | 9.5 | accepted | accepted |
| parked at 0.5 LSB, 2000-conversion ramp | 75 | 100.0 | rejected | rejected |
| -6 dBFS sine, first 10% of the window held at 0.5 LSB | 76 | 13.9 | rejected | accepted |
| -6 dBFS sine, first 15% of the window held at 0.5 LSB | 76 | 18.9 | rejected | rejected |
| -6 dBFS sine, first 30% of the window held at 0.5 LSB | 76 | 33.3 | rejected | rejected |

The noisy DC levels between 2 and 3 LSB rms and the sine held for 10% of the window are the inputs that change
verdict. In the held sine the dwell itself is under 1/8, and the sine adds the rest of the share later.

### Cases

Every case in `model/cases.py` keeps its verdicts, `share_edge` with a new input. Three cases cover the share test's
edges.

| Case | Windows of 2^14 | Verdicts | What decides |
|---|---|---|---|
| `share_edge` | value 0.5 LSB takes the first 1,024, then 1,025 conversions with r = +1 | accepted, rejected | property 2, count passes 1/8 |
| `share_spread` | the same crowds spread over every fourth conversion with r = +1 | accepted, accepted | drops keep the count under 1/8 |
| `slots_edge` | 1,025 alternate conversions with r = +1, partnered by 3 levels, then by 2 | accepted, rejected | with 3 partners the sign sees 4 values and drops, with 2 it fits the slots |
| `parked` | ramp, then 0.5 LSB with a 2000-conversion ramp | accepted, rejected | property 2 |
| `distinct_edge` | 16 levels, then 15 | accepted, rejected | distinct test |
| `zero`, `dc_threshold` | steady input between ramps | as before | distinct test |

The old `share_edge` spread its crowd over the window, which only the histogram could judge, and it would now be
accepted in both windows. That input is kept as `share_spread` with its new verdicts, and `share_edge` places the same
crowds as a dwell at the start of each window, which keeps its verdicts. Note that the second window of
`share_spread` now updates the gain to 0.97845 with ideal stages. Its input is 64 steady levels at mid-LSB, which
bias the estimate whatever the share (the first window, which both tests accept, reads 1.00598). The planted fault
`tests/faults/busy_share_off_by_one.patch` now marks a slot as crowded when its count reaches 1/8, and case
`share_edge` shows it.

### Other changes

The thermometer words are counted before they are registered (`rtl/calibration.sv`), with the same timing, which
takes 33 flip-flops off the capture. The flow runs at 50% utilisation and a placement density of 0.65 on two threads
(`flow/config.mk`, `benches/flow.py`), and the bench prints `flipflops` and `cell_area_um2`.

| Figure | Histogram (commit 9b17e77) | Slots |
|---|---|---|
| flip-flops | 3,966 | 561 |
| cells | 23,072 | 5,496 |
| cell area | 406,168 um2 | 75,889 um2 |
| core area | 880,594 um2 | 132,901 um2 |
| worst setup slack | 210 ns | 206.68 ns (slow) |
| worst hold slack | 0.093 ns | 0.0932 ns (fast) |
| route violations | 0 | 0 |
| flow time | 38 minutes in CI, 4,087 s of CPU on four threads | 609 s, 1,068 s of CPU on two threads |

### Runs

- `signoff sim signoff/adc.toml flow --out build/lg-flow` on 2026-12-22, two threads: the figures in the last table.
- `signoff sim signoff/adc.toml logic --out build/lg-logic` on 2026-12-22: 0 mismatches, 1 estimate, 0 unknown
  outputs, and the estimates of every case whose input did not change are those that the histogram's model gives. The
  simulation runs about 20% slower than with the histogram (24.0 s against 20.0 s of CPU in Icarus for the first
  300,000 rows of `over_range_burst`).
- The same bench in a copy of the project with `tests/faults/busy_share_off_by_one.patch` applied, on 2026-12-22:
  47,007 mismatches, all in case `share_edge`.
- The verdict table: a script run on 2026-12-22 that converts each input with `model.converter.convert` and applies
  `model.calibration.busy` and the histogram test to the same codes.
- `python3 -m pytest -q tests/test_calibration.py` on 2026-12-22: 26 passed.
