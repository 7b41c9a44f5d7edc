# Model: ngspice failures that left no error code

## Symptom

Two of the model's decks failed without a usable exit status. A `.noise` whose input source had
no AC value stopped with "doAnalyses: ac input not found" and wrote no spectrum. A `meas` that
found no crossing in the comparator deck printed "Error: measure trip find(AT) : out of interval",
yet ngspice went on, set VO to VCMI and exited with 0.

## Cause

ngspice reports a failed analysis or measure in its log and carries on with the rest of the
control block, so its exit code says little about the results.

## Fix

The model scans every log for error lines, aborted analyses and failed measures, and stops with a
non-zero exit when it finds one. It also checks that the comparator's first squaring inverter sits
between 20 and 80 % of the supply at the operating point of the noise run, and each result file is
read by name with every value numeric, finite and, for a spectrum, positive on a rising grid.
