# Gain-13 return ratio at high frequency

## Symptom

fe_loop reported -34 degrees of gain-13 margin at the slow process and 85 C while the crossover
near 4 MHz had 76 degrees. The return ratio rose again above 20 MHz and crossed unity near
890 MHz.

## Cause

A 10 pF capacitor from stage1 to VSS, placed there to lower the second pole at gain 51, together
with the source resistor of the output driver. Without either the peak stayed below 0.2. A
second, older peak near 250 MHz (0.44 to 0.53 before the rework) rose to 0.69 to 0.77 with the
larger input pair, and to 1.03 at slow when the gain-51 switch was narrower.

## Fix

The stage1 capacitor is gone. The second pole at gain 51 comes from 56 pF switched onto OUT by
GAIN13, and 0.5 pF on INN damps the 250 MHz peak. The return ratio above 30 MHz now peaks at 0.30
to 0.38 at gain 13 at typical, slow, fast and the slow process at 85 C (schematic, 2026-12-22).
