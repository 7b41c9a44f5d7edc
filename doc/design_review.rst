Design review
=============

The plan in ``architecture.rst`` was read five times, before the design and after each change of
the architecture, by reviewers who had no part in it and got only the specification and the plan. Each finding below gives its failing case, its severity, the
fix now in the plan or the circuit (or why there is none), and the run that covers it. No limit of
the specification was eased. A finding marked "not yet covered" has its entry in
``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - About 25 fF of pad ESD diode from VIN to a rippling supply puts 17 to 138 uV into the input
       and reference slots, which the offset slot does not see.
     - high
     - The ESD diodes are inside the IP with their upper diodes on VQ, a two-pole filtered rail.
       Source-path PMOS n-wells sit on VCM. At most about 1 fF from the source nodes to a net that
       follows VDD.
     - whole (ripple on the only supply, diodes in the IP); offset
   * - DR2
     - A gain-51 loop built to the 60 degree floor settles to 0.05 % only after 1.2 us.
     - high
     - The gain-51 loop settles in 0.42 to 0.59 us over the three corners. Its margin ended near
       86 degrees rather than 70 to 75, because one Miller capacitor then also holds gain 13 at 70
       degrees or more.
     - fe_step and fe_loop on one netlist at every corner
   * - DR3
     - The trip latch could start in the discharging state, so the offset slot tripped 0.57 us
       into integration and 1.000 mV read 1.194 mV.
     - high
     - The latch is cleared while the window is closed or RST_N is low, and its outputs are gated
       by the window, so only the start of a discharge arms it.
     - ``make latch`` (each initial latch state, RST_N in mid-discharge), recorded in
       ``runs/latch.txt``: the first Toff agrees within 2.4 ns at typical and 0.02 ns at slow and
       fast, against the 570 ns of the failing case (schematic)
   * - DR4
     - VREF through 10 kOhm gives Tref the same folded noise as Tx, 6.2 uV at 2.5 mV.
     - high
     - VREF comes from at most 100 Ohm. The model reports the worst of several inputs.
     - not yet covered (model)
   * - DR5
     - Idis, the second trip and the switch resistances were missing from the noise budget.
     - medium
     - Each has its own line. Idis runs in strong inversion with long channels, the gain
       switches are wide, and the chopper switches are sized for their noise.
     - not yet covered (model)
   * - DR6
     - One preamp stage lets the inverter's threshold follow the ripple, 9.8 uV of reading.
     - high
     - Two differential preamp stages ahead of the inverter, referred to VCMI.
     - whole; the comparator's trip point at 12 ripple phases was run during design with an
       ideal VO ramp (``notes/cmp-vcmi-kick.md``) but is not kept as a bench (listed)
   * - DR7
     - A 0.45 V swing put VO on the slow-corner floor of the output cascode.
     - medium
     - The swing is 0.40 V.
     - integrator run at the slow corner at full scale
   * - DR8
     - The short measurement's slope and count were inconsistent.
     - medium
     - Idis halves and Cint shrinks in the short measurement. Edge times are interpolated.
     - whole
   * - DR9
     - The offset and model benches broke the CI time.
     - medium
     - Every bench of more than one slot runs the short measurement, and the offset bench runs
       only the two integrations.
     - CI wall time in the README
   * - DR10
     - The plan claimed that +,-,-,+ cancels a steady drift.
     - low
     - The offset subtraction removes it. The order cancels edge-tied errors.
     - not yet covered (model)
   * - DR11
     - Switch charge on VCMI reached the comparator's threshold.
     - medium
     - Two taps, VCMI for the OTA and the comparator only, VCMS for the switches.
     - whole

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - Noise was judged only for positive inputs. At -2.5 mV the slots weigh 1, -1.25 and 2.25
       (rss 2.76), and the budget gives 6.7 uV against 5 uV.
     - high
     - The noise row is evaluated at 0, +/-1, +/-2 and +/-2.5 mV. The budget at -2.5 mV asks
       for about 2 nV/rtHz from the whole front end. The front end is at 3.1 nV/rtHz (fast),
       so the row is expected to miss until the front end is reworked.
     - not yet covered (model)
   * - DR13
     - Ripple reaches the 10 kOhm node through the amplifier and the switch gates, only in the
       source half, and does not cancel.
     - high
     - Source-path switch gates sit on VSS or on isolated reservoirs during the source half,
       their drivers run from VQ, the input pair is cascoded from a VCM-referred gate. The first
       whole run still moved the reading by 250 uV, through the front end's output ripple (see
       ``notes/top-ripple-frontend.md``).
     - whole (one ripple phase); a sweep of ripple phases is not yet run
   * - DR14
     - The string's current returns through VCM's 1 kOhm, moves VCM by 1.1 mV, and reference and
       input see different gains.
     - high
     - VCM has at least 100 nF at its pad, and VREF is generated floating on VCM like the
       thermopile, so what VCM does is common to every slot.
     - fe_step, fe_loop, offset and whole with 1 kOhm and 100 nF in VCM (fe_step and fe_loop
       use 10 uF)
   * - DR15
     - The ESD diodes' supply was kept free of ripple in the benches, while 100 fF of diode on a
       rippling rail moves the reading by up to 200 uV.
     - high
     - The diodes are inside the IP on VQ, filtered by two RC sections, and the benches have one
       supply, which carries the ripple.
     - whole
   * - DR16
     - GAIN13 or SHORT changed during a cycle converts half of it in the wrong setting.
     - medium
     - Both pins are registered at the start of each offset slot, and every switch follows the
       registered copies.
     - not yet covered (sequencer bench)

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR17
     - VCMI is IREF times rppd, so it moves by 9 % with the resistor corner, from 0.73 to 0.87 V,
       above the OTA's range at the slow corner and below its floor at the fast one.
     - high
     - Not changed. The taps were set so that VO stays at or above 0.41 V at the slow corner
       (VCMI 0.823 V) and the OTA was widened for the fast corner (VCMI 0.694 V, lowest VO
       0.32 V, gain held). The second review of the revised plan took this further (DR28).
     - integrator at the three corners and two crossings; whole at every corner
   * - DR18
     - Idis's shot noise (up to 2.6 uV at -2.5 mV) was missing, leaving no margin.
     - medium
     - Idis runs in moderate to strong inversion (gm/Id about 12) in 0.5/50 um units.
     - not yet covered (model)
   * - DR19
     - 42 dB of preamp gain leaves 99 uV of trip ripple, and the OTA's supply rejection at
       3 MHz was not budgeted.
     - medium
     - The preamp has 42 to 50 dB at 3 MHz over the corners. The comparator's trip spread over 12
       ripple phases was 37 to 82 uVpp in a design run with an ideal VO ramp, and the integrator
       adds about 110 uVpp on VO.
     - whole (ripple_shift); the trip-point run is not kept as a bench (listed)
   * - DR20
     - VQ cannot supply wide chopper switches. 330 fC each half sags it by up to 210 mV.
     - medium
     - VQ has two RC sections of 50 kOhm and 34 pF, and the chop drivers draw their switching
       charge from their own reservoirs refilled by CHOP, not from VQ.
     - whole
   * - DR21
     - The change from "-" to "+" drops a rising-edge transfer, so short slots have 3 rising and
       4 falling transfers.
     - low
     - The last group has one clock more (2, 2, 2, 3 or 12, 12, 12, 13), giving 4 and 4 (24 and
       24). Cint is 1.44 pF (8.64 pF) for the same swing, and the short discharge window is 9
       clocks, so a slot stays 20 clocks.
     - whole
   * - DR22
     - The kick on VCMS is 7.2 mV at +2.5 mV, not 3 mV.
     - low
     - VCMS is 12.6 kOhm with 10 pF, which recovers from such a kick in well under 1 us.
     - integrator transient
   * - DR23
     - No rule for the host when it changes GAIN13 and VREF together.
     - low
     - The datasheet asks the host to change VREF at the FRAME rise that follows the pin change
       and to discard that cycle.
     - datasheet
   * - DR24
     - The plan gave no CPU budget for the benches.
     - low
     - Runs are timed and recorded in the README.
     - CI wall time in the README

Review of the revised plan
--------------------------

The plan was read again after the front end became a folded-cascode amplifier, the chop drivers
moved onto reservoirs, the tunnelling return, the new taps and the 12, 12, 12, 13 groups were added.
The reviewer found the reservoirs, the groups and the reset while RST_N is low sound.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25
     - At the slow process hot (85 C, 1.14 V, MIM high) the input pair's transconductance and the
       Miller capacitor together slow the loop, and fe_step took 852 ns against 900 ns.
     - high
     - The Miller capacitor is 11.2 pF instead of 13.1 pF. fe_step then takes 597 ns there and
       561 ns at typical. The gain-13 margin at the fast corner is 70 degrees.
     - fe_step at slow with 85 C (a crossing run, outside CI); fe_step and fe_loop at every corner
   * - DR26
     - A single-pole loop at 1.7 MHz has a noise bandwidth of 2.7 MHz, not 2.0 MHz, which puts the
       10 kOhm term at 3.3 uV.
     - medium
     - The model must take the noise bandwidth as pi/2 times the closed-loop bandwidth at the hot
       corner.
     - not yet covered (model)
   * - DR27
     - The NMOS tunnelling return has its gate on VQ, so its current follows the supply while the
       ON PMOS switches' current does not. At the fast process, 85 C and 1.14 V the offset bench
       reads -7.3 uV against 5 uV (0.6 uV at 1.26 V).
     - high
     - The return takes its gate from a level that does not follow VDD (revisited below).
     - ``make crossings`` (offset), see DR27 below
   * - DR28
     - VCMI and VCMS follow the rppd corner (0.68 to 0.84 V), the pedestal covers -2.5 mV by only
       6 % at res_bcs and cold, and a 1 % difference between the two 60 uA taps would use that up.
     - high
     - The pedestal was raised to about 1.3 times the charge of -2.5 mV (revisited below).
     - ``make crossings`` (pedestal), see DR28 below
   * - DR29
     - The inverter threshold moves by 0.43 to 0.56 of VDD, so 42 dB of preamp leaves up to 110 uV
       of trip ripple and 3.1 uV of reading at 1 mV.
     - medium
     - The whole bench's ripple shift is 0.44 to 2.12 uV at one ripple phase. A sweep of the phase
       is still to run.
     - trip bench in CI; ``make range`` (phase), see DR44 below
   * - DR30
     - At +2.5 mV with cap_wcs, res_wcs and 85 C the short discharge takes about 17.3 us of the
       18 us window.
     - medium
     - Idis is 0.6 of its normal value in the short measurement (revisited below).
     - ``make crossings`` (window), see DR30 below
   * - DR31
     - The block table added up to 2.2 mA and left out the taps.
     - low
     - The plan now gives the measured 1.73 mA.
     - whole (supply_current)

Review of the range, crossing and noise changes
-----------------------------------------------

The plan was read again after the pedestal moved from VCM to VCMS, Cs, Cp, Cint and Idis were
doubled, the discharge sink was cascoded behind a slower gate filter, and the source-node
capacitor was returned to VCM. The first part of the table holds the reviewer's findings, the
second part the failing cases of the runs that led to these changes, each with the run that now
covers it. Runs marked "schematic" used the schematic netlists of every block, and runs marked
"extracted" used the drawn front end.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR32
     - In gain 13 the same trip spread is referred to an input four times larger, so the ripple
       shift at -10 mV needs about 56 dB of preamp gain at 3 MHz, against 42 to 50 dB.
     - high
     - None yet. The comparator referred to VG, its filtered bias with gate ties, the smaller
       input pair and the doubled Cs each reduced the trip spread, but the gain-13 shift was not
       recorded after each of them, and it still misses.
     - ``make range`` (gain13), recorded in ``runs/range.txt``; listed in signoff/pending with its
       best figure
   * - DR33
     - With Cp charged from VCM, which carries the string's signal current through the chip's
       1 kOhm, each slot's input reached the next slot's pedestal.
     - high
     - Cp (112 fF) takes its charge from VCMS, which no signal current reaches.
     - ``make range`` (gain51 at both ends, every corner)
   * - DR34
     - A wide comparator input pair on VG couples the ripple through its gate-drain
       capacitance into the summing node, and its gate current loads VG when hot.
     - medium
     - The input pair is 8 um by 0.5 um.
     - trip bench at every corner in CI (trip_ripple, trip_single_pulse)
   * - DR35
     - Stray capacitance of the source node to a net that follows VDD puts ripple into the
       input slot alone.
     - medium
     - The source-node capacitor returns to VCM, and the front end is simulated from its
       extracted layout.
     - whole (ripple_shift) at every corner on the extracted front end
   * - DR36
     - Without a cascode the sink's output resistance lets its drain voltage modulate Idis.
     - medium
     - Both sink parts are cascoded, with the cascode gate 0.15 V above the sink gate behind its
       own filter.
     - ``make range``; whole at every corner
   * - DR37
     - The sink gate filter settles in about 3 ms after power-up, longer than a measurement.
     - low
     - The datasheet asks the host to discard the readings of the first 3 ms. A power-up run
       has not been made.
     - datasheet (integration requirements)
   * - DR38
     - VCMS carries the parked Idis and Cp's charge, about 0.2 uA in all, and so sits
       millivolts away from VCMI during the integration. Each transfer adds
       (Cs + Cp)(VCMS - VG), about 1.8 fC.
     - medium
     - The term is the same in the three slots and cancels in the reading. The error model must
       take VCMS - VG from a switching run, or model_agreement will miss.
     - not yet covered (model)
   * - DR39
     - The pedestal of 85 fC adds to the signal's charge, so VO falls by about 0.41 V at
       +2.5 mV and 0.44 V at +10 mV in gain 13, against the 0.40 V of the plan, and reaches
       about 0.30 V with bcs resistors.
     - medium
     - None yet. The runs at the range ends at every corner judge whether the OTA still holds
       there.
     - ``make range`` (gain51 and gain13 at both ends, every corner)
   * - DR40
     - A change of the bias between slots changes Idis by a fraction of its filtered value, and
       a reading at 1 mV moves by about 6 mV times that fraction.
     - medium
     - The whole bench starts from the operating point at the mean supply, with the ripple in
       the second cycle, so the filter sees the mean.
     - whole (ripple_shift) at every corner; ``make range`` (phase)
   * - DR41
     - The whole bench read +2.4 mV about 20 uV low at typical, and -2.5 mV +14.1 uV high after
       the noise rework, a gain error of about -0.56 % in the input slot alone.
     - high
     - The string's current moves VCM in every source half, and behind the 10 kOhm source the
       4.5 pF source-node capacitor made the node lag VCM. It now returns to VCM.
     - ``make range`` (gain51): -6.1 to +4.0 uV at both ends and three corners (schematic);
       rows range_g51_reading and range_g51_ripple at fast in CI (extracted front end)
   * - DR42
     - The ripple shift at 1.000 mV was +27 uV at ss, 1.14 V, 85 C with wcs passives, and -23 uV
       at ff, 1.26 V, 85 C with wcs passives.
     - high
     - Mended by the changes above (comparator on VG, filtered comparator bias, small input
       pair, doubled Cs, cascoded sink).
     - ``make crossings`` (whole): -1.25 to +0.04 uV at three crossings (schematic)
   * - DR43
     - The ripple shift at -9 mV in gain 13 was +209 uV at typical.
     - high
     - Reduced by the same changes to +6.2 uV at typical, +7.5 uV at slow and +11.1 uV at fast
       at -10 mV, still above 5 uV (see DR32).
     - row range_g13_ripple at fast in CI; listed in signoff/pending with its figure
   * - DR44
     - The ripple shift depends on where each trip lands against the ripple, so a few inputs
       pass by chance.
     - high
     - The trip bench steps the trip across one ripple period in 12 steps at every corner, and
       the whole bench was run at six ripple phases.
     - trip bench in CI (trip_ripple, trip_single_pulse); ``make range`` (phase): -2.03 to
       +2.33 uV over six phases at 1.000 and -2.5 mV, typical (schematic)
   * - DR45
     - In the normal measurement DOUT made three more pulses of about 4 ns after the input slot's
       trip under ripple.
     - high
     - The comparator trips on VG with the latch gating DOUT. The reading script fails a cycle
       that has more than three DOUT pulses.
     - trip_single_pulse in CI (both measurements, 12 phases, every corner); the normal
       measurement runs of ``make range`` were stopped before they ended (listed)
   * - DR46
     - The noise row was expected to miss at -2.5 mV, 4.8 to 5.0 uV from the front end alone.
     - high
     - The front end was reworked for noise (notes/fe-noise-rework.md) and Cs, Cp, Cint and
       Idis were doubled.
     - noise in CI at every corner (model); ``make crossings`` gives 5.13 uV at ss, 1.14 V,
       -20 C with bcs passives, listed in signoff/pending
   * - DR27
     - (Revisited.) Residual offset -7.3 uV at ff, 85 C, 1.14 V.
     - high
     - The tunnelling return takes its gate from a level that does not follow VDD.
     - ``make crossings`` (offset): -3.7 to -2.1 uV there; +7.4 to +9.9 uV at ff, 1.26 V, 85 C
       with wcs passives, listed in signoff/pending
   * - DR28
     - (Revisited.) The pedestal's margin at -2.5 mV at res_bcs and cold with the taps
       mismatched.
     - high
     - The pedestal comes from VCMS with Cp of 112 fF.
     - ``make crossings`` (pedestal): at ss, 1.14 V, -20 C with bcs passives, nominal and three
       mismatch samples, Tx is 0.65 to 1.27 us and the reading within 2.1 uV (schematic)
   * - DR30
     - (Revisited.) The short window at +2.5 mV with cap_wcs, res_wcs and 85 C.
     - medium
     - Idis is 0.6 of its normal value in the short measurement.
     - ``make crossings`` (window): Tx is 14.9 to 15.3 us of the 18 us window, nominal and three
       mismatch samples at ss, 1.14 V, 85 C with wcs passives (schematic)
   * - DR47
     - The datasheet's settling rows named no VCM condition; with 100 nF, OUT follows VCM's ramp
       through a held full-scale step and settles later.
     - low
     - The rows and the plan's Verification section state fe_step's 10 uF on VCM.
     - documents only
