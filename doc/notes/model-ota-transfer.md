# DC transfer of the held stage-1 OTA

## Failure

The model's hold deck closes the floating summing nodes at DC through 1 TH inductors and sweeps an offset to move the output over the residue range. With the whole output fed back (summing node at output - vcm + vcmi plus the offset), the operating point at typical needed source stepping, the sweep stopped one step past zero with gmin stepping failed, and with a larger iteration limit the first points of the sweep found an output stuck at 0.063 V while the offset asked for 0.5 V. The same deck with the mismatch drawn went through.

## Cause

The nominal circuit is symmetric, and with a loop gain of about 2,000 through the DC closure the solver took a branch with the output stage out of its range at the first point of the sweep, which the continuation then followed. Node order mattered too: renaming an unused node changed the outcome.

## Fix

The DC closure feeds back a tenth of the output, so the sweep spans plus and minus 50 mV of offset for plus and minus 0.5 V of output. The first fix also tightened the deck's tolerances (reltol 1e-6, gmin 1e-15) and allowed 50 gmin and 50 source steps, which carried typical through, but then the operating point failed at slow_hot, slow_cold and fast_cold, in the loaded bandwidth deck too. With the corner's own options (reltol 1e-4, the default gmin) and a larger DC iteration limit (itl2 500) the operating point and all 41 points come out at slow_cold, and at typical the open-loop gain agrees with the tight run within 0.05% (1,984.9 against 1,984.3 at 0.2 V of differential output, 1,889.4 against 1,888.5 at 0.375 V). The summing-node voltage is read directly, so the gain does not depend on the closure's fraction.

In the CI run of commit 3315377 the sweep with the mismatch drawn found the stuck output again at slow_cold, over the first half of a sweep that started at -50 mV of offset: the output sat at 17 mV, the model read an OTA offset of -18.9 mV and a redundancy margin of -11.9 mV, while every row passed. The sweep now runs from zero offset outward in both directions, which gives all points at slow_cold with and without mismatch (OTA offset -0.93 mV), and the bench stops with a reason when a summing node lies more than 5 mV from its closure or the output does not fall steadily as the offset rises.
