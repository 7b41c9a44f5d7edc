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
project's sign-off configuration `signoff/larch_pile.toml`, in the run named in the last column.
The whole-circuit rows use the short measurement, 1.000 mV through 10 kOhm, gain 51, with the
50 mVpp 3 MHz supply ripple on in the second of two cycles.

RESULTS

The rows that are not built yet stand in `signoff/pending` with their reasons: the error model's
noise and agreement rows, the sequencer's logic bench and flow rows, the drawn front end with its
own configuration, and three of the four planted faults.

## Getting started

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with XSPICE and Icarus Verilog's libvvp
(for `d_cosim`), Icarus Verilog, and Python 3 with numpy, scipy and pytest (the Debian packages
python3-numpy, python3-scipy and python3-pytest; `make` installs them with apt-get when it runs as
root and they are missing). The project's sign-off is the `signoff` command, which the project
needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine:

```
make reading    # builds the sequencer, runs the whole circuit at typical and prints the reading
make test       # builds the sequencer and runs the tests of the project's measurement scripts
```

`make reading` prints `error_uv` (the calibrated reading of 1.000 mV minus 1.000 mV),
`shift_uv` (the rippled cycle minus the quiet one), `tx_us` and `idd_ma`. It takes about 12
minutes. The Makefile stops with a message when `PDK_ROOT`, ngspice, Icarus Verilog or signoff is
missing, or when a run prints no figure.

Other targets:

| Target | What it does |
|---|---|
| `make signoff` | `signoff run signoff/larch_pile.toml`, every row at every corner, with the mismatch run and the planted fault |
| `make latch` | the trip latch started from each state and reset in mid-discharge, at three corners, recorded in `doc/runs/latch.txt` |
| `.ci/run` | what CI runs: the tests, then `signoff run` on every configuration in `signoff/` |

CI_TIME

## Layout

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a file: `inprot`, `chopper`, `fe_amp`, `frontend`, `int_ota`, `integrator`, `discharge`, `comparator`, `phasegen` and the analog top `larch_pile` |
| `rtl/sequencer.sv` | the sequencer |
| `benches/` | ngspice decks (`fe_step`, `fe_loop`, `int_loop`, `offset`, `whole`, `latch`) and `measure.py`, which turns their waveforms into figures |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | tests of `measure.py` (`cases/` holds their input files) and the planted faults (`faults/`) |
| `doc/` | the architecture, the design review, the datasheet, recorded runs and notes on each design failure |

Read `doc/datasheet.md` before you place the IP: VCM needs 100 nF at its pad, and VREF must be
generated floating on VCM.
