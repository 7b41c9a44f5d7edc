# Front-end DC gain

The Miller amplifier reached only 60 to 69 dB, because this kit's NMOS has an Early voltage near
2 V at the 0.15 V that the slow-corner headroom left across the input pair and its cascode. The
closed-loop gain sat 1.9 to 4.7 % below the string ratio of 50.92, and at the slow corner the
incremental gain changed by -1.2 % and +2.5 % at 0.30 and 0.90 V, because the output PMOS carried
the string current.

The folded-cascode amplifier reaches 62 to 68 dB, a loop gain at gain 51 of 25 (fast) to 49
(slow). The gain error is calibrated out, but its dependence on the output is not. The NMOS driver
with a PMOS current-source load keeps the incremental gain within these limits of its value at
0.60 V:

| corner | at 0.30 V | at 0.45 V | at 0.75 V | at 0.90 V |
| --- | --- | --- | --- | --- |
| typical | -0.05 % | +0.05 % | -0.19 % | -0.64 % |
| slow | -0.06 % | +0.03 % | -0.15 % | -0.57 % |
| fast | -0.08 % | +0.11 % | -0.36 % | -1.19 % |

The output stage now runs at 230 uA with a 200 Ohm source resistor. The static transfer at
-2.5 mV is in fe-output-linearity.md.
