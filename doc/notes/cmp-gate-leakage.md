# Comparator: gate tunnelling on VG bent the short discharges

## Symptom

With the comparator's reference on VG, the whole bench read -2.5 mV about 19 uV low at the fast
corner (short measurement, quiet cycle), and -10 mV at gain 13 about 80 uV low, while the
positive end and the other corners stayed within a few microvolts. A bench that puts a known
charge on Cint with an ideal current and times the discharge showed the same thing: the discharge
time against the charge bent by 35 ns at the smallest charge against a line through the charges
of the offset and reference slots (fast corner, schematic).

## Cause

The comparator's input device on VG (20 um x 2 um) drew 0.2 to 1.2 nA of gate tunnelling current
at 85 C, more the further VO sat below VG, because its drain then sat lower. That current flows out
of Cint, so a slot whose VO stays far from VG for long (offset and reference) loses more charge
than the input slot at -2.5 mV, which starts its discharge only 37 mV below VG.

## Fix

The pair is now 8 um x 0.5 um, a tenth of the gate area, and still in weak inversion. The same
bench bends by 5 ns (2 uV of reading) at the fast corner. The comparator's share of the reading
noise at -2.5 mV rose from 0.9 to 1.5 uV at the fast corner (model, schematic). A 4 um x 2 um pair
bent by 7 ns but cost 2.3 uV of noise, because it left weak inversion.
