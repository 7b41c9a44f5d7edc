# Whole bench: the fast corner at -2.5 mV stopped at the reference source

## Symptom

The whole bench at the fast corner with -2.5 mV at the input stopped at 67 us, where the reference
slot's discharge window opens, with 'Timestep too small' and trouble at node vr_p, the plus side of
the 2 mV source that floats on VCM.

## Cause

vr_p had no capacitance of its own. It reaches the IP only through 100 Ohm and the pad, and the
1 TOhm shunts that let the other corners through did not give the step control enough to hold on
to it when the discharge and the chopper's select changed at one edge.

## Fix

The reference gets its 1 nF output decoupling from vr_p to ground in the whole, offset and latch
benches, as a decoupled reference has. The same case then ran to the end.
