# VCM follows the string current

With VCM fed through 1 kOhm and 100 nF, fe_step reported 3.6 us, because OUT kept rising by
0.16 mV/us until the end of the hold. The string returns its current to VCM; the 16 uA step of a
full-scale chop charges the pad capacitor, and OUT follows VCM with unity gain.

The ramp is a property of the board's VCM. It is proportional to the signal, so the reference slot
carries it too and the calibration removes it, and the whole-circuit bench keeps it. fe_step and
fe_loop put 10 uF (with 20 mOhm) at the pad, inside the specification's "at least 100 nF", so that
the figure measures the amplifier.

In fe_loop the same movement spoiled the low end of the return ratio at ss and 85 C, where the
amplifier's response to VCM departs from unity: T read -170 degrees at 100 Hz while a double
injection gave 1 degree. The crossover was unaffected.
