# Supply ripple moved the reading by 250 uV

## Symptom

The first whole-circuit run read 993 uV for 1.000 mV in the quiet cycle and 741 uV with the
50 mVpp, 3 MHz ripple on. The input slot's discharge time fell by 0.68 us, while the offset and
reference slots moved by less than 0.1 us.

## Cause

The front end's output followed the supply almost one to one from 3 to 15 MHz. Its PMOS output
stage is diode-connected through the Miller capacitor at those frequencies, so OUT rides on VDD.
OUT reaches INN through the string and pulls the tail of the input pair, and in the source half
the positive input sits on the 10 kOhm thermopile, where the pair's 5 pF of gate capacitance
drags it along. The output ripple is sampled at the same phase in both halves, but its size
differs between the half on 10 kOhm and the half on VCM, so it does not cancel. Ripple on the
tail's bias and on the cascode gate added to it. A small-signal test of the supply-to-output
transfer with the positive input on 10 kOhm and on 10 Ohm showed a difference of 0.31 at 3 MHz.

## Fix

The tail and sink gates are filtered (500 kOhm, 5 pF) and the cascode gate is held to VCM by
5 pF, which halved the error. The rest needs the amplifier's own supply rejection at high
frequency, see fe-*.md for the compensation.
