# Charge kick at the chopper edge

A PMOS-only chop switch and an NMOS-only bias switch, both on one gate net, kept every source-path
gate at VSS in the source half, but fe_step then showed the output dropping to 0.34 V after the
step before it recovered.

Both switches inject charge of the same sign when the net falls, and the NMOS turns off about
0.8 V before the PMOS turns on, so AMP_P floated in between and followed the gate down by tens of
millivolts. Fifty-one times that slews the output.

The chop and bias switches are now equal transmission gates driven by chop_b and chop_t, so the
gate turning off hands its charge to the one turning on and the N and P overlaps cancel. An N:P
width ratio of 0.8 nulls the net charge into AMP_P at typical. With a ratio of 1 the kick was
+8 mV and the output overshot by 14 %; with 0.7 it was -4.5 mV and settling took 716 ns instead
of 600 ns.

With 4.5 pF on the source node the remaining charge decays through the thermopile in about 80 ns
instead of 25 ns, so it no longer speeds the step at the slow corners. fe-source-cap.md records
why it is not compensated.
