# Output common mode of the OTA

## Failure

The output CMFB first reset its sense node to the reference gate voltage v(ibias), so the PMOS sources restarted each hold phase at four times 10 uA. At slow_cold the output common mode then drifted to 0.666 V during the hold phase of mdac1_settling.

## Cause

The NMOS drivers (1 um) are biased by the first-stage common mode, which is the VGS of the 4 um sinks. The two lengths track poorly at slow_cold, so the drivers carried 29 uA against the 40 uA of the PMOS sources. A passive CMFB can only move the PMOS gate by a fraction of the output shift, so the output moved until the currents matched.

## Fix

A quarter-size replica of one output branch, with its NMOS gate on the first-stage CMFB node, makes vb6, the PMOS gate voltage that matches the drivers. The sense node resets to vb6 instead of v(ibias). The sense caps were also raised to 200 fF and the output reset switches to 4 um and 8 um.

The hold-phase output common mode of stage 1 at the end of p2, from `mdac1_settling` on 2026-12-21 (`signoff sim signoff/adc.toml mdac1_settling --corner CORNER --schematic` for the schematic, `signoff sim signoff/mdac1_core.toml mdac1_settling --corner CORNER` for the drawn core's extraction):

| Corner | Schematic (V) | Extraction (V) |
|---|---|---|
| typical | 0.594 | 0.582 |
| slow_hot | 0.579 | 0.569 |
| slow_cold | 0.584 | 0.574 |
| fast_cold | 0.596 | 0.583 |

These figures were made with the bias cell whose core ratio is K = 8. The earlier bench, which started from its operating point, gave 0.585 V to 0.600 V on 2026-12-20.

## Slow recovery at slow_cold

### Failure

A hand-written three-conversion copy of the deck that `adc_ramp` builds (schematic, slow_cold, bias cell with K = 4, inputs +60 mV, -480 mV and +402.75 mV, 2026-12-21) held the stage-1 output common mode at 0.517 V, 0.555 V and 0.571 V at the ends of the three hold phases, still rising, against about 0.6 V in `mdac1_settling`.

### Cause

At slow_cold the OTA's reset switches barely conduct at vcm: the output switches xsopn and xsopp (4 um and 8 um) and the sense-node switches xscn and xscp (0.5 um and 1 um) see only 0.48 V and 0.6 V of gate drive with 1.08 V at -40 C. In reset the sense node sits a few mV above vb6, the PMOS sources then carry less than the drivers, and the difference pulls the outputs below vcm through the output switches, by 55 mV early in p1 and 26 mV at its end in that deck. As the outputs recover, the 200 fF sense caps drag the sense node along, so the common mode recovers with a time constant of about 350 ns, longer than a phase. After the deck's supply ramp the outputs stood at 0.07 V, and the common mode at the end of each reset was 0.537 V, 0.574 V and 0.589 V, a factor of 0.41 a conversion toward an extrapolated 0.600 V. The copy therefore measured the converter during its recovery from the ramp. The code-dependent overdrive of the DAC (`dac-switch-timing.md`) was not the cause: with the switch fix the three figures are 0.517 V, 0.559 V and 0.575 V.

The earlier `mdac1_settling` started from its operating point, where the sense node is exactly at vb6, so it showed the steady state. A first version of the new bench, with a 20 ns supply ramp and 280 ns of reset, read 0.542 V at slow_cold (schematic).

### Fix

The bench was mended, not the circuit. `mdac1_settling` now starts with a 1 us reset after its supply ramp, which brings the common mode within about 2 mV of its steady value at slow_cold: in a copy of the deck it reached 0.561 V after 300 ns of reset, 0.589 V after 600 ns, 0.598 V after 1 us and 0.5998 V after 2 us, and a 2.5 us reset moved the hold-phase figure by only 2.4 mV. A deck that starts from its operating point with the real clock generator fails, because the stage-2 summing nodes float while stage 2 amplifies.

The recovery itself is left as it is. After the supply ramp, or any upset of the common mode such as an overdriven residue, the stage-1 output common mode at slow_cold needs about four conversions to come within 1 mV, and `adc_ramp` allows one warm-up conversion. Wider reset switches would shorten it. Hand runs of an earlier version of `mdac1_settling` at slow_cold (schematic, bias cell with K = 4, input 78.125 mV, 280 ns of reset after the ramp, 2026-12-21) compare the two:

| Reset switches | Common mode after 100, 200 and 300 ns of reset (V) | output_cm_v (V) | error_mv | Analysis time (s) |
|---|---|---|---|---|
| present: xscn 0.5 um, xscp 1 um, xsopn 4 um, xsopp 8 um | 0.540, 0.544, 0.561 | 0.539 | 0.0144 | 130 |
| xscn 2 um, xscp 4 um, xsopn 8 um, xsopp 16 um (two fingers) | 0.576, 0.592, 0.599 | 0.581 | 0.0094 | 137 |

The wider switches were not checked for their charge injection on the sense node, their load on the phases or the loop's phase margin, and `ip/ota.sp` keeps the present ones.
