# fe_step at the slow corner without wire loads

## Symptom

Once the cparasitic wire loads were removed from the front end's schematics, fe_step on the
schematic stopped at the slow corner with "Transient op failed, timestep too small", naming the
diode xclamp of the input protection (`signoff sim signoff/frontend.toml fe_step --schematic`,
commit b43e681). The same deck settled in 599 ns at typical and 674 ns at fast. With the wire loads
still in place (commit 08307e5) it settled in 743 ns at slow.

## Cause

It is the operating-point weakness of fe_step described in fe-step-operating-point.md. At the
bench's tolerances the operating point rests on gmin stepping, and small changes of the netlist
decide whether that converges. Nothing in the circuit changed at DC.

## Fix

fe_step now runs at reltol 1e-5 instead of 3e-6, at which the operating point converges at the
slow corner on the schematic as well as on the extracted layout (fe-step-operating-point.md). The
models configuration now takes the front end's layout, so fe_settle runs on the extracted netlist:
779, 802 and 642 ns at typical, slow and fast (`signoff sim signoff/larch_pile.toml fe_step`,
extracted layout, before the commit that took the layout into the configuration).
