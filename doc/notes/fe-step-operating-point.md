# fe_step's operating point at the slow corners

## Symptom

During the rework several netlists stopped fe_step at the slow corner or at the slow process and
85 C with "Transient op failed, timestep too small", every node at nan. Removing any one device
of the failing netlist, even a capacitor, let it converge again.

## Cause

At fe_step's tolerances (reltol 3e-6, abstol 1e-13, vntol 1e-8) Newton never converges from
scratch and the operating point rests on dynamic gmin stepping. On the failing netlists that
stepping failed, and so did true gmin and source stepping. The same deck converges with abstol
1e-12 or reltol 1e-5.

## Fix

None in the circuit. The final netlist converges in fe_step at typical, slow, fast and the slow
process at 85 C, and with the planted Miller fault at the three corners (2026-12-22). Any later
change to the front end should be followed by fe_step at the slow corners before it is trusted.

## Slow corner after the sink cascode

Once the discharge sink was cascoded behind its 1 MOhm gate filter, fe_step's operating point at
the slow corner failed at reltol 3e-6 (singular matrix at a string node, then gmin and source
stepping failed). More iterations, more gmin and source steps, and a 1 TOhm shunt did not help.
At reltol 1e-5 the operating point converges and fe_step reads 742 ns at slow, against 743 ns
before the change.
