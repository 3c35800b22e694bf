# Comparator: tail kick through the floating top plates

## Failure

The first switched-capacitor comparator had a 4 um by 0.13 um PMOS tail and 0.5 um NMOS and 1 um PMOS settle switches. Without mismatch, `comparator_offset` found its threshold 32 mV below the outer tap pair (the search ran into its end stop) and 6.6 mV below the inner pair at typical, and it decided in 1.2 ns.

## Cause

A short copy of the bench with the input held at the outer threshold showed both top plates jump by about 120 mV within 0.2 ns of the strobe. In reset the tail node sinks to about 0.5 V through the input devices, and the fast tail lifts it to 1.14 V, which pulls the floating gates up through the input devices' gate capacitance. That charge flows through the input capacitors and the settle switches into the taps. The two settle switches sit at different tap voltages, so their resistances differ (at 0.834 V only the PMOS conducts, at 0.366 V only the NMOS), and the common-mode kick left 4 to 30 mV of differential on the gates at the instant of decision. Cross-coupled dummy devices driven by the strobe cancelled less than half of the kick.

## Fix

The tail is 1.5 um by 0.4 um, so it rises over about 0.5 ns and the kick current is a fifth of what it was, and the settle switches are wider, so their resistance is low at both taps. With 4 um NMOS and 10 um PMOS settle switches the nominal offsets were -0.26 mV (outer) and -0.15 mV (inner) at typical, and every corner decided 1 mV within 3 ns. The settle switches later became 10 um and 10 um for the ladder's sake (see `comparator-array-taps.md`), which moved the outer offset to 2.6 mV at typical.

| Variant (typical) | Outer offset (mV) | Inner offset (mV) | Decision (ns) |
|---|---|---|---|
| Tail 4/0.13, settle 0.5/1 | -32 (end stop) | -6.6 | 1.2 |
| Tail 4/0.13, settle 2/5 | -7.0 | -4.7 | 1.0 |
| Tail 4/0.13, settle 2/5, dummies 6 um | -4.5 | -2.8 | 1.0 |
| Tail 1/0.5, settle 2/5 | 0.04 | -0.55 | 2.1 |
| Tail 1.5/0.4, settle 4/10, wells on vdd | 0.55 | -0.10 | 1.7 |
| Tail 1.5/0.4, settle 4/10, wells on the driven side | -0.26 | -0.15 | 1.7 |
| Tail 1.5/0.4, settle 10/10, wells on the driven side (kept) | 2.6 | 0.55 | 1.7 |

The figures come from `signoff sim signoff/adc.toml comparator_offset --corner typical --samples 0` with each variant in place of `ip/comparator.sp`, run on 2026-12-21. The variants were not kept.

## Tail keeper

The tail is now 1 um by 0.4 um, and a 1 um by 1 um PMOS with its gate on vss keeps the tail near 0.94 V between strobes (slow_cold), where it sank to 0.74 V before. The integration then starts with the strobe, which made up for the weaker tail (2.24 ns at slow_hot against 2.74 ns), and the tail's own step shrank to about 0.1 V. The gates still rise by about 30 mV at the strobe, most of it while the integration nodes rise, so the settle switches stay wide (`comparator-offset.md`, attempt 10).
