# Model: Idis flicker hung on the lowest simulated frequency

## Symptom

With each slot's variance taken alone and the three slots added by the squares of their weights,
the Idis share of the reading at -2.5 mV was 3.70 uV at typical for a sink spectrum that starts at
1 Hz, 4.00 uV when its 1/f slope was carried down to 0.1 Hz and 4.28 uV down to 0.01 Hz. The
figure had no limit as the lowest frequency fell.

## Cause

The sink's current noise is 1/f below about 10 kHz, and a slot alone integrates it over a
discharge of up to 46 us with no difference to take it out. Across a reading, however, a slow
change of Idis scales Toff, Tref and Tx alike, and the calibration removes it, because the
weights of the three slots sum to zero. Adding the slots as independent ignores that.

## Fix

Every source is now integrated over one kernel for the whole cycle: the events of the three slots
at 0, 166 and 332 us, each with its weight. The Idis share is then 2.75 uV at typical for all
three lowest frequencies. The bench still prints the reading with the slots taken as independent
(6.37 uV at typical against 5.85 uV), so that the difference stays visible.
