# Comparator: low NMOS output resistance

## Symptom

The first version of the two-stage preamp reached only 39 dB at 3 MHz, and its bias currents
came out up to 22 % above their nominal mirror ratios.

## Cause

The sg13_lv NMOS has a low output resistance even at long channels (about 6 uS at 10 uA for
L = 2 um, at 0.3 V across it), so a mirror-loaded stage with a short NMOS pair gains only about
20. The current errors came from mirroring between devices of different finger width, whose
threshold differs through the narrow-width effect, on top of the drain-voltage difference.

## Fix

The second stage uses a 4 um NMOS pair with a 2 um PMOS mirror, the first stage is cascoded, and
the bias mirrors use 2 um channels with 4 um fingers like the 10 uA diode. Only the 1.25 uA sink
of the inverter gain stage has a narrower finger, which moves the trip point by a few uV.
