# Extracted wiring of the drawn front end

The extraction of commit 4f09569 (capacitance only) holds 6,914 fF of wiring. The nets of the signal
path carry the following.

| Net | Extracted, fF | Largest parts |
|---|---|---|
| src (chopper) | 122 | VSS 37, VCM 29, VREF 22 |
| amp_p | 109 | VSS 34, VCM 25, src 20 |
| inn | 267 | tap51 173, VSS 43 |
| tail | 380 | fold1 124, fold2 122 |
| fold1, fold2 | 247 each | tail 123, stage1 or nmir 61 |
| stage1 | 163 | fold1 61, VSS 48 |
| nmir | 114 | fold2 61, tail 24 |
| OUT | 571 | VSS 266, cl51 142, zero 101 |
| zero | 172 | OUT 101, VSS 45 |
| VCM | 162 | VSS 48, src 29, amp_p 25 |

The largest parts lie between nets that share a device, where the Metal1 stripes of neighbouring
fingers run side by side. inn sees tap51 across the 80 fingers of the g51 switch, which shorts the
two at gain 51. The tail sees both fold nodes across the pair and the folding devices.

The source nodes (VIN, VREF, src and amp_p) see 0.63 fF in all to VDD, the pins driven from VDD and
the amplifier's bias nets, 0.50 fF of it from amp_p to nsink, inside the 1 fF budget. amp_p also
sees 5.9 fF to vret, the gate net of the tunnelling return that sits on amp_p.

## Loop before wiring

The extracted devices settle more slowly than the schematic even before any wiring is counted. With
every wiring capacitor removed from the extraction of the first complete drawing, whose devices are
those of commit 4f09569, fe_step at typical overshoots by 26 mV instead of 14 mV and settles in
763 ns instead of 599 ns. The operating points agree within 5 mV, and setting pre_layout=1 on every
transistor did not bring the overshoot back. The cause was not found, so the margin of the drawn
front end is taken from the extracted layout alone.
