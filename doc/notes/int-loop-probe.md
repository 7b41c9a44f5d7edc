# Integrator loop probe

The OTA's output and inverting input are joined to the feedback network inside the integrator subcircuit, so a bench can't cut the loop there, and no ideal probe may sit inside the block. The int_loop bench therefore leaves the integrator's own OTA unbiased (IBIAS on VSS), so it adds only its capacitance, and closes the loop with a second int_ota whose output reaches VO through a Tian probe. Against a probe placed inside a copy of the integrator, this gives the same phase margin within 0.3 degrees at typical and fast in all four conditions. Driving VCMI and taking T = v(VG)/(v(VCMI) - v(VG)) also agrees, within 0.5 degrees.

Two slips were met on the way. With one 10 uA source shared by two OTAs each got 5 uA, and the margin moved by several degrees, so every OTA needs its own source. In the integrate condition Cint has no DC path, and with 1 TOhm across it a few pA of leakage on VG put VO on the rail. The bench uses 1 GOhm and starts the sweep at 1 kHz, where Cint dominates.
