# Stage-1 OTA noise above its share

## Failure

The noise testbench gives 102 uV input-referred at slow_hot (95 uV at typical), against a budget of about 90 uV. The kT/C terms are on budget (57 uV for stage 1, 19 uV for stage 2). The hold-phase noise of stage 1 (OTA, DAC switches and load) is 82 uV, where the budget allows 60 uV for the OTA.

## Cause

Most of the hold-phase noise comes from the first stage of the OTA. At slow_hot the input pair gives 67 uV (channel thermal noise 56 uV, induced gate noise 29 uV, flicker 24 uV) and the cascoded NMOS sinks 35 uV. The DAC switches give 19 uV, and the second stage and the nulling resistors together 22 uV.

In this loop the integrated output noise scales as kT / (beta Cc) times (1 + gm3/gm1), because a higher input gm also widens the noise bandwidth. More input gm alone therefore does not help, and with Cc = 0.4 pF and beta about 0.1 the first stage stays near 75 uV.

## Fix

The fix is in the OTA, and it is not yet applied. To reach 60 uV, you must roughly halve the first-stage noise power, which can be done in two ways:

- Raise Cc, and raise the tail current in proportion so that the loop bandwidth stays the same. Noise power falls as 1/Cc, at a cost in power.
- Run the sinks at a lower gm/ID (longer devices at the same current), which lowers gm3/gm1. Going from gm/ID 9 to 5 takes their 35 uV to about 26 uV, which alone brings the hold-phase noise to about 78 uV, and it also helps the offset.

Settling has little margin to trade. At slow_cold the stage-1 loop crosses over at 7.1 MHz (tau about 22 ns, against the 27 ns budget), so Cc can only rise by about 20% at the present current.

The noise figures come from `signoff sim signoff/adc.toml noise` at typical and slow_hot on 2026-12-20.

For the stage-1 loop margin, the nulling resistor has since grown from 10 kohm to 18 kohm, the second stage to seven fingers and the first-stage sense caps to 100 fF. The noise figures at every corner and crossing after that change are in `ota-loop-margin.md`.
