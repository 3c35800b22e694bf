# Busy test against a sine

## Failure

The busy test first rejected a window when one dither-free back-end value held more than 1/32 of the conversions of either sign of r. In the model at typical, with the comparator thresholds drawn at 3 mV sigma and 3 mV systematic, the 2^22-conversion window of a -1 dBFS sine near fs/8 was rejected: one value held 66,444 conversions of one sign against the limit of 65,536 (3.17% against 3.125%). The bit-exact model of the logic showed the same on 2^18 conversions for gains of 0.98, 0.985 and 1.02.

## Cause

A sine spends most of its time near its peaks, so the value that its peak lands on collects about (1/pi) sqrt(2/A) of the conversions (A the amplitude in LSBs) on top of its share from the sub-ranges that the sine crosses. With the ideal thresholds the largest share was 2.6% to 2.9%. Smaller sines crowd more: 3.4% at -3 dBFS, 4.9% at -6 dBFS, 6.0% at -20 dBFS and 8.5% at -30 dBFS (largest share for one sign, 2^22 conversions, same thresholds). With 1/32 the calibration would update only for sines within about 1 dB of full scale.

## Fix

The share limit is 1/8 of the 2^21 conversions expected for each sign (`SHARE` in `rtl/correlator.sv`, `SHARE_BITS` in `model/calibration.py`), so sines down to about -30 dBFS are accepted. An input parked on one value for all but a short burst still puts nearly every conversion on one or two values and is rejected. The 16-value test now decides on its own for inputs of 8 to 15 values, which the logic case `distinct_edge` covers (16 levels accepted, 15 rejected). Each counter is 19 bits wide instead of 17, 392 flip-flops more.

The histogram has since been replaced by a bitmap and three value counters for each sign with the same share limit,
which keep these verdicts (`doc/notes/busy-test-size.md`).
