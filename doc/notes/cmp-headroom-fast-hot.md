# Comparator: first stage out of headroom at fast, hot and 1.14 V

## Symptom

With the PMOS current sources on the first stage's outputs, the preamp gave 45 to 51 dB at
3 MHz at the three corners but only 36 dB with fast devices at 85 C, 1.14 V and high-side
resistors.

## Cause

At fast and hot the input pair needs only 0.28 V of gate-source voltage, so its tail sits at
0.52 V under the 0.80 V input. The pair, the cascode and the load then need more than 1.14 V, and
the cascode fell into triode. The load drop could not simply be reduced, because the PMOS sources
on the outputs needed about 0.3 V to stay saturated at the fast corner, where the rppd is 10 %
low, while the fast-hot case needed less than 0.4 V with the rppd 10 % high.

## Fix

The PMOS sources now feed two thirds of the pair's current in at the cascode sources, where they
have 0.5 V and can run at a large overdrive for low noise. The rppd loads carry only the cascode
current and drop about 0.3 V at every corner. The second stage's NMOS pair was narrowed to raise
its gate-source voltage, and the inverter gain stage runs at 1.25 uA to take capacitance off
out2. The preamp now gives 42.2 dB at 3 MHz at the fast corner and 44.5 dB or more at the
crossings.

## Open case

At fast devices, 85 C, 1.14 V and high-side passives the cascodes still run with only 0.1 V
across them, so they shield the pair's drains less well. The ripple spread of the trip point
there is 133 uVpp at 8.9 mV/us and 155 uVpp at 30 mV/us, so the short measurement misses the
140 uVpp of the three corners by 15 uVpp at this crossing. The typical, slow and fast corners
stay under 82 uVpp.
