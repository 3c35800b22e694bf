# Wide PMOS fingers in the OTA

## Failure

The first OTA operating point gave 9 uA in the 24 um tail where 30 uA was expected from the 8 um, 10 uA reference, so the output common mode sat 120 mV low.

## Cause

The sg13_lv_pmos model loses current per micron when a single finger is wider than about 10 um. At the same bias, 24 um drawn as one finger carried 9.0 uA, while three 8 um fingers carried 30.1 uA. The NMOS current per micron also rises with finger width (2.3 uA/um at 2 um against 4.2 uA/um at 20 um), so mirror ratios hold only between equal fingers.

## Fix

Every PMOS in the OTA uses fingers of 8 um or less (`ng`), and each mirror or replica is drawn from fingers of the same width as the device it copies. The second-stage replica is one 2.26 um finger of the seven-finger driver for that reason.

The currents come from short operating-point decks run outside the project on 2026-12-20, which are not kept.
