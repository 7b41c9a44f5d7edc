# Static transfer of the front end

## Symptom

A DC sweep of the front end in the source half, from -2.5 to +2.5 mV, departed from the line
through 0 and +2 mV by -4.1 uV (input-referred) at -2.5 mV at the fast corner, and by -2.2 and
-1.6 uV at typical and slow.

## Cause

The loop gain at gain 51 is only 25 to 50, and it changes with the output level because the
output stage's current swings with the string current. With a lower-resistance string the swing
grows.

## Fix

The output stage runs at 230 uA instead of 115 uA, and its driver has 200 Ohm of rppd in the
source. 150 Ohm left the fast corner at -2.4 uV and 300 Ohm bent the other two corners by
+1.3 uV. With 200 Ohm, schematic, 2026-12-22:

| Corner | -2.5 mV | -1 mV | +1 mV | +2.5 mV |
| --- | --- | --- | --- | --- |
| typical | 0.64 uV | 0.00 uV | 0.07 uV | -0.15 uV |
| slow | 0.71 uV | 0.05 uV | 0.04 uV | -0.12 uV |
| fast | -1.08 uV | -0.56 uV | 0.30 uV | -0.50 uV |

A string of 8u units instead of 6u bent the fast corner by -4.6 uV again.
