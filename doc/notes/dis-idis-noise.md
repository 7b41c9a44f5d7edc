# Discharge: Idis noise dominated the reading at -2.5 mV

## Symptom

The noise model gave 2.75 uV of a normal reading at -2.5 mV from the Idis sink alone (typical,
schematic), more than the comparator, the count and kT/C together, and 5.85 uV in all.

## Cause

A steady change of Idis cancels in the reading, but its noise near the slot rate (1 to 10 kHz)
does not. At 1 kHz the sink current's noise density was 2.8e-13 A/rtHz, led by the flicker noise
of the small devices of the reference chain (the 3 um x 4 um NMOS leg, the 2 um x 10 um PMOS
pair), which the 1:10 copy passes on in proportion. Above 100 kHz it was near the shot noise of
75 nA, led by the two sink units, which ran near weak inversion with only about 0.17 V of
effective overdrive. For a source of fixed drop the charge noise of a discharge grows with the
charge and falls with the voltage spent on the source, not with the current.

## Fix

Each sink half now stands on 20 rhigh units (467 kOhm each, about 0.35 V at typical), and the
20-unit diode on one unit, so the resistor ratio sets the copy and the resistors' thermal noise
sets the current noise. The degeneration also gives each sink gigaohms of output resistance, so
the cascodes were removed. A 14.5 MOhm and 19 pF low-pass (0.6 kHz) between the diode and the
sink gates keeps the chain's flicker noise off the sinks, and the PMOS pair is 8 um x 40 um.

| Corner | Idis share at -2.5 mV, before | after |
| --- | --- | --- |
| typical | 2.82 uV | 1.04 uV |
| slow | | 0.80 uV |
| fast | 2.70 uV | 1.33 uV |

The figures come from .noise of the discharge block weighted by the model's discharge windows
(schematic). At the fast corner the rhigh units drop only 0.23 V, because rhigh is 34 % low there,
which is why the fast figure stays higher. The model bench gave 5.26 uV in all at typical after the
change, with 1.01 uV from Idis.

The sink gate settles with a time constant of 0.28 ms, so Idis needs about 2 ms after power-up.

## Cascoded and doubled sink

When Cs, Cp and Cint were doubled, Idis was doubled to 156 nA (94 nA for the short measurement,
0.6 of the whole), and the sinks were cascoded again. Without a cascode the sinks' output
resistance let VO's ramp modulate Idis, which reads as a gain error that the calibration does
not remove. The cascode gate sits 0.15 V above the sink gate, set by a 200 kOhm rppd above the
48-unit diode, behind its own 1 MOhm and 2 pF filter. The sink gate now takes about 3 ms to settle
to 0.01 % after power-up. A 1 pF capacitor on IREF stopped the trip bench's 'timestep too small'
at the trip, where the legs' drains jump with VDD through the gate ties.
