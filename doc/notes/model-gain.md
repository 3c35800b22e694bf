# Model gain against the gain deck

## Failure

The first model at typical put the stage-1 dither-path gain at 0.99491, from the OTA's DC transfer over the residue range, the arrays' capacitances with the extracted wiring and the OTA input's gate capacitance. The gain deck of `adc_ramp`, run over two conversions in the model bench (+10 mV input, r = -1 then +1, residues read as p2e falls), measured 0.99084 on the extracted core, so the model was 0.41% high against the `model_gain` limit of 0.2%. The two-conversion deck reads the same gain as the full gain deck of ten conversions (0.990872 against 0.990838 in the CI run of commit 64ab11d at typical).

## Cause

The model took the dither plates to swing by exactly the ideal reference, while in the converter they reach vrefp and vrefn through the references' source impedance and the DAC switches, with the ladder's 312 uA and the comparators' charge on the same nodes. The gain deck's differential plate step between r = -1 and r = +1 at the instant the residue is read was 0.99748 V at typical instead of 1 V, 0.25% low.

## Fix

The model bench's gain deck also reads the dither plates' differential step as p2e falls, and the model scales both the DAC and the dither terms of the residue by that step over its ideal value (`reference_scale`). The model then reads 0.99240 against the measured 0.99087 at typical, 0.15% high. In the CI run of 2026-12-22 on commit 9b17e77 the difference was 0.154% at typical, 0.173% at slow_hot, 0.059% at slow_cold and 0.146% at fast_cold. What is left is not run down. The charge that the dither switches inject differs between the PMOS path to vrefp and the NMOS path to vrefn, and it moves with r, so it is a candidate; the model carries no switch charge.
