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

Every figure below comes from the schematic netlists (no block is drawn yet) through the
project's sign-off configuration `signoff/larch_pile.toml`, in the run named below the table.
The whole-circuit rows use the short measurement, 1.000 mV through 10 kOhm, gain 51, with the
50 mVpp 3 MHz supply ripple on in the second of two cycles.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| fe_settle: front end to 0.05 % after a chopper step, gain 51 | at most 900 ns | 561 ns | 593 ns | 415 ns | fe_step |
| fe_pm_g51: front-end phase margin, gain 51 | at least 60 deg | 86.1 deg | 86.7 deg | 85.7 deg | fe_loop |
| fe_pm_g13: front-end phase margin, gain 13 | at least 60 deg | 73.9 deg | 77.0 deg | 70.3 deg | fe_loop |
| residual_offset: 30 mismatch samples a corner | -5 to 5 uV | -0.68 to -0.31 uV | 0.16 to 0.23 uV | -2.04 to 0.20 uV | offset |
| int_pm: integrator OTA, worst of reset and integrate | at least 60 deg | 77.6 deg | 78.1 deg | 76.0 deg | int_loop |
| reading_1mv_typical, reading_1mv: reading of 1.000 mV minus 1.000 mV | -10 to 10 uV | -0.14 uV | 1.88 uV | 0.14 uV | whole |
| ripple_shift: rippled cycle minus quiet cycle | -5 to 5 uV | 0.80 uV | 2.12 uV | 0.44 uV | whole |
| supply_current: mean over the quiet cycle | at most 2.5 mA (typical) | 1.73 mA | 1.58 mA (not judged) | 1.88 mA (not judged) | whole |
| noise, model_agreement | at most 5 uV rms; -1 to 1 % | not built yet | | | model |
| seq_bench, seq_reset, seq_route, seq_slack_slow, seq_slack_fast | no failure, unknown or violation; slack at least 0 ns | not built yet | | | seq_sim, seq_flow |

All figures come from one run: `.ci/run` on a clean clone of commit 1c64109 on 2026-12-22, whose
`signoff run signoff/larch_pile.toml` ended SIGNOFF OPEN (every built row met, the open items
listed), on the schematic netlists. The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V,
-20 C, passives wcs) and fast (ff, 1.26 V, 85 C, passives bcs). The planted fault
`fe_miller_doubled` (Miller capacitor doubled in fe_amp) was caught by fe_settle in the same run.

The rows that are not built yet stand in `signoff/pending` with their reasons: the error model's
noise and agreement rows, the sequencer's logic bench and flow rows, the drawn front end with its
own configuration, and three of the four planted faults.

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
`shift_uv` (the rippled cycle minus the quiet one), `tx_us` and `idd_ma`. It takes about 9
minutes (8.5 minutes for the typical whole-circuit run in the CI run below). The Makefile stops with a message when `PDK_ROOT`, ngspice, Icarus Verilog or signoff is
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

CI's wall time on 8 cores was 1285 s (21.4 minutes) for that run, with an empty HOME and
nothing beside the clone: the 90 offset samples take about 13 minutes and the three whole-circuit
runs about 9 minutes after them.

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
