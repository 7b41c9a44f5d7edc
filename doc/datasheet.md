# larch-pile datasheet

larch-pile converts the output of a 10 kOhm thermopile into the high time of a digital pulse. Each
cycle measures the offset, a reference and the input in turn, each with the chopping order
+, -, -, +. The host times the three DOUT pulses with its own counter and computes

    Vx = (Tx - Toff) / (Tref - Toff) * Vref

where Toff, Tref and Tx are the high times of the offset, reference and input pulses. Vref is
2.000 mV in the gain-51 range and 8.000 mV in the gain-13 range. FRAME is high during the offset
slot, so the first DOUT pulse that starts while FRAME is high is Toff.

The IP is built from sg13_lv devices on IHP SG13G2 and runs from one supply of 1.14 to 1.26 V
between -20 and 85 C. Every figure on this page comes from the schematic netlists (the front end
is not drawn yet) and names the bench that made it.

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
output gates later. That delay is the same in every slot, so it cancels in Tx - Toff and
Tref - Toff. DOUT falls when the comparator trips. The trip path has no clock in it, so the
host's counter sets the timing resolution. Discharge times at typical in the short measurement are about 8.2 us
(offset), 13.5 us (reference) and 10.9 us (1.000 mV input).

## Characteristics

Gain-51 range, short measurement for the whole-circuit rows. Schematic netlists, the
specification's corners: typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, -20 C, passives wcs) and
fast (ff, 1.26 V, 85 C, passives bcs).

| Figure | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
FIGURES

The supply ripple in the whole-circuit bench is 50 mVpp, 3 MHz, with 1 ns edges, on VDD. The
offset row holds 30 mismatch samples at each corner. Rows the project has not built yet (the
error model's noise and agreement rows, and the sequencer's logic rows) are listed in
`signoff/pending`.
