# Output step coupled into the bias filter caps

## Symptom

The first complete drawing of the reworked front end passed DRC and LVS, but fe_step on its
extraction settled in 1,244 ns at typical, 1,022 ns at slow and 1,709 ns at fast, against 900 ns.
After the overshoot the output crept back by 80 uV at typical and 127 uV at fast with a time
constant near 1 us, more than the 62 uV band.

## Cause

The top plate of cbf2 (nsink) stood 2 um beside that of cl51b (OUT), and cbf (nbias) 2 um beside
ccx (zero). The extraction gave 5.6 fF from OUT to nsink and 4.1 fF from zero to nbias. The 124 mV
output step kicks nsink by about 86 uV through its 8 pF filter cap, which shifts the sink currents
that set pb1, pb2 and pbo. Copies of the extracted netlist, run at typical with parts of the wiring
capacitance removed, showed it:

| Removed from the extracted netlist | fe_step at typical |
|---|---|
| nothing | 1,244 ns |
| every capacitor on an output net (OUT, zero, stage1, cl51, sout, nmir) | 774 ns |
| the capacitors of nbias, of pb1 and pb2, or of pbo (three runs) | 1,205 to 1,242 ns |
| the 5.6 fF from OUT to nsink alone | 769 ns |

The next extraction showed 4.2 fF from reservoir_b to src, where csrc stood 2 um under cres_b1. The
reservoirs sag 20 mV at every chop edge.

## Fix

cft, cbf2 and cbf now stand in a column of their own, 10 um right of the output caps, and csrc is
10 um from the reservoir caps above it. The extraction has 0.08 fF from OUT to nsink, none from zero
to nbias and 0.02 fF from reservoir_b to src. fe_step gives 779 ns at typical, 802 ns at slow and
642 ns at fast on the extracted layout (`signoff run signoff/frontend.toml`, commit 4f09569).
