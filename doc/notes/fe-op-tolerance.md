# Operating point at tight tolerances

At reltol 1e-6 (needed for 62 uV of a 124 mV step) the operating point failed twice.

The idle plate of the gain-13 capacitor branch sat between an OFF switch and a capacitor, so its
DC level was set by leakage alone and Newton did not converge. A 1 um NMOS now parks the plate on
OUT at gain 51.

With that fixed, reltol 1e-6 still drove the kit's resistor models past their voltage limit and
the run continued from a wrong state (OUT at 0.98 V). fe_step therefore uses reltol 3e-6,
abstol 1e-13 and vntol 1e-8; abstol 1e-14 stopped the run at the CHOP edge at the fast corner.
settle_ns moves by 0.1 ns between reltol 1e-5 and 2e-6 and does not move between abstol 1e-13 and
1e-14, so the figure is converged.

The park device went with the gain-13 branch, which the folded-cascode amplifier does not need.
