# PMOS cascodes at 1.14 V and 85 C

## Symptom

The loop was about 10 % slower at the slow process and 85 C than the capacitor corner explains,
and the operating point showed the source cascodes in triode there (0.19 V across them against
0.21 V needed) while the PMOS sources had 0.09 V to spare. The same held at the fast process,
85 C and 1.14 V, and a wider input pair, with its higher tail, made it worse.

## Cause

The cascode gate came from a lone diode at about 0.6 V overdrive. Hot, its gate-source voltage
grew faster than the sources' saturation voltage, so the split between sources and cascodes
moved towards the sources. At 1.14 V the two share only about 0.5 V above the fold nodes.

## Fix

The cascode gate is a replica of pb1, a diode at the sources' density, less 0.24 V across
28 kOhm of rppd. The cascodes are wider for a lower saturation voltage. Margins above saturation,
schematic, 2026-12-22:

| Corner | PMOS source | cascode |
| --- | --- | --- |
| slow, 1.14 V, -20 C | 0.070 V | 0.112 V |
| typical | 0.077 V | 0.120 V |
| fast | 0.076 V | 0.143 V |
| slow process, 1.14 V, 85 C | 0.087 V | 0.014 V |
| fast process, 1.14 V, 85 C | 0.069 V | 0.030 V |

The sources keep the larger share, because their drain voltage sets how much of the supply
ripple reaches the fold nodes.
