# Whole and offset benches took 500 points a microsecond

## Symptom

The whole-circuit bench took 21 minutes at typical and the offset bench 5.6 minutes, far over
what 3 corners and 90 mismatch samples allow in CI.

## Cause

Both decks gave `.tran 2n ...` with no maximum step, and ngspice then caps the internal step at
the print step, so every microsecond had at least 500 points whatever the circuit did.

## Fix

The print step is 20 ns. ngspice still refines around every edge through its truncation-error
control and the sources' breakpoints. The offset bench's figure moved by 0.05 uV, and the run
took 1.4 minutes instead of 5.6.
