# larch-pile

larch-pile is a thermopile readout IP for IHP SG13G2. It turns the microvolt output of a 10 kOhm
thermopile into a period-modulated square wave that the host times with its own 100 MHz counter.
It is a chopped dual-slope voltage-to-time converter with three-signal calibration: every cycle
integrates the offset, a reference and the input, each in a +, -, -, + chopping sequence, and
discharges the integrator with a constant current until a continuous-time comparator trips. The
host computes Vx = (Tx - Toff) / (Tref - Toff) * Vref. The circuit is hand-written SPICE on
sg13_lv devices, runs from 1.14 to 1.26 V between -20 and 85 C, and its sequencer is synthesisable
SystemVerilog that is co-simulated with ngspice in every whole-circuit run.

```
            +--------+   +----------+  +-----------+   Cs   +------------+   +------------+
 VIN  ------| inprot |---| chopper  |--| fe_amp    |---||---| integrator |---| comparator |-- DOUT
 VREF ------| ESD,   |---| select + |  | G 51 / 13 |   Cp   | OTA, Cint  |   | trip latch |
 VCM  ------| VQ     |---| chop     |  | rppd taps |-[ped]->|   <- Idis  |   +------------+
            +--------+   +----------+  +-----------+        +------------+         ^
                 | VQ          ^          GAIN13 (registered)      ^  VCMI         |
                 +-------------+                                  |               |
           +-----------+  controls  +------------+            +-----------+       |
 CLK ----->| sequencer |----------->|  phasegen  |            | discharge |<- IREF|
 RST_N --->| (SV, RTL) |            | non-overlap|            | and bias  |-------+
 SHORT --->+-----------+--- FRAME   +------------+            +-----------+
```

## Results

The figures below come from `.ci/run` on a clean clone of commit b51a9a2 with an empty HOME, on
2026-12-22. The front end is simulated from its extracted layout with the fingers joined
(`build/extracted/frontend.merged.spice`), every other block from its schematic. The
whole-circuit rows use the short measurement, 1.000 mV through 10 kOhm, gain 51, with the 50 mVpp
3 MHz supply ripple on in the second of two cycles. The corners are typical (tt, 1.20 V, 27 C),
slow (ss, 1.14 V, -20 C, passives wcs) and fast (ff, 1.26 V, 85 C, passives bcs).

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| fe_settle: front end to 0.05 % after a chopper step, gain 51 | at most 900 ns | 610 ns | 709 ns | 673 ns | fe_step |
| fe_pm_g51: front-end phase margin, gain 51 | at least 60 deg | 76.6 deg | 75.5 deg | 77.8 deg | fe_loop |
| fe_pm_g13: front-end phase margin, gain 13 | at least 60 deg | 93.4 deg | 96.7 deg | 88.7 deg | fe_loop |
| residual_offset: 30 mismatch samples a corner | -5 to 5 uV | -0.71 to 0.41 uV (29) | 0.05 to 0.19 uV (28) | 0.56 to 7.06 uV, missed | offset |
| int_pm: integrator OTA, worst of reset and integrate | at least 60 deg | 80.9 deg | 81.8 deg | 78.3 deg | int_loop |
| reading_1mv_typical, reading_1mv: reading of 1.000 mV minus 1.000 mV | -10 to 10 uV | -2.25 uV | -0.79 uV | 1.34 uV | whole |
| ripple_shift: rippled cycle minus quiet cycle | -5 to 5 uV | -0.47 uV | 0.07 uV | -0.10 uV | whole |
| supply_current: mean over a cycle | at most 2.5 mA (typical) | 2.14 mA | 1.95 mA (not judged) | 2.31 mA (not judged) | whole |
| noise: one 0.5 ms reading, worst input (model estimate from .noise) | at most 5 uV rms | 4.49 uV | 4.61 uV | 4.83 uV | model |
| trip_ripple (project row): trip spread over 12 ripple steps | at most 2 uV | 1.12 uV | 0.86 uV | 1.10 uV | trip |
| trip_single_pulse (project row): extra DOUT pulses | 0 | 0 | 0 | 0 | trip |
| range_g51_reading, range_g51_ripple (project rows), +2.5 and -2.5 mV | -10 to 10 uV; -5 to 5 uV | | | -4.11 and 5.14 uV; -0.82 and 1.98 uV | whole |
| model_agreement, seq_bench, seq_reset, seq_route, seq_slack_slow, seq_slack_fast | | not built yet | | | model, seq_sim, seq_flow |

In that run three offset samples (typical 25, slow 17 and 25) stopped on 'timestep too small',
so residual_offset had no value. Rerun with the truncation tolerance that the offset bench has
taken since (commit 851ba9d), they read -0.03, 0.07 and 0.16 uV. The fast corner misses the
5 uV of the specification on the extracted front end, and the row stands in `signoff/pending`
with that figure. The range_g13_ripple row ran at slow in that run (6.71 uV, missed, listed) and
runs at fast since. The planted fault `fe_miller_doubled` was not caught in that run, because it
patched the schematic alone while the benches took the layout; it now patches the layout script as
well. `signoff/frontend.toml` ended SIGNOFF PASS on commit 74ee9bf (DRC, LVS, extraction, the
layout fault caught by LVS, and fe_settle_drawn of 779, 802 and 642 ns at typical, slow and fast
on the sign-off's own extraction with a device a finger).

CI's wall time for that run was 4345 s (72 minutes), against the 30 minutes aimed at. The 90
offset samples took about 47 minutes of it, and the record sweeps of `make range` and `make
crossings` ran beside it for part of the time, so it is not a clean figure. That item stands in
`signoff/pending`.

Over the range and at the crossings of supply, temperature and passives, see the datasheet and
`doc/runs/`. The rows that are not built yet, and the figures that are not met, stand in
`signoff/pending` with their reasons.

## Getting started

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with XSPICE and Icarus Verilog's libvvp
(for `d_cosim`), Icarus Verilog, KLayout 0.30 (for the drawn front end), and Python 3 with numpy, scipy and pytest (the Debian packages
python3-numpy, python3-scipy and python3-pytest; `make` installs them with apt-get when it runs as
root and they are missing). The project's sign-off is the `signoff` command, which the project
needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine:

```
make reading    # builds the sequencer, runs the whole circuit at typical and prints the reading
make test       # builds the sequencer and runs the tests of the project's measurement scripts
```

`make reading` prints `error_uv` (the calibrated reading of 1.000 mV minus 1.000 mV),
`shift_uv` (the rippled cycle minus the quiet one), `tx_us` and `idd_ma`. It needs `make layout`
first and takes about 15 to 20 minutes. The Makefile stops with a message when `PDK_ROOT`, ngspice, Icarus Verilog or signoff is
missing, or when a run prints no figure.

Other targets:

| Target | What it does |
|---|---|
| `make signoff` | `signoff run signoff/larch_pile.toml`, every row at every corner, with the mismatch run and the planted fault |
| `make latch` | the trip latch started from each state and reset in mid-discharge, at three corners, recorded in `doc/runs/latch.txt` |
| `make model` | the noise estimate at typical, from the blocks' .noise runs |
| `make range` | the whole circuit at both ends of both ranges at three corners, the normal measurement at typical, and the ripple at six phases, recorded in `doc/runs/range.txt`; the four sweeps run side by side, `JOBS` runs each |
| `make crossings` | each block's shortest bench at four crossings of supply, temperature and passives, with the short window and the pedestal cases, recorded in `doc/runs/crossings.txt`; the five sweeps run side by side, `JOBS` runs each |
| `make layout` | draws the front end from IHP's PCells into `build/layout/frontend.gds` (KLayout) |
| `.ci/run` | what CI runs: the tests, the layout, then `signoff run` on every configuration in `signoff/` |


## Layout

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a file: `inprot`, `chopper`, `fe_amp`, `frontend`, `int_ota`, `integrator`, `discharge`, `comparator`, `phasegen` and the analog top `larch_pile` |
| `rtl/sequencer.sv` | the sequencer |
| `layout/` | the KLayout script that draws the front end from IHP's PCells (`frontend.py` with `parts.py` and `drawing.py`), its picture (`snapshot.py`) and the finger merge of its extraction (`merge_fingers.py`) |
| `benches/` | ngspice decks (`fe_step`, `fe_loop`, `int_loop`, `offset`, `whole`, `trip`, `latch`) and `measure.py`, which turns their waveforms into figures |
| `model/` | the noise estimate, run as the `model` bench |
| `signoff/` | the configurations (`larch_pile.toml` for the whole IP, `frontend.toml` for the drawn front end), their locked limits and the list of open items |
| `tests/` | tests of `measure.py`, the model and the finger merge (`cases/` holds their input files), and the planted faults (`faults/`) |
| `doc/` | the architecture, the design review, the datasheet, recorded runs and notes on each design failure |

Read `doc/datasheet.md` before you place the IP: VCM needs 100 nF at its pad, and VREF must be
generated floating on VCM.
