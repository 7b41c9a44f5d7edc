* Chopper phase generator

.subckt phasegen CLK SRC_HI SRC_LO CHOP PHS PHB VDD VSS

* clock input buffer
* The first stage sees the pad's slow edge, so it stays small to keep the crowbar current low.
xmclk1n clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmclk1p clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
xmclk2n sel clkb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmclk2p sel clkb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmclk3n selb sel VSS VSS sg13_lv_nmos w=1u l=0.13u
xmclk3p selb sel VDD VDD sg13_lv_pmos w=2u l=0.13u

* clock-selected target, inverted
* targetb = not(sel.SRC_HI + selb.SRC_LO + SRC_HI.SRC_LO). The consensus term holds the output
* while sel and selb cross with both sources high, so the target cannot glitch at an edge.
* Small devices, since the gate drives only an inverter and one NOR input.
xmmn1 targetb sel mn1 VSS sg13_lv_nmos w=1u l=0.13u
xmmn2 mn1 SRC_HI VSS VSS sg13_lv_nmos w=1u l=0.13u
xmmn3 targetb selb mn3 VSS sg13_lv_nmos w=1u l=0.13u
xmmn4 mn3 SRC_LO VSS VSS sg13_lv_nmos w=1u l=0.13u
xmmn5 targetb SRC_HI mn5 VSS sg13_lv_nmos w=1u l=0.13u
xmmn6 mn5 SRC_LO VSS VSS sg13_lv_nmos w=1u l=0.13u
xmmp1 mp1 sel VDD VDD sg13_lv_pmos w=2u l=0.13u
xmmp2 mp1 SRC_HI VDD VDD sg13_lv_pmos w=2u l=0.13u
xmmp3 mp2 selb mp1 VDD sg13_lv_pmos w=2u l=0.13u
xmmp4 mp2 SRC_LO mp1 VDD sg13_lv_pmos w=2u l=0.13u
xmmp5 targetb SRC_HI mp2 VDD sg13_lv_pmos w=2u l=0.13u
xmmp6 targetb SRC_LO mp2 VDD sg13_lv_pmos w=2u l=0.13u
xmtgn target targetb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmtgp target targetb VDD VDD sg13_lv_pmos w=1u l=0.13u

* first delay, target to CHOP
* 40 kOhm rppd and 150 fF MIM, about 5 ns to the receiver's threshold. The driver's resistance
* is a few percent of the rppd, and the receiver adds only a few fF to the MIM.
xmd1n drive1 target VSS VSS sg13_lv_nmos w=1u l=0.13u
xmd1p drive1 target VDD VDD sg13_lv_pmos w=2u l=0.13u
xr1a drive1 r1m VSS rppd w=0.5u l=38u b=0
xr1b r1m ramp1 VSS rppd w=0.5u l=38u b=0
xc1 ramp1 VSS cap_cmim w=10u l=10u
xmr1n late1 ramp1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmr1p late1 ramp1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb1n late1b late1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmb1p late1b late1 VDD VDD sg13_lv_pmos w=2u l=0.13u

* CHOP driver, 40 fF of chopper and Cp switch gates
xmchn CHOP late1b VSS VSS sg13_lv_nmos w=2u l=0.13u
xmchp CHOP late1b VDD VDD sg13_lv_pmos w=4u l=0.13u

* second delay, CHOP to the closing switch
* Same cell as the first delay, so the two gaps track over every corner.
xr2a late1b r2m VSS rppd w=0.5u l=38u b=0
xr2b r2m ramp2 VSS rppd w=0.5u l=38u b=0
xc2 ramp2 VSS cap_cmim w=10u l=10u
xmr2n late2 ramp2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmr2p late2 ramp2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb2n late2b late2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmb2p late2b late2 VDD VDD sg13_lv_pmos w=2u l=0.13u

* switch drivers
* PHS = target and late2, PHB = not target and not late2. Each NOR opens its switch one gate
* after the target moves and closes it only after the second delay. 4 um series PMOS give
* edges under 1 ns into 40 fF.
xmsn1 PHS targetb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmsn2 PHS late2b VSS VSS sg13_lv_nmos w=1u l=0.13u
xmsp1 ps1 targetb VDD VDD sg13_lv_pmos w=4u l=0.13u
xmsp2 PHS late2b ps1 VDD sg13_lv_pmos w=4u l=0.13u
xmbn1 PHB target VSS VSS sg13_lv_nmos w=1u l=0.13u
xmbn2 PHB late2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmbp1 pb1 target VDD VDD sg13_lv_pmos w=4u l=0.13u
xmbp2 PHB late2 pb1 VDD sg13_lv_pmos w=4u l=0.13u

* wire loads
xw1 sel VSS cparasitic c=3f
xw2 selb VSS cparasitic c=3f
xw3 targetb VSS cparasitic c=3f
xw4 target VSS cparasitic c=3f
xw5 ramp1 VSS cparasitic c=2f
xw6 ramp2 VSS cparasitic c=2f
xw7 late1b VSS cparasitic c=3f
xw8 late2 VSS cparasitic c=3f
xw9 late2b VSS cparasitic c=3f
.ends phasegen
