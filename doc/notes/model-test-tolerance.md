# Model: a doubled kT/C term passed its test

## Symptom

With the number of samplings of Cs and Cp halved in the model, every test still passed, although
the kT/C term then came out at 1.66e-13 V^2 against 3.31e-13 V^2 expected.

## Cause

pytest.approx has a default absolute tolerance of 1e-12. The model's variances are 1e-10 V^2 and
below, so every comparison of such figures passed whatever the relative tolerance.

## Fix

The model's tests compare through a helper that keeps the relative tolerance and sets the
absolute one to zero. A halved kT/C term, a swapped sign of the bias samples, a dropped bias-half
term, the input slot's source noise in every slot, a wrong capacitor in the trip term, a missing
gain in the sample weights, a doubled count variance and a halved window all fail a test now.
