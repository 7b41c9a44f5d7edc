# Comparator: trip point depends on the time step

## Symptom

At the 30 mV/us slope the trip point moved by up to 75 uV between otherwise identical runs, and
the spread over ripple phases looked like 160 uVpp with a jagged pattern.

## Cause

With a 2 ns maximum time step the comparator's internal edges were resolved too coarsely, and
1 ns of timing error is 30 uV of trip point at that slope.

## Fix

Trip-point runs use a maximum step of 0.5 ns. Steps of 1, 0.5, 0.25 and 0.1 ns then agree
within 1 uV, and the ripple spread falls to a smooth 57 uVpp.

## Crossings

At ss with wcs passives and 85 C, ff with bcs passives and 85 C at 1.14 V, and ff with wcs
passives at 1.26 V, the trip bench still stopped on 'timestep too small' at IREF during a trip,
with the 1 pF on IREF. A 1 TOhm shunt alone did not help. The shunt with a charge tolerance of
1e-15 C, or with a truncation tolerance of 3, let the first two through with the same figures
(1.10 and 1.78 uV of spread), and the bench now uses the charge tolerance, as the offset bench does.
