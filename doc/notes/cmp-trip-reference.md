# Comparator: the trip moved with the ripple's phase

## Symptom

The trip bench (`benches/trip.sp`, typical, short measurement, schematic) moved the trip point by
-18 to +16 uV, referred to the input, over 12 phases of the 50 mVpp, 3 MHz supply ripple, a
spread of 34 uV against the 2 uV that the reading can afford at -2.5 mV. The whole bench had passed
at 1.000 mV only because its three trips happened to fall at phases that cancelled.

## Cause

The comparator compared VO with VCMI. VCMI jumped by about 4 mV at each supply edge (5.5 mVpp),
because the PMOS mirror and cascode gates of the discharge block did not follow the supply at once,
so the 60 uA tap current carried a spike at every edge. The OTA drove VO after VCMI only with its
loop delay, so VO - VCMI carried spikes of 3.7 mVpp that decayed in about 50 ns, and the trip
landed early or late by up to 20 ns depending on where it fell against them.

## Fix

The comparator's reference input is now VG, the integrator's summing node. VO - VG is the charge
on Cint over Cint, so a movement of VCMI, which the OTA passes to VG and VO together, reaches the
comparator only through the small capacitance of VG to ground.

That exposed a second path. With VCMI held by 10 nF, VO - VG still carried 445 uVpp, and an AC run
gave |VO - VG| / |VDD| = 4.8e-3 at 3 MHz, but 2.4e-4 with the comparator's reference moved off VG.
The comparator's input device coupled the ripple of its own tail and cascode source (20 % of the
supply ripple at drain1p) into VG through its gate capacitance. The comparator's bias copies now
take their gate through a 2 us filter (1 MOhm, 2 pF), and its PMOS bias and cascode-bias gates are
tied to VDD by 2 pF each. The discharge block's mirror and cascode gates are tied to VDD by 5 pF
each, which halves VCMI's ripple (9 % to 4 % of VDD at 3 MHz).

The first 9 of the 12 phases of the short measurement then lie within 3.1 ns, or 1.0 uV referred
to the input (trip bench, typical, schematic, after these changes).

## Bench

The first trip bench delayed the ripple against the whole run, which moved the ripple's phase at
the reset, the charge and the window edge together with its phase at the trip, and one such
sweep read 0.4 uV where the trip alone moved by 13 ns. In the converter the clock keeps the ripple
at one phase against every window edge and only the trip moves, so the bench now keeps the ripple
fixed and steps the integrated charge by one twelfth of a ripple period of ramp.
