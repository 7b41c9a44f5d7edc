# Noise model

The model estimates the input-referred noise of one normal reading (0.5 ms, gain 51) from
small-signal `.noise` runs of the blocks at the corner. ngspice has no periodic noise analysis and
its devices are silent in a transient, so each block is held at the operating point of one phase,
its noise spectrum is taken from `.noise`, and the model samples that spectrum in the sequencer's
order. The figure is therefore an estimate from `.noise`, and the bench says so in its output.

The model runs as the command bench `model` of `signoff/larch_pile.toml`. It prints `noise_uv`,
which the rows `noise` (at most 5 uV rms) and `noise_stretch` (at most 3 uV rms, stretch) judge,
and prints its breakdown in lines that begin with `model:`.

## Running the model

`make model` runs the bench at the typical corner. For another corner, run
`signoff sim signoff/larch_pile.toml model --corner slow`. Each corner takes 25 to 40 s on one
core. `make test` runs the model's tests with the project's other tests.

The bench reads the corner from signoff's environment, writes its decks and results into
`$SIGNOFF_DIR`, and exits non-zero when a deck fails, an ngspice log shows an error, a result file
is missing or garbled, or a netlist value departs from the conversion budget.

## Block simulations

Every deck includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the blocks are the ones that
signoff hands over, at the corner's models, supply and temperature.

| Deck | Circuit and state | The model takes |
|---|---|---|
| `fe_source` | front end at gain 51 with the input selected, CHOP high, Cs on VG; thermopile as 10 kOhm floating on VCM, VCM through 1 kOhm with 100 nF, 150 fF on each pad, inprot, and the integrator (held in reset), discharge block and comparator as load and bias | output noise with the thermopile |
| `fe_source_quiet` | the same with the thermopile resistor noiseless (`noisy=0`) | the front end's own output noise in the source half, and the gain at 30 kHz |
| `fe_bias_quiet` | the same with CHOP low and Cs on VCMS | output noise in the bias half |
| `discharge` | discharge block from 5 uA IREF, sink switched to IDIS and held on VCMI through a sense source | Idis, VCMS and the sink's current noise |
| `comparator` | comparator with its real bias, VO driven from VCMI, swept to the point where the first squaring inverter crosses half the supply | noise at the inverter stage divided by the DC gain from VO |
| `capacitors` | the integrator's `xcs`, `xcp`, `xci1` and `xci2` lines from the netlist, in an AC run | Cs, Cp and Cint |

The thermopile's share is the difference of the first two runs. Everything else in the front-end
decks (amplifier, string, gain switch, chopper switches, VCM network and the bias) stays in the
front end's share.

The conversion comes from these runs: 48 transfers from the sequencer, Cs, Cp and Cint from the
netlist, Idis from the sink, the front end's gain, and a pedestal of Cp times VCMS a transfer.
The model stops when one of them departs from the conversion budget of the architecture
("Budgets") by more than its tolerance.

| Quantity | Budget | Tolerance |
|---|---|---|
| transfers | 48 | exact |
| Cs, Cp, Cint | 0.5 pF, 112 fF, 17.28 pF | 15 % (MIM corners are 10 %) |
| Idis | 153 nA | 10 % |
| pedestal | 85 fC a transfer | 25 % (Cp and VCMS both follow their corners) |
| front-end gain | 51 | 5 % |

## Equations

The reading is Vx = (Tx - Toff) / (Tref - Toff) * Vref with Vref = 2 mV. An error of each slot,
referred to the input, enters the reading with the weight 1 (input slot), -Vx/Vref (reference
slot) and Vx/Vref - 1 (offset slot), which is 1, 1.25 and -2.25 at -2.5 mV.

A noise process with one-sided spectrum S(f) adds the variance

    integral of S(f) |K(f)|^2 df

to the reading, where K(f) sums every event of the cycle that sees the process, each with its
weight and its phase exp(j 2 pi f t). The three slots sit at 0, 166 and 332 us of the cycle. Noise
that is common to the three slots cancels, because the three weights add up to zero.

| Source | Events and weights |
|---|---|
| front end | each transfer: +1 at the end of its source run, -1 at the end of the bias half before it, times the slot's weight over 48 G |
| 10 kOhm source | the input slot's source samples only |
| kT/C | Cs and Cp isolated twice a transfer, 2 kT (Cs + Cp) of charge a transfer, over 48 Cs G |
| Idis | sink current integrated over each discharge, T = 48 (Cs G V + Cp VCMS) / Idis, over 48 Cs G |
| comparator | VO-referred noise at each trip, times Cint over 48 Cs G |
| count | two edges a pulse, (10 ns)^2 / 12 each, over the square of 48 Cs G / Idis |

The front end's spectra of the two halves differ. The lower of the two at each frequency is taken
as one process that both samples of a transfer see, so its flicker noise cancels in the
difference. What is left of each half's spectrum is seen by that half's samples alone.

The sampling times come from the localparams of `rtl/sequencer.sv` and the sequencer's order: two
reset clocks, the reset released at the falling edge of the second, groups of 12, 12, 12 and 13
clocks as +, -, -, +, a "+" clock with the source in the high half of CLK and a "-" clock in the
low half. At the boundary from "-" to "+" the source holds for two halves and makes one transfer.
A test runs the sequencer in Icarus and compares its source halves with the model's.

The samples fall on the 1 us half-clock grid, so the pattern's spectrum repeats every 1 MHz. The
model folds each spectrum into that period and takes the pattern from an FFT of the weights. Idis
windows and comparator trips fall off the grid, and their integral is taken on fine bins up to
100 MHz.

The reading is evaluated at 0, +/-1, +/-2 and +/-2.5 mV, and the worst is `noise_uv`. The output
also gives each source over the reading, each slot alone, and the reading with the slots taken as
independent, which overstates the low-frequency noise of Idis and the comparator.

## Results

From the model on the schematic netlists, `signoff sim signoff/larch_pile.toml model --corner
NAME` at commit 293c653 on 2026-12-22. The worst input is -2.5 mV at every corner. Each source is
its rms share of the reading there.

| Corner | noise_uv | front end | 10 kOhm source | kT/C | Idis | comparator | count | slots independent |
|---|---|---|---|---|---|---|---|---|
| typical | 5.85 | 3.60 | 2.94 | 1.60 | 2.75 | 0.74 | 1.41 | 6.37 |
| slow | 6.00 | 4.09 | 2.71 | 1.39 | 2.82 | 0.63 | 1.27 | 6.62 |
| fast | 6.21 | 3.78 | 3.18 | 1.86 | 2.70 | 0.91 | 1.60 | 6.62 |

All figures are uV rms. Each slot alone sees 1.30 (typical), 1.48 (slow) and 1.38 uV (fast) from
the front end and 2.94, 2.71 and 3.18 uV from the 10 kOhm source. The thermopile's noise bandwidth
at the front-end output is 2.49, 2.50 and 2.44 MHz. The locked 5 uV row is missed at every
corner, and the front end and Idis are the largest shares after the source itself.

That rppd and rhigh make thermal noise in `.noise` was checked once with
`python3 -m model.resistor_noise --out doc/runs/resistor_noise.txt`: both give 4kT Re(Z) within
0.01 % from 1 kHz to 1 MHz at 27 C.

## Not modelled

- The integrator OTA's noise and the noise of the VCMI and VCMS taps, which Cs samples.
- The reference and offset slots' own sources and select switches. Every slot uses the front-end
  spectra of the input slot, and VREF's 100 Ohm is left out.
- Anything that `.noise` at a held operating point can't show: the switching instants themselves,
  the 5 ns non-overlap, and noise folded by the chopper's own switching.
- The gain-13 range and the short measurement.
- The model's discharge time against the transistors (`model_agreement`) and the INL rows are not
  built yet, so the bench prints no figure for them.
