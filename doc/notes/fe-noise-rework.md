# Front-end noise per slot

The front end was reworked to lower its noise at gain 51 without losing a front-end row. This
note records the estimate behind it, what limits it, and every attempt, including the ones that
failed.

## Estimate

The estimate is a design-time one from `.noise`, not the error model. The gain-51 instance of the
fe_loop environment is simulated twice, in the source half (CHOP high, the thermopile on AMP_P)
and in the bias half (CHOP low). Each device's output spectrum, referred to the input through the
low-frequency gain, is weighted by the sampling of one normal slot: 48 transfers, each taking the
bias half's end and then the source half's end 1 us later, in groups of 12, 12, 12 and 13 clocks
(+, -, -, +). A device that acts in both halves is treated as one stationary source seen through
the two networks. In the source half reservoir_t is held at 0.925 of reservoir_b, its level in
steady chopping, because at DC the keeper alone leaves the chop NMOS nearly off.

The weighting is not flat. Near 500 kHz it averages 18 transfers' worth per hertz against 2
elsewhere, because the reading demodulates the front end at the clock. Flicker noise at 500 kHz
therefore counts for about a third of the front end's share, and the loop's noise bandwidth for
the rest.

The terms are split as the error model needs them:

| Term | Acts in | Contains |
| --- | --- | --- |
| every slot | all three slots | amplifier, string, gain switch, chop and bias switches |
| select | its own slot | the select switch of that slot (VIN's in this estimate) |
| thermopile | input slot | the 10 kOhm source |

## Results

Schematic, estimate from `.noise`, 2026-12-22, uV rms per slot:

| Corner | every slot, before | after | select, before | after | thermopile, before | after |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 1.25 | 0.95 | 0.33 | 0.40 | 2.93 | 2.43 |
| slow | 1.33 | 1.07 | 0.64 | 0.64 | 2.70 | 2.27 |
| fast | 1.34 | 0.99 | 0.24 | 0.31 | 3.17 | 2.62 |

At -2.5 mV the front end's share of a reading (thermopile and select once, every-slot terms 2.76
times) falls from 4.9 to 3.8 uV at the fast corner. The aims of 0.9 uV for the every-slot terms
and 2.5 uV for the thermopile are not met at the slow and fast corners. The error model, not this
estimate, decides the noise row, and it has not been run.

## What was changed

| Change | Effect |
| --- | --- |
| tail 1.15 to 1.37 mA, PMOS sources 0.64 to 0.78 mA, at the same densities | pair gm 10 to 15 mS at typical |
| input pair 250u/0.5u to 500u/0.25u | flicker at 500 kHz down by a fifth at the same area and leakage |
| PMOS sources 400u/2u to 720u/3u | flicker |
| string unit 4u to 6u wide, 150 to 98 Ohm lower leg | string term 0.53 to 0.41 uV |
| gain-51 switch 240u to 800u | gain-switch term halved |
| bias filter capacitors 5 and 2 pF to 10 and 8 pF, output load gate capacitor 4 times | bias noise at 500 kHz |
| source node capacitor 4.5 pF | thermopile term down by a sixth |
| output capacitor switched to 66 pF at gain 51, Miller 11.2 to 15.5 pF | a near critically damped gain-51 loop |

The second pole of the gain-51 loop now sits near four times its crossover, which settles to
0.05 % in about 5 time constants of the crossover instead of 7.6 for one pole, at the same noise
bandwidth. The settling saved is spent on a lower bandwidth. Gain 13 has four times the feedback
factor, so the switched part of the output capacitor is opened there.

## Attempts

All figures are schematic, 2026-12-22. Settling is fe_step; the loop-alone settling drives AMP_P
from a stiff source with the fe_step load, a design-time run kept out of the project.

| Attempt | Outcome |
| --- | --- |
| 3.3 pF and 6.5 pF on the source node, amplifier unchanged | thermopile 2.54 and 2.28 uV at typical, but fe_step 932 ns at slow and 85 C with 6.5 pF |
| pair 1000u/0.5u | gm +49 %, tail 90 mV higher, PMOS cascodes out of headroom at 1.14 V and 85 C |
| pair 840u/1.4u | offset bench -8.8 uV at fast from the pair's gate tunnelling (see fe-pair-area.md) |
| pair 1200u/0.25u | every slot 0.86 uV at fast, but a supply figure of 0.016 at typical (see fe-pair-area.md) |
| pair 1200u/0.2u | fe_step's operating point failed at slow and 85 C |
| output capacitor 30 to 50 pF fixed | gain-51 margin 76 degrees, gain-13 margin 56 degrees |
| 10 pF from stage1 to VSS for the second pole | margins met, but a gain-13 return ratio of 1.15 at 890 MHz at slow and 85 C (see fe-gain13-peak.md) |
| bias switches doubled | chop-switch term 0.70 to 0.62 uV at slow, fe_step 923 ns at slow and 85 C |
| kick capacitor from chop_b to the source node, 2 to 12 fF | best fe_step at one corner each, and fe_step's operating point failed at slow and 85 C with several sizes |
| string unit 8u wide | every slot 0.96 uV at fast, static transfer bent by 4.6 uV at fast |
| Miller 17 pF with 70 pF switched | every slot 0.96 uV at fast, fe_step 834 ns at slow and 85 C |

## Whole circuit

whole at slow and fast (schematic, 2026-12-22) reads -0.37 and -1.53 uV for 1.000 mV, a ripple
shift of 4.18 and 1.04 uV, and 1.95 and 2.31 mA. At typical the run stopped at 117.86 us, at the
input slot's trip in the quiet cycle, with "timestep too small". A copy of the deck with a charge
tolerance of 1e-15 C ran through and read -2.05 uV, a ripple shift of 3.66 uV and 2.14 mA.

The ripple shift grew (0.80, 2.12 and 0.44 uV before), although the front end's own error fell.
Chopping 1 mV through 10 kOhm with the integrator held in reset, the sampled source-minus-bias
output moves under the ripple by about -1.4 uV at the input at typical (still settling after
46 us), against -3.0 uV before the rework. The rest of the shift arises after the front end.
The trip point at the phases where the three trips fall is the likely source, which the larger
front-end error used to offset in part. That was not checked.

## Crossings

The model bench at the crossings (`make crossings`, commit 1711f4c, schematic .noise) reads
4.71 uV at ss, 1.14 V, 85 C with wcs passives, 4.89 uV at ff, 1.14 V, 85 C with bcs passives,
4.44 uV at ff, 1.26 V, 85 C with wcs passives, and 5.13 uV at ss, 1.14 V, -20 C with bcs
passives, against 5 uV. In the last the bcs capacitors make Cs 0.45 pF, so each transfer carries
less signal, and the front end (3.71 uV), the 10 kOhm source (2.52 uV) and the count (1.61 uV)
lead. That case is not mended and stands in signoff/pending.

## Not run

At the time of the rework, the error model and the weighted noise row, the offset bench's
30-sample run at each corner (three samples at typical and fast were run), a sweep of the ripple
phase, and fe_step and fe_loop at the other crossings had not been run. They have been run since,
in CI, `make range` and `make crossings`.
