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

## Capacitor returned to VCM

With the capacitor on VSS the whole circuit read -2.5 mV with an error of +14.1 uV and 1.000 mV
with -5.6 uV at typical, a gain error of about -0.56 % in the input slot alone. The string's
current, 51 times the input over about 5 kOhm, flows into VCM in every source half and moves the
pin at about 0.2 mV/us against its 100 nF. The string's foot follows VCM at once, but behind the
10 kOhm source the source node lagged it by the node's time constant of about 50 ns, about 10 uV
at 2 mV. The reference, behind 100 Ohm, did not lag. With the capacitor returned to VCM the
source node follows VCM through it, and the same runs read +3.1 uV at -2.5 mV and -2.5 uV at
1.000 mV (whole, typical, schematic).
