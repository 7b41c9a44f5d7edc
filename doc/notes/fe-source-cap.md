# Capacitor on the source node

## Symptom

A 6.5 pF capacitor on the source node took the thermopile term from 2.9 to 2.3 uV at typical,
but fe_step took 932 ns at the slow process and 85 C (597 ns without it).

## Cause

The source node now settles with 10 kOhm times its capacitance. Three things disturb it at the
edge into the source half: the chop and bias switches' charge (about +12 fC at zero input), the
charge that AMP_P takes from it (negative for a positive input), and the pair's gate charge
returned while the loop settles (delayed, positive for a positive input). Without the capacitor
all three decay in about 25 ns and the first even speeds the step. With it they leave a tail of
several hundred microvolts at the output.

## Fix

The capacitor is 4.5 pF. A compensating capacitor from chop_b to the source node nulled the
charge at zero input, but the best size differed between corners and several sizes made
fe_step's operating point fail at the slow corners, so there is none. fe_step, schematic,
2026-12-22:

| Source node capacitor | typical | slow | fast | slow process, 85 C |
| --- | --- | --- | --- | --- |
| 2.2 pF | 650 ns | 676 ns | 636 ns | 739 ns |
| 3.3 pF | 665 ns | 711 ns | 662 ns | 763 ns |
| 4.5 pF | 601 ns | 741 ns | 676 ns | 793 ns |

The 2.2 and 3.3 pF rows are with the 10 pF stage1 capacitor of fe-gain13-peak.md, the 4.5 pF row
with the final netlist.
