# Reservoir droop at the fast corner

After the reservoirs were added, fe_step at the fast corner settled in 2.3 us because of a 120 uV
tail, while typical and slow were clean.

At ff and 85 C a 5u/0.3u NMOS leaks 70 nA when off. The chop_t pull-down drained reservoir_t by
several mV/us through the source half, and a resistive feed on reservoir_t added its own recovery
ramp. The chop NMOS gate follows that level, and its channel charge flows into the 10 kOhm node.

The pull-downs are now three-high stacks of 0.5 um devices, the pull-ups are 0.3 um long,
reservoir_t has no resistive feed (a diode-connected keeper defines it at DC), and each
reservoir holds 10 pF. The fast-corner tail is now under 25 uV.
