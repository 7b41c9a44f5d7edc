larch-pile architecture
=======================

larch-pile reads a 10 kOhm thermopile and turns its voltage into the high time of a digital
output. It is a chopped dual-slope voltage-to-time converter with three-signal calibration, built
from sg13_lv devices on IHP SG13G2 and run from one supply of 1.14 to 1.26 V between -20 and 85 C.
Every cycle converts three signals in a fixed order: the offset, the reference and the input. For
each one the integrator collects a fixed number of chopped charge packets from the front end and is
then discharged by a constant current. DOUT is high from the clock edge that starts the discharge
until the comparator trips, and the host times that pulse with its own 100 MHz counter and computes
Vx = (Tx - Toff) / (Tref - Toff) * Vref.

::

              +--------+   +----------+  +-----------+   Cs   +------------+   +------------+
   VIN  ------| inprot |---| chopper  |--| fe_amp    |---||---| integrator |---| comparator |-- DOUT
   VREF ------| ESD,   |---| select + |  | G 51 / 13 |   Cp   | OTA, Cint  |   | trip latch |
   VCM  ------| VQ     |---| chop     |  | rppd taps |-[ped]->|   <- Idis  |   +------------+
              +--------+   +----------+  +-----------+        +------------+         ^
                  | VQ          ^          GAIN13 (registered)      ^  VCMI          |
                  +-------------+                                  |                |
            +-----------+  controls  +------------+            +-----------+        |
   CLK ---->| sequencer |----------->|  phasegen  |            | discharge |<- IREF |
   RST_N -->| (SV, RTL) |            | non-overlap|            | and bias  |--------+
   SHORT -->+-----------+--- FRAME   +------------+            +-----------+

Signal path
-----------

The chopper connects the amplifier's positive input to the selected source (VIN, VREF or VCM) in
one half of every clock and to VCM in the other half. It never moves a pad, so only the amplifier's
own input capacitance is charged through the sensor's 10 kOhm. The source multiplexer changes only
during the reset phase of a slot, and for the offset slot the source is VCM itself.

Every net that reaches the 10 kOhm node is kept off the supply ripple, because a femtofarad from
that node to a rippling net puts an error into the input slot that the other slots do not see. The
PMOS switches on the source path have their n-wells on VCM. The chopper's local inverters run from
VQ, a quiet rail filtered from VDD inside the IP (block inprot, 385 kOhm of rhigh and 26 pF of MIM,
about 10 us). The pad ESD diodes of VIN, VREF and VCM are part of the IP and their upper diodes sit
on VQ, which is clamped to VDD by a diode so that an ESD strike still reaches the chip's supply
clamp. The front end's amplifier refers every node that touches the input pair to VSS or VCM, so
neither the drains nor the tail that the input gates see through their capacitance follow VDD. The
budget is at most 1 fF from the source nodes to a net that follows VDD. The chop switches' drivers
draw their charge from two isolated reservoirs refilled by CHOP, so every source-path gate sits on
VSS or on a reservoir cut off from all supplies while the amplifier looks at the source, and VQ
carries only static loads.

The front end is a two-stage Miller amplifier in a non-inverting configuration: a folded-cascode
first stage with an NMOS input pair and an NMOS common-source output stage, so that no node of the
signal path follows VDD and the output does not ride on the supply ripple at high frequency. Its
feedback is one rppd string from the output to VCM with two taps, and a transmission gate chosen by
the registered GAIN13 connects the inverting input to the tap for gain 51 or gain 13. The taps carry
no current, so the switch resistance does not enter the gain, but its noise does, so the gain
switches are wide. The input pair runs at 1.37 mA for 15 mS, the string's lower leg is 98 Ohm, and
a 4.5 pF capacitor on the chopper's source node filters the thermopile ahead of the chopper, all
for noise. At gain 51 a 56 pF capacitor is switched onto the output, which places the second pole
near four times the crossover, so the loop is close to critically damped and settles to 0.05 % in
about five time constants of its crossover instead of 7.6 for one pole. That settling is spent on a
lower bandwidth and so on less noise. At gain 13 the feedback factor is four times larger and the
capacitor is switched off. The loop settles in 0.60 us at typical and 0.79 us at the slow process
hot (85 C, 1.14 V), where the pair's transconductance is lowest and the MIM capacitors largest
(fe_step on the schematic). Its phase margin is 75 to 77 degrees at gain 51 and 89 to 97 degrees at
gain 13.

The ON PMOS switches on the source path draw gate tunnelling current out of the source node, about
8 pA/um when hot, which the 10 kOhm thermopile turns into an offset of the input slot alone. An NMOS
on the amplifier's positive input returns a matching current. Its gate sits 0.33 V above VCM, from
an IBIAS mirror into rppd, so the return does not follow the supply, while the switches' current
depends only on their fixed voltage across the oxide.

The string's current returns through VCM. Its signal part changes between the halves of a clock and
would move a weak VCM, so the VCM pad needs at least 100 nF to VSS outside the IP. The thermopile
and the reference both float on VCM (the thermopile's negative terminal is on VCM, and VREF is
generated as VCM plus 2.000 mV or 8.000 mV), so what movement of VCM remains is common to the source
and the bias halves of all three slots and cancels in the reading.

Cs (0.5 pF) has its left plate on the front-end output at all times. Its right plate goes to VCMS while the
input is at the bias and to the integrator's virtual ground while the input is at the source. Each
clock therefore moves Cs * G * (Vsource - Vbias) into Cint, whichever half of the clock holds the
source. A "+" clock holds the source in the high half of CLK and a "-" clock in the low half, and
the integration runs four groups in the order +, -, -, +, the last one a clock longer. Equal numbers
of source samples on each clock level cancel errors tied to one edge, and the symmetric order also
cancels such an error that changes linearly while VO ramps. A steady drift of the front end is
removed by the offset subtraction, not by the order, because every transfer samples the bias 1 us
before the source. At the boundary from "-" to "+" the input stays at the source for two halves, so
that clock transfers no charge. The extra clock of the last group makes up for it, so half the
transfers of a slot come on each clock edge: 48 in the normal measurement and 8 in the short one.

Cs, Cp and Cint are scaled together, and their size is set by noise and by stray charge rather
than by the swing. kT/C of Cs and Cp, the sink's noise and every charge that leaks or couples into
VG count against the signal charge, so doubling all three from 0.25 pF took those shares down by
the square root of two or by half at the same swing.

The pedestal capacitor Cp (112 fF) has its right plate on Cs's right plate. Its left plate is at
VSS in the bias half and at VCMS in the source half, so every transfer adds a fixed charge of about
85 fC. That makes every discharge time positive across both ranges and both signs, and it enters
Toff, Tref and Tx alike. The pedestal is about 1.3 times the charge of -2.5 mV at gain 51. VCMS is
taken rather than VCM, because VCM carries the string's signal current through the chip's 1 kOhm,
so a pedestal from VCM carried part of each slot's input into the next slot. VCMS follows the rppd
corner and IREF, so the pedestal moves by about 12 % with the resistor corner. Idis comes from the
same IREF through rhigh units, so the pedestal time moves less, and the short window is checked at
+2.5 mV with wcs passives and 85 C. Each transfer also adds (Cs + Cp)(VCMS - VG), which the tap
matching and the OTA offset keep within about 5 fC (3 sigma).

The integrator is an SC integrator around a folded-cascode OTA with an NMOS input at VCMI (about
0.76 V). A positive input moves its output VO down from VCMI by at most 0.40 V. In the short
measurement a switch removes part of Cint and Idis drops to 0.6 of its normal value, so the swing
stays 0.40 V and the longest discharge ends 2.5 us before the window closes. During the discharge
the Cs switches rest on VCMS, the chopper rests at the bias, and the NMOS sink Idis pulls charge
out of the virtual ground until VO rises through VG. When it is off, Idis is steered into VCMS,
which sits at VG's level. Each sink part is cascoded and stands on rhigh units that drop about
0.35 V, so the resistors' thermal noise sets its current noise and VO's ramp does not modulate it.
The sink gate is fed through a 0.6 kHz low-pass, so the flicker noise of the reference chain near
the slot rate does not reach it. The sink gate needs about 3 ms to settle to 0.01 % after
power-up, so the first readings after power-up must be discarded.

The integrator's reference comes from two decoupled taps at the same voltage, each 60 uA into one
12.6 kOhm rppd unit with 10 pF, so that a kick recovers in well under a microsecond. VCMI feeds only
the OTA's positive input, and no switch touches it. VCMS takes the charge of the Cs switches and
the parked Idis. The mirror and cascode gates of the PMOS sources are tied to VDD by 5 pF each, so
that a supply edge does not put a current spike into the taps.

The comparator compares VO with VG, the summing node, not with VCMI. VO - VG is the charge on Cint
over Cint, so a movement of VCMI, which the OTA passes to VG and VO together, reaches the comparator
only through the small capacitance of VG to ground, while VO - VCMI would carry a spike at every
supply edge for as long as the OTA takes to follow. Because the comparator's input device sits on
VG, every node under it must be quiet: its bias copies take their gate through a 2 us low-pass and
its PMOS bias gates are tied to VDD. Its preamp has two differential stages with at least 42 dB at
3 MHz ahead of the inverter gain stage, because an inverter's threshold follows half of VDD and the
preamp must make that ripple small against the trip point.

The trip latch is cleared while the discharge window is closed or RST_N is low, and the trip sets
it. DOUT and the Idis steering signal are the window AND RST_N AND NOT tripped, from fixed gates, so
the latch has a defined state after power-up, after a failed operating point and after a reset in
mid-discharge, and no clock touches the path from the comparator to DOUT. The window's rising edge
gives DOUT's rising edge through the same gates in every slot, so that delay cancels.

Timing
------

The sequencer counts clocks of CLK (500 kHz) and runs three slots a cycle.

========== ============== ============= ==========================================================
Phase      Normal, clocks Short, clocks What happens
========== ============== ============= ==========================================================
Reset      2              2             Cint shorted, chopper running as "+" clocks, source
                                        select changes, reset released at the falling edge of
                                        the second clock so the last half holds at the bias
Integrate  49 (12, 12,    9 (2, 2, 2,   +, -, -, + groups, 48 or 8 transfers
           12, 13)        3)
Discharge  32             9             chopper at bias, Cs on VCMS, Idis on until the trip
Slot       83             20
Cycle      249 (498 us)   60 (120 us)   FRAME is high during the offset slot
========== ============== ============= ==========================================================

GAIN13 and SHORT are registered at the rising edge that starts each offset slot, and every gain,
Cint and Idis switch follows the registered copies. A change of either pin therefore acts from the
next cycle, and a cycle is never converted half in one setting and half in the other.

Controls reach the phase generator through a multiplexer selected by CLK. A control that acts in the
high half is registered on the falling edge before it and one that acts in the low half on the
rising edge, so no control changes while its half is selected. The multiplexer's select switches
before a registered control can change. At every half-clock boundary where the chopper moves, the
phase generator opens the closed Cs switch, then moves the chopper, then closes the other Cs switch,
with about 5 ns between steps.

Pins
----

============ =========== ==================================================================
Pin          Direction   Description
============ =========== ==================================================================
VDD, VSS     supply      1.14 to 1.26 V, may carry 50 mVpp of 3 MHz ripple
VIN          analog in   thermopile positive terminal, its negative terminal on VCM
VREF         analog in   VCM + 2.000 mV (gain 51) or + 8.000 mV (gain 13), generated floating on
                         VCM, at most 100 Ohm
VCM          analog in   0.60 V from the chip, at most 1 kOhm, with at least 100 nF to VSS at
                         the pad
IREF         analog in   5 uA reference current into the IP
CLK          digital in  500 kHz
RST_N        digital in  active-low reset
GAIN13       digital in  0 selects gain 51 (+/-2.5 mV), 1 selects gain 13 (+/-10 mV), taken at
                         the start of each cycle
SHORT        digital in  1 selects the 0.125 ms measurement, taken at the start of each cycle
DOUT         digital out high for each discharge time
FRAME        digital out high during the offset slot
============ =========== ==================================================================

VIN, VREF and VCM carry the kit's diodevdd_2kv and diodevss_2kv inside the IP, so the chip adds
only the bare pads.

Blocks
------

Each block is one subcircuit in one file under ``ip/``. The whole circuit is the analog top
``larch_pile`` with the sequencer in ``rtl/``.

=========== ===================================================================== ===============
Block       Contents                                                              Current
=========== ===================================================================== ===============
inprot      pad ESD diodes, VQ filter and its clamp diode                         leakage only
chopper     source select and chop transmission gates, local inverters on VQ     switching only
fe_amp      two-stage Miller amplifier, folded-cascode first stage               up to 1.9 mA
frontend    chopper, fe_amp, rppd tap string, gain switches, VCM decoupling;
            the drawn block                                                      (above)
integrator  folded-cascode OTA (int_ota), Cs, Cp, Cint in two parts, switches    0.35 mA
discharge   IREF mirror, bias currents, degenerated Idis with steering and short
            switches, VCMI and VCMS                                              0.1 mA
comparator  two-stage differential preamp, inverter stage, trip latch, driver   0.15 mA
phasegen    CLK multiplexer, non-overlap delays, drivers                        switching only
sequencer   SystemVerilog counters and phase controls, co-simulated             switching only
=========== ===================================================================== ===============

Every bias comes from IREF through the discharge block, which sources 20 uA to the front end and
10 uA each to the integrator and the comparator. No block is self-biased, so none needs a start-up
circuit, and VCMI and VCMS are decoupled rppd taps fed from IREF with no amplifier of their own. The
only feedback amplifiers are fe_amp and the integrator's OTA.

Budgets
-------

Conversion, gain 51, Cs = 0.5 pF, Cp = 112 fF, VCMS = 0.76 V:

======================================= ========== =============
Quantity                                Normal     Short
======================================= ========== =============
transfers                               48         8
charge per mV of input                  1.22 pC    0.20 pC
pedestal, Cp times VCMS                 85 fC      85 fC
                                        a transfer a transfer
Idis                                    156 nA     94 nA
k                                       7.85 us/mV 2.17 us/mV
pedestal time                           26.2 us    7.2 us
discharge time over +/-2.5 mV           6.6 to     1.8 to
                                        45.8 us    12.7 us
window                                  64 us      18 us
Cint                                    17.28 pF   2.88 pF
ramp slope                              9.0 mV/us  33 mV/us
one 10 ns count                         1.27 uV    4.6 uV
======================================= ========== =============

Gain 13 moves the same charge at +/-10 mV as gain 51 at +/-2.5 mV. VO falls by at most 0.39 V from
VCMI, which follows the rppd corner (0.82 V slow, 0.69 V fast), so VO reaches 0.30 V at the fast
corner, where the OTA's output devices need least. The longest short discharge, 12.7 us, grows
with the wcs capacitor and resistor corners and must still end before the 18 us window closes. The
shortest, 1.8 us at -2.5 mV, shrinks at the bcs resistor corner, where VCMS and so the pedestal are
lowest.

The noise of a reading weighs the three slots by 1 (input), -Vx/Vref (reference) and Vx/Vref - 1
(offset). At +2.5 mV that is 1, -1.25 and 0.25 (rss 1.62), but at -2.5 mV it is 1, 1.25 and -2.25
(rss 2.76), so the worst input is the most negative one. The weights add up to zero, so whatever
is common to the three slots cancels. The noise row is evaluated at 0, +/-1, +/-2 and +/-2.5 mV
and the worst is reported by the model. The 10 kOhm source counts in the input slot alone. The
front end (amplifier, string, gain switch and chopper switches), kT/C of Cs and Cp, Idis, three
comparator trips and the 100 MHz count act in every slot. Idis's noise near the slot rate does not
cancel, which is why the sink is degenerated by resistors and its gate filtered. The 3 uV stretch
row is out of reach for this architecture, because the folded noise of the 10 kOhm source in the
input slot alone is about 2.5 uV at the lowest bandwidth that settles.

Supply ripple moves the comparator's trip point. One microvolt of reading corresponds to 70.8 uV of
VO in either measurement. A reading holds three trips that fall at different ripple phases, and
their weights add up to zero, so only the spread of the trip over the ripple's phase counts. At
-2.5 mV the weights' magnitudes add up to 4.5, so a spread of s uV moves the reading by at most
2.25 s, and a spread of 2 uV (140 uV of VO) costs at most 4.5 uV of the 5 uV allowed. Ripple during
the integration is sampled at the same phase in both halves of every clock (3 MHz is six times
the clock), so what reaches the front-end output cancels in Cs's difference. What reaches the
source node only in the source half does not cancel, which is why that node is kept on VQ and VCM.

Headroom at the slow corner (1.14 V, -20 C) allows about 0.20 V across the front-end tail (NMOS Vgs
about 0.40 V at VCM = 0.60 V), a front-end output of 0.30 to 0.90 V for signal and offset, and an
integrator output of 0.35 to 0.84 V. A PMOS input pair does not fit at VCM = 0.60 V.

The whole circuit draws about 2.14 mA at typical against the 2.5 mA allowed (whole bench on the
schematic, mean over the quiet cycle), most of it in the front end's 1.37 mA tail and 0.78 mA of
PMOS sources. The block figures above are budgets, and the discharge block's own share is about
0.13 mA with its two 60 uA taps.

CPU time is held by running every transistor bench of more than one slot in the short measurement.

=============================== ============================ ==========================
Bench                           Runs                         What it holds
=============================== ============================ ==========================
whole (quiet and rippled cycle) 3 corners, and the range     everything, sequencer
                                ends at one corner each      co-simulated
offset (short, two slots)       30 samples at 3 corners      front end, Cs, integrator
trip (28 discharges)            3 corners                    integrator, discharge,
                                                             comparator
model (block .noise runs)       3 corners                    every block
fe_step, fe_loop, int_loop      3 corners                    blocks with their real loads
=============================== ============================ ==========================

Verification
------------

========= ========================== ========================================= =====================================
Bench     Figures                    Rows                                      Holds
========= ========================== ========================================= =====================================
fe_step   settle_ns                  fe_settle                                 frontend loaded by the integrator,
                                                                               full-scale chopper step
fe_loop   pm51_deg, pm13_deg         fe_pm_g51, fe_pm_g13                      frontend loop broken at the output,
                                                                               real load
int_loop  pm_deg                     int_pm                                    integrator in reset and in integrate
offset    residual_uv, raw_uv        residual_offset (30 samples a corner)     frontend with Cs and integrator, one
                                                                               offset and one input sequence, short
whole     error_uv, shift_uv, idd_ma reading_1mv_typical, reading_1mv,         everything with the sequencer, short,
                                     ripple_shift, supply_current              1.000 mV, quiet and rippled, edge
                                                                               times interpolated
model     noise_uv, tx_error_pct,    noise, model_agreement and the stretch    command bench over block simulations
          inl51_pct, inl13_pct       rows                                      at the corner, plus one short cycle
seq_sim   failures, unknown_outputs  seq_bench, seq_reset                      Icarus, self-checking bench and reset
seq_flow  violations, slack_*        seq_route, seq_slack_slow, seq_slack_fast stock OpenROAD flow, 5 % derate
========= ========================== ========================================= =====================================

Every bench drives the IP through the environment the pins ask for: the thermopile as 10 kOhm
floating on VCM, VREF floating on VCM through 100 Ohm, VCM from 0.60 V through 1 kOhm with 100 nF,
150 fF of pad capacitance on each analog pad, a 500 kHz clock with real edges through a source
resistance, and the 50 mVpp square ripple with 1 ns edges on VDD, the only supply. fe_step and
fe_loop hold VCM with 10 uF instead, because in a held step the string's current ramps a 100 nF
VCM and OUT follows it, so a held step with 100 nF settles later than 0.9 us at the slow process
hot. The other benches that drive VCM keep 100 nF.
