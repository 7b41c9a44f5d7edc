# Extracted wiring against the estimates

The extracted front end (capacitance only, layout of commit 8431d47) carries far more wiring
capacitance on its inner nodes than the schematic's estimated wire loads. fe_settle_drawn still holds
at typical with 656 ns against 900 ns, but it is 95 ns slower than the schematic.

| Net | Extracted, fF | Estimate, fF |
|---|---|---|
| src (chopper) | 87 | 10 |
| amp_p | 90 | 15 |
| inn | 107 | 10 |
| tail | 232 | 10 |
| fold1, fold2 | 140 each | 5 each |
| stage1 | 82 | 10 |
| nmir | 83 | 5 |
| OUT | 255 | 40 |
| VCM | 156 | 20 |

Much of it lies inside the devices' own footprint. src and amp_p each see about 25 fF to VCM, whose
stripes and well sit beside and under theirs in the switches. The tail net includes the gate straps of
both folding devices, and each fold node includes the well of its folding device, which sits on the
node by design. The source nodes (VIN, VREF, src and amp_p) see 0.32 fF in all to VDD, the pins driven
from VDD and the amplifier's bias nets, 0.31 fF of it to nsink, inside the 1 fF budget.

The fold nodes' well capacitance moves the amplifier's non-dominant pole. fe_loop has not been run on
the extracted layout, so the phase margins on the drawn front end are still unknown.
