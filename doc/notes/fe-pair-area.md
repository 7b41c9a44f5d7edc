# Input pair area

## Symptom

An 840u/1.4u input pair made the offset bench read -8.8 uV at the fast corner (one sample and
nominal alike). A 1200u/0.25u pair took the every-slot noise at the fast corner to 0.86 uV, but
the supply figure |H10k - H10| at 3 MHz rose from 0.004 to 0.016 at typical.

## Cause

Both follow the gate of INP. The pair's own gate tunnelling, about 0.85 pA/um^2 at the fast
process and 85 C with 0.25 V across the oxide, flows out of AMP_P and through the thermopile in
the source half, about 1 nA for the 1180 um^2 pair. Short channels tunnel less for their area.
The fold nodes carry 4 to 8 mV per volt of supply
ripple and the tail about 0.5 mV per volt, through the cascodes' drain junctions, the sources'
gate error and the pair's short-channel drain coupling. The pair's gate capacitance hands that to
AMP_P, which sits on 10 kOhm only in the source half.

Longer channels made both worse at the same noise, and deeper weak inversion raised the tail and
with it the fold nodes, which the PMOS sources and cascodes can't spare at 1.14 V and 85 C.

## Fix

The pair is 500u/0.25u, the same area as before. Short and wide gives less flicker noise, more
transconductance and less tunnelling for the area (at the fast process and 85 C: 1.76 against
2.15 nV/rtHz at 400 kHz, 13.2 against 9.5 mS, 80 against 170 pA). The PMOS gate capacitors on
pb1 and pb2 are four times larger and the cascodes' wells sit on their sources, which lowers the
fold ripple. The supply figure is now 0.0022, 0.0028 and 0.0013 at typical, slow and fast
(schematic, 2026-12-22, against 0.0040, 0.0050 and 0.0016 before).
