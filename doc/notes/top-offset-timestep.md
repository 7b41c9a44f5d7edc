# Offset bench: mismatch samples stopped on 'timestep too small'

## Symptom

In a full sign-off run, slow sample 22 of the offset bench and one more sample stopped with
'Timestep too small'. Sample 22 stopped at 15.0 us in the clamp diode between VDD and VQ
(diodevdd_2kv in inprot). The residual_offset row had no value for them, and the run failed.

## Cause

Every stop falls 6 to 7 ns after a rising CLK edge, while the phase generator switches, and
ngspice names the clamp diode (once VCM). A charge tolerance of 1e-16 C let the samples through
but doubled every sample's run time, and the offset phase alone then took 22 minutes of CI. With
reltol 2e-4 and the default charge tolerance 6 of the 30 slow samples stopped, and 100 Newton
iterations a time point (itl4) did not help, so the stops come from the step control, not from
the iteration limit.

## Fix

reltol 2e-4 with a charge tolerance of 1e-15 C. The six samples that stopped run in about 70 s
each, against 100 s with 1e-16 C. The residuals of three samples (typical 1, slow 22, fast 18)
moved by at most 0.013 uV between reltol 2e-4 without a charge tolerance and with 1e-16 C. The
whole bench runs at reltol 2e-4 without a charge tolerance at all three corners; its reading at
typical moved by 0.013 uV against reltol 1e-4 with 1e-16 C.

## Second occurrence

After the pedestal moved to VCMS and the discharge sink was cascoded, typical samples 2 and 13 of
the offset bench stopped again, 6 ns after a clock edge, at the clamp diode on VQ (39.0 us) and at
IREF (8.0 us). Each of reltol 1e-4, a charge tolerance of 1e-16 C and a truncation tolerance of 3
let both samples through, and the three gave residuals within 0.008 uV of each other (-0.37 and
-0.75 uV). Sample 1, which ran before, moved by 0.001 uV at reltol 1e-4. The bench now runs at
reltol 1e-4 with the charge tolerance of 1e-15 C, which costs about a quarter more time a sample.

## Extracted front end

With the extracted front end, slow samples 17 and 25 stopped at VIN and typical sample 25 at the
clamp diode, again a few nanoseconds after a clock edge (CI run of commit b51a9a2). A truncation
tolerance of 3 and reltol 5e-5 each let all three through, with residuals within 0.004 uV of each
other (0.07, 0.16 and -0.03 uV), and trapezoidal integration stopped slow sample 25 again. The
bench now adds the truncation tolerance of 3.
