# Tunnelling return that does not follow VDD

## Symptom

At the fast process, 85 C and 1.14 V the offset bench read -7.3 uV, and 0.6 uV at 1.26 V.

## Cause

The ON PMOS switches on the source path (the VIN select and the chop switch) draw gate current
out of the source node, set by their fixed 0.6 V across the oxide. An NMOS with its gate on VQ
returned a matching current, but VQ follows VDD and the tunnelling is exponential in the gate
voltage, so the return fell by a factor of three from 1.26 to 1.14 V. In the front end as it was
then, the DC drop across the thermopile in the source half moved by 7.1 uV over that range at the
fast corner, 5.6 uV of it from NMOS gates on VQ or on reservoir_t.

## Fix

The return on VQ is removed. A 64u/2u NMOS on INP takes its gate from VCM plus 0.33 V, 4 uA from
an IBIAS mirror into 78 kOhm of rppd, filtered by 6 MOhm and 5 pF. That level moves by 18 mV
over the supply range. The VIN select's NMOS is 10u instead of 40u, since its gate also sits on
VQ. What follows VDD now is the chop NMOS on reservoir_t and smaller leakage paths.

DC drop across the thermopile in the source half, schematic, 2026-12-22 (a positive drop reads as
a negative offset):

| Corner | 1.14 V | 1.20 V | 1.26 V |
| --- | --- | --- | --- |
| fast process, 85 C | 3.0 uV | 0.9 uV | -1.6 uV |
| typical process, 27 C | 1.5 uV | 1.2 uV | 0.7 uV |

The offset bench, nominal devices, reads -3.1 uV at the fast process, 85 C and 1.14 V, 1.2 uV at
the fast corner, -0.5 uV at typical and 0.2 uV at slow. The level follows the rppd corner, which
moves the return by about a quarter at the fast corner, and the return is not trimmed.

## Crossings

`make crossings` (commit 1711f4c, schematic, three mismatch samples a crossing) reads -3.7 to
-2.1 uV at the fast process, 85 C and 1.14 V with bcs passives, so the case above is mended. At
the fast process, 85 C and 1.26 V with wcs passives it reads +7.4 to +9.9 uV, against 5 uV. The
return level is IREF times an rppd resistor, so the wcs resistor corner raises it, and the return
then gives more current than the switches draw. No fix is made yet. A level taken from a device
of the same kind as the switches' gates, rather than from a resistor, would follow the process
and not the resistor corner. The case stands in signoff/pending.
