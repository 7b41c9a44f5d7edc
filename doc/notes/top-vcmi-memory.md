# VCMI remembered the previous slot

## Symptom

The offset bench read a residual offset of 17.8 uV at typical with no mismatch. VO after the
input slot's reset sat 2.5 mV away from where the offset slot had started, and drifted during the
hold that follows the reset.

## Cause

VCMI was taken from its rppd tap through 600 kOhm onto 5 pF, a 3 us filter meant to keep the
supply ripple off it. The OTA's input pair kicks VCMI by a few millivolts whenever VO slews, and
behind 600 kOhm that kick was still decaying through the next slot, so each slot integrated on a
moving reference. The error depended on what the previous slot had done.

## Fix

VCMI is now its own low-impedance tap, 60 uA into one 12.6 kOhm unit with 10 pF (0.13 us), like
VCMS. The residual offset at typical fell to -4.0 uV, and to -0.9 uV with the reworked front end,
whose remainder is mostly gate current of the source-path switches through the 10 kOhm source
(see fe-supply-ripple.md).
