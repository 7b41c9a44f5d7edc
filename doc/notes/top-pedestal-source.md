# Pedestal taken from VCM carried the input into the next slot

## Symptom

With Cp's left plate switched to VCM in the source half, each slot's pedestal depended on the
slot before it, which reads as an error that grows with the input and that the calibration does
not remove.

## Cause

VCM carries the string's signal current, which returns through the chip's 1 kOhm to the 100 nF
outside. That current changes with the input and with the chopper's half, so VCM moves by a
fraction of a millivolt with the signal and settles with the 0.1 ms time constant of the outside
network, longer than a slot. Cp times VCM then carried part of each slot's input into the next
slot's pedestal.

## Fix

Cp's left plate goes to VCMS, the integrator's quiet tap, which no signal current reaches. Cp is
112 fF (8.6 um square), so the pedestal is about 85 fC at VCMS of 0.76 V, 1.3 times the charge
of -2.5 mV at gain 51. The integrator lost its VCM port and the inverter that drove the VCM
switch. The pedestal now follows the rppd corner with VCMS, by about 12 %, and the short window
at +2.5 mV with wcs passives and 85 C is kept as a run of make crossings.
