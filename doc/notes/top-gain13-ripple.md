# Ripple shift at the negative end of gain 13

## Symptom

`make range` (commit 1711f4c, short measurement, schematic) reads a ripple shift of +11.1 uV at
-10 mV in gain 13 at the fast corner, +7.49 uV at slow and +6.15 uV at typical, against 5 uV. At
+10 mV the shift is 1.6 to 3.4 uV, and every gain-51 case stays within 2.4 uV.

## Cause

The comparator's trip moves with the ripple's phase by about the same amount of VO in both
ranges, but in gain 13 one microvolt of input is a quarter of the charge, so the same spread is
four times larger when referred to the input. At -10 mV the slot weights add up to 4.5, as at
-2.5 mV in gain 51. Holding the gain-13 shift within 5 uV asks for a trip spread of about a
quarter of the gain-51 one, or about 56 dB of preamp gain at 3 MHz, against 42 to 50 dB.

## Fix

None yet. The comparator already trips on VG, its bias copies are filtered with their gates tied
to their sources, its input pair is small, and Cs was doubled, each of which reduced the trip
spread. A third preamp stage or a larger first-stage gain at 3 MHz is the candidate. The case is
a row of the project's configuration (range_g13_ripple, at fast) and stands in signoff/pending.
