# Supply ripple through the front end's input

With 50 mVpp of 3 MHz ripple on VDD, the calibrated reading of 1.000 mV moved by -250 uV. Only the
input slot's discharge time moved. In the two-stage Miller amplifier with a PMOS output device, Cc
shorts that device's gate to its drain at high frequency, so OUT followed VDD with a transfer of
about 0.93 from 3 to 15 MHz. The ripple is sampled at the same phase in both halves of a clock and
would cancel, but its size depends on the impedance at AMP_P. In the source half the positive
input sits on the 10 kOhm thermopile, and the input pair's drain overlap and gate-source
capacitance pull AMP_P with whatever the pair's drains and tail carry. The figure of merit is
|H10k - H10|, the difference of the VDD-to-OUT transfer with the positive input on 10 kOhm and on
10 Ohm. It was 0.31 at 3 MHz.

Cascode compensation (Cc from OUT to the source of the stage1 cascode) brought the output transfer
down to 0.1 but not the difference, which stayed at 0.025. With a PMOS mirror load and a PMOS
output device, stage1 must follow VDD, and the NMOS cascode passes about 4 % of its drain ripple
to its source (gm/gds of this kit's NMOS is 25 to 35 at any length). The cascode gate added as
much again through the cascodes' drain overlap, even with 20 pF on it. No sizing of that topology
went below 0.012.

The amplifier is now a folded cascode with an NMOS output stage. Every node that touches the pair
(fold nodes, tail, stage1, OUT) is referred to VSS. The PMOS sources are cascoded, and their gates
follow VDD through PMOS gate capacitors and cascoded bias sinks, because a gate error of 0.1 %
already puts 5 uS of ripple current into each fold node. The folding devices take their gates from
the tail, so the pair's drains follow its sources, and they sit in wells on their own sources.

| corner | difference at 3 / 9 / 15 MHz, before | after | sampled error on 10 kOhm, before | after |
| --- | --- | --- | --- | --- |
| typical | 0.31 / 0.12 / 0.055 | 0.0037 / 0.0042 / 0.0038 | 71 uV | 0.8 uV |
| slow | 0.30 / 0.12 / 0.053 | 0.0045 / 0.0046 / 0.0043 | 77 uV | 0.7 uV |
| fast | 0.31 / 0.12 / 0.056 | 0.0021 / 0.0038 / 0.0033 | not converged | 0.7 uV |

The sampled error is the change of the source-minus-bias output under ripple, referred to the
input, from a pair of transient runs that chop a 1 mV source at 500 kHz. In the whole-circuit
bench at typical the ripple now moves the calibrated reading by +1.1 to +1.4 uV, against -126 uV
for the Miller amplifier in the same run.

A 5 to 10 pF capacitor on the chopper's source node halved the difference again but was removed.
The kick of the chop switch then decays through the thermopile with a time constant near 70 ns,
which pushed fe_step to about 1 us, and the input slot gained a gain error of 0.3 %.

Without ripple, the input slot still reads 1.7 uV low at typical and 5.6 uV low at the fast
corner against a 10 Ohm source. Most of it is gate tunnelling of the ON PMOS switches on the source
path (about 9 pA/um of width when hot), which flows through the thermopile. The VIN select PMOS is
now 40 um instead of 160 um, which took the fast-corner figure down from about 20 uV. The chop
PMOS remains the largest term, and the remaining 0.06 % part that grows with the signal comes from
the amplifier's slow settling seen through the pair's capacitance.

The noise rework widened the input pair and moved the cascodes' wells onto their sources. With
four times the gate capacitance on pb1 and pb2 the figure at 3 MHz is 0.0022, 0.0028 and 0.0013
at typical, slow and fast (schematic, 2026-12-22), see fe-pair-area.md. The gate-current return
on VQ has been replaced, see fe-tunnelling-return.md.
