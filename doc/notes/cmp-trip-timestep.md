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
