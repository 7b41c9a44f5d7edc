* Discharge comparator with trip latch

.subckt comparator VO VG WIN RST_N IBIAS DOUT IDIS_ON VDD VSS

* bias mirror, 10 uA in
* Two-micron channels keep the copies accurate, because this process's NMOS has a low output
* resistance and the copies sit at different drain voltages.
xmbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2
xcbias IBIAS VSS cap_cmim w=18u l=18u

* bias filter, 1 MOhm and 2 pF
* The pair's gate on VG takes charge from every node under it that moves, so the copies take the
* bias current, which carries the supply ripple of its PMOS source, through a 2 us low-pass.
xrbf IBIAS nbias VSS rhigh w=0.5u l=77u b=3
xcbf nbias VSS cap_cmim w=37u l=37u

* bias copies
xmtail1 tail1 nbias VSS VSS sg13_lv_nmos w=40u l=2u ng=10
xmtail2 tail2 nbias VSS VSS sg13_lv_nmos w=32u l=2u ng=8
xmsink3 stage3 nbias VSS VSS sg13_lv_nmos w=1u l=2u
xmpref pbias nbias VSS VSS sg13_lv_nmos w=4u l=2u
xmpdiode pbias pbias VDD VDD sg13_lv_pmos w=2u l=4u
xcpb VDD pbias cap_cmim w=37u l=37u

* cascode bias, 5 uA
* Tracks the input pair's source, so the pair keeps about 0.15 V across it at any input level.
* The wide PMOS pair stays saturated with 0.2 V across it, so the cascode gate does not follow
* the supply.
xmcref cbias nbias VSS VSS sg13_lv_nmos w=4u l=2u
xmcbias cbias cbias VDD VDD sg13_lv_pmos w=8u l=1u
xccb VDD cbias cap_cmim w=37u l=37u
xmcsrc cascode cbias VDD VDD sg13_lv_pmos w=8u l=1u
xmcdiode cascode cascode casref VSS sg13_lv_nmos w=7.5u l=1u
xrcas casref tail1 VSS rppd w=0.5u l=52u b=0
* 2 pF holds the cascode gate against the ripple that the out1 nodes couple into it
xccas cascode VSS cap_cmim w=37u l=37u

* first preamp stage, 45 uA in the pair
* The cascodes keep the supply ripple on out1n and out1p off the pair's drains. Without them,
* each ripple edge kicks VG through the pair's gate-drain capacitance.
* PMOS sources feed two thirds of the pair's current in below the cascodes, where they have
* 0.5 V to run at a large overdrive and low noise. The 39 kOhm rppd loads carry the rest and
* drop only about 0.3 V, which leaves the cascodes saturated at fast devices, 85 C and 1.14 V.
* The reference is the integrator's summing node VG, not VCMI, so the pair sees the voltage
* across Cint. VCMI jumps by millivolts at every supply edge and VO follows it only after the
* OTA's loop delay.
* The pair is short and wide, for weak inversion in 4 um2 of gate. Its gate on VG draws tunnelling
* current into Cint that depends on how far VO sits from VG, and 40 um2 cost 14 uV of reading at
* -2.5 mV at the fast corner.
xmin1 drain1n VO tail1 VSS sg13_lv_nmos w=8u l=0.5u ng=1
xmin2 drain1p VG tail1 VSS sg13_lv_nmos w=8u l=0.5u ng=1
xmsrc1 drain1n pbias VDD VDD sg13_lv_pmos w=6u l=4u ng=3
xmsrc2 drain1p pbias VDD VDD sg13_lv_pmos w=6u l=4u ng=3
xmcas1 out1n cascode drain1n VSS sg13_lv_nmos w=10u l=1u
xmcas2 out1p cascode drain1p VSS sg13_lv_nmos w=10u l=1u
xrl1a VDD rl1a VSS rppd w=0.5u l=38u b=0
xrl1b rl1a out1n VSS rppd w=0.5u l=38u b=0
xrl2a VDD rl2a VSS rppd w=0.5u l=38u b=0
xrl2b rl2a out1p VSS rppd w=0.5u l=38u b=0

* second preamp stage, 40 uA, mirror load
* Long NMOS channels, because this process's short NMOS has little output resistance. The
* 40 um PMOS keep out2 high enough for the pair at 1.14 V.
xmin3 mirror out1p tail2 VSS sg13_lv_nmos w=8u l=4u
xmin4 out2 out1n tail2 VSS sg13_lv_nmos w=8u l=4u
xmld3 mirror mirror VDD VDD sg13_lv_pmos w=40u l=2u ng=4
xmld4 out2 mirror VDD VDD sg13_lv_pmos w=40u l=2u ng=4

* inverter gain stage, 1.25 uA
* The PMOS copies the mirror load at the same current density, so its threshold follows out2's
* balance point with the supply and the ripple does not move the trip.
xmgain stage3 out2 VDD VDD sg13_lv_pmos w=2.3u l=2u

* squaring inverters
* Long channels in the first inverter limit its crowbar current to 3 uA while VO rests near
* VG. The rest are minimum gates.
xmsq1n sq1 stage3 VSS VSS sg13_lv_nmos w=0.5u l=1u
xmsq1p sq1 stage3 VDD VDD sg13_lv_pmos w=1u l=1u
xmsq2n sq2 sq1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmsq2p sq2 sq1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmsq3n trip sq2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmsq3p trip sq2 VDD VDD sg13_lv_pmos w=1u l=0.13u

* window gate, armed = WIN and RST_N, minimum gates
xmarn1 armedb WIN arn VSS sg13_lv_nmos w=1u l=0.13u
xmarn2 arn RST_N VSS VSS sg13_lv_nmos w=1u l=0.13u
xmarp1 armedb WIN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmarp2 armedb RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u

* trip latch, clear dominant, minimum NMOS and 2 um series PMOS
* tripped = NOR(armedb, held), held = NOR(trip, tripped)
xmlan1 tripped armedb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmlan2 tripped held VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmlap1 lap armedb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmlap2 tripped held lap VDD sg13_lv_pmos w=2u l=0.13u
xmlbn1 held trip VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmlbn2 held tripped VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmlbp1 lbp trip VDD VDD sg13_lv_pmos w=2u l=0.13u
xmlbp2 held tripped lbp VDD sg13_lv_pmos w=2u l=0.13u

* output gate, enable = NOR(armedb, tripped), sized like the latch
xmenn1 enable armedb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmenn2 enable tripped VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmenp1 enp armedb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmenp2 enable tripped enp VDD sg13_lv_pmos w=2u l=0.13u
xmeb1n enableb enable VSS VSS sg13_lv_nmos w=1u l=0.13u
xmeb1p enableb enable VDD VDD sg13_lv_pmos w=2u l=0.13u

* IDIS_ON driver for the steering switch gates, about 20 fF
xmidn IDIS_ON enableb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmidp IDIS_ON enableb VDD VDD sg13_lv_pmos w=2u l=0.13u

* DOUT pad driver, 2 pF
* Tapered by about three, for edges near 1 ns at the pad.
xmdo1n dout1 enableb VSS VSS sg13_lv_nmos w=2u l=0.13u
xmdo1p dout1 enableb VDD VDD sg13_lv_pmos w=4u l=0.13u
xmdo2n dout2 dout1 VSS VSS sg13_lv_nmos w=6u l=0.13u
xmdo2p dout2 dout1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
xmdo3n DOUT dout2 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2
xmdo3p DOUT dout2 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=4

* wire loads
xw1 out1n VSS cparasitic c=3f
xw2 out1p VSS cparasitic c=3f
xw3 drain1n VSS cparasitic c=2f
xw4 drain1p VSS cparasitic c=2f
xw5 tail1 VSS cparasitic c=2f
xw6 tail2 VSS cparasitic c=2f
xw7 cascode VSS cparasitic c=2f
xw8 out2 VSS cparasitic c=3f
xw9 stage3 VSS cparasitic c=2f
xw10 IBIAS VSS cparasitic c=10f
xw11 IDIS_ON VSS cparasitic c=10f
xw12 DOUT VSS cparasitic c=20f
.ends comparator
