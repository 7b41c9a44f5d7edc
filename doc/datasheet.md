# larch-pile datasheet

larch-pile converts the output of a 10 kOhm thermopile into the high time of a digital pulse. Each
cycle measures the offset, a reference and the input in turn, each with the chopping order
+, -, -, +. The host times the three DOUT pulses with its own counter and computes

    Vx = (Tx - Toff) / (Tref - Toff) * Vref

where Toff, Tref and Tx are the high times of the offset, reference and input pulses. Vref is
2.000 mV in the gain-51 range and 8.000 mV in the gain-13 range. FRAME is high during the offset
slot, so the first DOUT pulse that starts while FRAME is high is Toff.

The IP is built from sg13_lv devices on IHP SG13G2 and runs from one supply of 1.14 to 1.26 V
between -20 and 85 C. The Characteristics table takes the front end from its extracted layout and
every other block from its schematic; the other figures on this page name their netlists, and every
figure names the bench that made it.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| VIN | analog in | thermopile positive terminal |
| VREF | analog in | reference, 2.000 mV (gain 51) or 8.000 mV (gain 13) above VCM |
| VCM | analog in | 0.60 V common mode, thermopile negative terminal |
| IREF | analog in | 5 uA reference current into the pin |
| CLK | digital in | 500 kHz |
| RST_N | digital in | active-low reset |
| GAIN13 | digital in | 0 selects gain 51 (+/-2.5 mV), 1 selects gain 13 (+/-10 mV) |
| SHORT | digital in | 1 selects the 0.125 ms measurement |
| DOUT | digital out | high for each discharge time |
| FRAME | digital out | high during the offset slot |

## Integration requirements

The IP makes these demands of the chip around it. The benches drive it exactly so.

| Item | Requirement |
|---|---|
| VCM | 0.60 V from at most 1 kOhm, with at least 100 nF to VSS at the pad. The front end's feedback string returns through VCM, and its signal current would move a weaker VCM. |
| VREF | generated floating on VCM (for example a current through a small resistor from VCM), at most 100 Ohm. The thermopile's negative terminal is on VCM too, so whatever VCM does is common to all three slots. |
| VIN, VREF, VCM pads | bare pads. The kit's diodevdd_2kv and diodevss_2kv sit inside the IP on a filtered rail, so do not add pad-ring diodes on a rippling supply. |
| IREF | 5 uA into the pin |
| CLK | 500 kHz with a 50 % duty cycle (the benches use 2 ns edges through 100 Ohm) |
| DOUT, FRAME | up to 2 pF of load each |
| Power-up | discard the readings of the first 3 ms after IREF and VDD are applied, while the discharge sink's gate filter settles to 0.01 % |

GAIN13 and SHORT are registered at the start of each cycle (the rising CLK edge at which FRAME
rises). A change of either pin takes effect at the next cycle. When you change GAIN13, change VREF
at the FRAME rise that follows and discard that cycle, because VREF acts at once.

While RST_N is low the sequencer, the integrator and the comparator's trip latch are held in
reset. The first cycle starts with the offset slot at the first rising CLK edge after RST_N rises.
The latch state before the reset does not reach the first Toff: started from either latch state,
or reset in mid-discharge, the first Toff agrees within 2.4 ns at typical and 0.02 ns at slow
and fast (`make latch`, schematic, recorded in `doc/runs/latch.txt`).

## Timing

| Phase | Normal, clocks | Short, clocks |
|---|---|---|
| Reset | 2 | 2 |
| Integrate | 49 (groups of 12, 12, 12 and 13) | 9 (2, 2, 2 and 3) |
| Discharge window | 32 | 9 |
| Slot | 83 | 20 |
| Cycle of 3 slots | 249 (498 us) | 60 (120 us) |

DOUT rises at the clock edge that opens the discharge window, one register and the comparator's
output gates later. That delay is the same in every slot, so it cancels in Tx - Toff and Tref -
Toff. DOUT falls when the comparator trips. The trip path has no clock in it, so the host's counter
sets the timing resolution. Discharge times in the short measurement are in the table below.

## Characteristics

Gain-51 range, short measurement for the whole-circuit rows. The front end is simulated from its
extracted layout with the fingers joined and every other block from its schematic, at the
specification's corners: typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, -20 C, passives wcs) and
fast (ff, 1.26 V, 85 C, passives bcs).

| Figure | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| fe_settle: front end to 0.05 % after a chopper step, VCM held by 10 uF | at most 900 ns | 610 ns | 709 ns | 673 ns | fe_step |
| fe_settle_drawn: the same on the sign-off's extraction, a device a finger, VCM held by 10 uF | at most 900 ns | 779 ns | 802 ns | 642 ns | fe_step (frontend configuration) |
| fe_pm_g51: front-end phase margin, gain 51 | at least 60 deg | 76.6 deg | 75.5 deg | 77.8 deg | fe_loop |
| fe_pm_g13: front-end phase margin, gain 13 | at least 60 deg | 93.4 deg | 96.7 deg | 88.7 deg | fe_loop |
| residual_offset, 30 mismatch samples a corner | -5 to 5 uV | -0.71 to 0.41 uV | 0.05 to 0.19 uV | 0.56 to 7.06 uV (missed) | offset |
| offset before subtraction (raw_uv, reported only) | none | -3031 to 2632 uV over the three corners | | | offset |
| int_pm: integrator OTA phase margin | at least 60 deg | 80.9 deg | 81.8 deg | 78.3 deg | int_loop |
| reading of 1.000 mV minus 1.000 mV, with ripple | -10 to 10 uV | -2.25 uV | -0.79 uV | 1.34 uV | whole |
| ripple shift, 50 mVpp 3 MHz on VDD | -5 to 5 uV | -0.47 uV | 0.07 uV | -0.10 uV | whole |
| supply current, mean over a cycle | at most 2.5 mA at typical | 2.14 mA | 1.95 mA | 2.31 mA | whole |
| noise, one 0.5 ms reading, worst input (model estimate from .noise) | at most 5 uV rms | 4.49 uV | 4.61 uV | 4.83 uV | model |
| Tx at 1.000 mV, short measurement | | 9.60 us | 12.27 us | 8.18 us | whole (rippled cycle) |

The figures come from `.ci/run` on a clean clone of commit b51a9a2 on 2026-12-22, and
fe_settle_drawn from `signoff run signoff/frontend.toml` on commit 74ee9bf. In that run three
offset samples stopped on 'timestep too small'; rerun with the bench's present tolerances they
read -0.03 to 0.16 uV. The residual offset at fast misses the specification on the extracted front
end and stands in `signoff/pending`, as do the error model's agreement row and the sequencer's
logic rows, which are not built yet.

## Over the range and at the crossings

These figures come from `make range` and `make crossings` on the schematic netlists of every
block (commit 1711f4c, recorded in `doc/runs/range.txt` and `doc/runs/crossings.txt`). Each cell
gives the reading error, then the ripple shift, in uV, short measurement. The reading row of the
specification (10 uV) holds at 1.000 mV in gain 51, and the ripple row (5 uV) everywhere.

| Input | Typical | Slow | Fast |
|---|---|---|---|
| +2.5 mV, gain 51 | -6.06, -0.90 | -3.13, -0.38 | -6.11, -0.47 |
| -2.5 mV, gain 51 | +3.08, +0.87 | +1.51, -0.63 | +4.02, +2.40 |
| +10 mV, gain 13 | -2.54, +3.41 | -0.39, +2.80 | -8.34, +1.64 |
| -10 mV, gain 13 | +8.14, +6.15 | +11.34, +7.49 | +9.00, +11.08 |

The ripple shift at -10 mV in gain 13 misses the 5 uV of the specification at every corner and
stands in `signoff/pending` (see `doc/notes/top-gain13-ripple.md`). At typical the ripple started
0 to 5/6 of its period later, in steps of 1/6, gives shifts of -1.99 to +2.33 uV at 1.000 mV and
-2.03 to +1.75 uV at -2.5 mV. The normal 0.5 ms measurement was not completed in `make range`.

| Crossing | Reading at 1.000 mV, shift | Residual offset, 3 samples | Noise (model) |
|---|---|---|---|
| ss, 1.14 V, 85 C, passives wcs | -1.84, +0.04 uV | -0.47 to -0.28 uV | 4.71 uV |
| ff, 1.14 V, 85 C, passives bcs | -5.15, -0.33 uV | -3.70 to -2.14 uV | 4.89 uV |
| ss, 1.14 V, -20 C, passives bcs | -2.18, -1.25 uV | 0.28 to 0.35 uV | 5.13 uV |
| ff, 1.26 V, 85 C, passives wcs | +8.26, +0.50 uV | +7.41 to +9.93 uV | 4.44 uV |

The residual offset at ff, 1.26 V, 85 C with wcs passives and the noise at ss, 1.14 V, -20 C with
bcs passives miss their rows and stand in `signoff/pending`. The longest short discharge, +2.5 mV
at ss, 1.14 V, 85 C with wcs passives, ends at 14.9 to 15.3 us of the 18 us window, and the
shortest, -2.5 mV at ss, 1.14 V, -20 C with bcs passives, at 0.65 to 1.27 us, nominal and with
mismatch.
