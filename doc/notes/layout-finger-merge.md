# Extracted front end with one device a finger

## Symptom

Once the models configuration took the front end's layout, the offset bench took about 8.5
minutes a sample instead of about 1.5, and CI's 90 offset samples alone would have taken over
90 minutes. The extraction that `signoff extract` writes lists every finger as its own
transistor: 1063 transistors where the schematic has 81 multi-finger devices.

## Fix

`make layout` also writes `build/extracted/frontend.merged.spice`, in which
`layout/merge_fingers.py` joins the fingers that share all four nets (drain and source in either
order) into one device with the summed width, ad, as, pd and ps and ng set to the count, and
passes every capacitor and resistor through. The models configuration takes that netlist
(`extracted` in `signoff/larch_pile.toml`), and the offset bench runs in about 2 minutes a sample
again. `signoff/frontend.toml` keeps the sign-off's own extraction for fe_settle_drawn.

## Open

The two netlists do not settle alike. fe_step at typical reads 610 ns on the joined netlist, 779
ns on the one with a device a finger, and 600 ns on the schematic (`signoff sim`, commit 0d501ed
and after). Removing the wiring capacitance from the per-finger netlist still gave 763 ns, so the
difference comes from how the kit's models treat 100 one-finger devices against one 100-finger
device, not from the wiring. Which one is closer to silicon has not been found, so both figures
are reported, and fe_settle_drawn is judged on the per-finger netlist, which is the slower one.

## Residual offset at the fast corner

On this extraction the offset bench reads +0.56 to +7.06 uV over the 30 fast samples, against
5 uV, while typical (-0.71 to +0.41 uV) and slow (+0.05 to +0.19 uV) hold (CI run of commit
b51a9a2, clean clone). The nominal fast sample read +2.60 uV on the per-finger extraction. The
schematic's 30-sample run at fast was not repeated after the source capacitor moved to VCM, so
the shift against the schematic is not known. The excess appears only hot, which points at leakage that follows the
drawn diffusion areas on the source path rather than at capacitance, but that has not been
checked. The row stands in signoff/pending.
