# Comparator: time step too small at IBIAS

## Symptom

Two of the rippled trip runs stopped with "timestep too small" at node ibias, just as DOUT
switched its 2 pF load.

## Cause

In the bench an ideal current source fed the IBIAS diode directly, so the node had only gate
capacitance, and the step of supply current at a ripple edge that coincided with the DOUT edge
left the solver without a usable step.

## Fix

IBIAS carries an estimated 10 fF of wire inside the block, and the bench adds 20 fF for the route
from the discharge block. Both runs then converge and agree with their neighbours in phase.
