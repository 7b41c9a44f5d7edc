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

None in the schematic, which must stay free of ideal elements for LVS. The extracted layout
converges at all three corners. The models configuration still runs fe_settle on the schematic, and
`signoff sim signoff/larch_pile.toml fe_step --corner slow` gives no value there for the same reason
(commit b1e5f8a). That row stays without a figure at slow until the configuration takes the front
end's layout.
