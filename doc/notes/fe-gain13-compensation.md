# Gain-13 compensation needs the first-stage node

With one Miller capacitor, no sizing met both a gain-51 margin of 70 to 75 degrees and 60 degrees
at gain 13. The feedback factor is four times larger at gain 13, so the crossover moves up by about
four and meets the lag that was placed to bring the gain-51 margin down.

A second capacitor branch (32.6 pF with 3 kOhm in series) is switched onto the first-stage output
at gain 13. No port of the front end reaches that node, and a capacitor at any reachable node
(OUT to VSS, across the string) either lowers the margin or needs nF, so fe_amp has an eighth
port, G13, after VSS. The binding port order is otherwise unchanged.

The series resistance of that branch has a narrow optimum: 1.4 kOhm gave 59 degrees at the fast
corner, 3.7 kOhm gave 58.5 degrees at the slow corner. A 40u/40u switch keeps its corner spread
small against the rppd.

The folded-cascode amplifier that replaced the Miller stage (see fe-supply-ripple.md) holds 73 to
81 degrees at gain 13 with the gain-51 capacitor alone, helped by the zero of its nulling
resistor, so the branch and fe_amp's G13 port were removed.

The reworked gain-51 loop has its second pole near four times its crossover, from 56 pF that
the frontend switches onto OUT with the existing gain drivers (fe-noise-rework.md). fe_amp still
has no G13 port. Gain 13 keeps the amplifier's own 10 pF and has 89 to 97 degrees (fe_loop,
schematic, 2026-12-22).
