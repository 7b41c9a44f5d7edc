* Discharge current, bias mirrors and reference taps

.subckt discharge IREF IDIS IDIS_ON SHRT VCMI VCMS IB_FE IB_INT IB_CMP VDD VSS

* IREF input, stacked diode for cascoded NMOS legs
* 1 pF holds IREF, whose legs' drains jump with VDD through the gate ties, because with only its
* wiring the node stopped transients on 'timestep too small' at the trip.
xciref IREF VSS cap_cmim w=25.5u l=25.5u
* 20 fingers of 250 nA, so the legs are whole fingers; 4 um for matching
xmr0 nref nref VSS VSS sg13_lv_nmos w=20u l=4u ng=20
xmr1 IREF IREF nref VSS sg13_lv_nmos w=20u l=1u ng=4

* NMOS legs, 5 uA to the PMOS master and the cascode bias
* The cascodes hold every leg at the diode's drain voltage, because this NMOS has a low
* Early voltage.
xma0 lega nref VSS VSS sg13_lv_nmos w=20u l=4u ng=20
xma1 pmaster IREF lega VSS sg13_lv_nmos w=20u l=1u ng=4
xmb0 legb nref VSS VSS sg13_lv_nmos w=20u l=4u ng=20
xmb1 pcas IREF legb VSS sg13_lv_nmos w=20u l=1u ng=4

* NMOS leg, 750 nA to the Idis chain, 3 fingers
xmc0 legc nref VSS VSS sg13_lv_nmos w=3u l=4u ng=3
xmc1 pdis IREF legc VSS sg13_lv_nmos w=3u l=1u ng=1

* PMOS master, 5 uA, fingers of 2.5 uA
* weak inversion, so mirror and cascode fit under a 0.83 V tap at 1.14 V
xmpm0 pmid pmaster VDD VDD sg13_lv_pmos w=20u l=1u ng=2
xmpm1 pmaster pcas pmid VDD sg13_lv_pmos w=20u l=0.5u ng=2

* PMOS cascode bias, 5 uA, cascode replica under 30 kOhm, 0.15 V across the mirror
xrpc VDD prep VSS rppd w=0.5u l=29u b=1
xmpc pcas pcas prep VDD sg13_lv_pmos w=20u l=0.5u ng=2

* gate ties to VDD, 5 pF each
* The mirror and cascode gates must follow a supply edge at once, or every PMOS copy, the taps
* among them, carries a current spike at each edge of the ripple.
xcpm VDD pmaster cap_cmim w=57.7u l=57.7u
xcpc VDD pcas cap_cmim w=57.7u l=57.7u

* bias outputs, 20, 10 and 10 uA, whole fingers of the master
xmf0 fe0 pmaster VDD VDD sg13_lv_pmos w=80u l=1u ng=8
xmf1 IB_FE pcas fe0 VDD sg13_lv_pmos w=80u l=0.5u ng=8
xmi0 int0 pmaster VDD VDD sg13_lv_pmos w=40u l=1u ng=4
xmi1 IB_INT pcas int0 VDD sg13_lv_pmos w=40u l=0.5u ng=4
xmk0 cmp0 pmaster VDD VDD sg13_lv_pmos w=40u l=1u ng=4
xmk1 IB_CMP pcas cmp0 VDD sg13_lv_pmos w=40u l=0.5u ng=4

* VCMI tap, 60 uA into one resistor unit, 10 pF, about 0.13 us
* Low impedance, because the OTA's input pair kicks VCMI by a few millivolts whenever VO slews;
* behind a high-ohmic filter that kick was still decaying when the next slot started.
xmti0 tapi pmaster VDD VDD sg13_lv_pmos w=240u l=1u ng=24
xmti1 VCMI pcas tapi VDD sg13_lv_pmos w=240u l=0.5u ng=24
xri VCMI VSS VSS rppd w=2u l=97u b=0
xci VCMI VSS cap_cmim w=82u l=82u

* VCMS tap, 60 uA into one resistor unit, 10 pF, about 0.15 us
* The unit is 0.26 % longer than the VCMI units, so that VCMS equals VCMI while the
* parked Idis draws 156 nA from it during the integration.
xmts0 taps pmaster VDD VDD sg13_lv_pmos w=240u l=1u ng=24
xmts1 VCMS pcas taps VDD sg13_lv_pmos w=240u l=0.5u ng=24
xrs VCMS VSS VSS rppd w=2u l=97.25u b=0
xcs VCMS VSS cap_cmim w=82u l=82u

* Idis chain, 750 nA into 48 diode units
* The 200 kOhm above the diode sets the cascode gate 0.15 V above the sink gate.
xmpd pdis pdis VDD VDD sg13_lv_pmos w=8u l=40u ng=1
xmpo dtop pdis VDD VDD sg13_lv_pmos w=8u l=40u ng=1
xrx dtop dgate VSS rppd w=0.5u l=49u b=7
xmd dgate dgate dsrc VSS sg13_lv_nmos w=24u l=50u ng=48
xrd dsrc VSS VSS rhigh w=0.5u l=36u b=3

* sink gate filter, 14.5 MOhm and 19 pF, 0.6 kHz
* The chain's flicker noise near the slot rate does not cancel in the reading. The sink gate
* takes about 3 ms to settle to 0.01 % after power-up.
xrf1 dgate fmid VSS rhigh w=0.5u l=74u b=29
xrf2 fmid sgate VSS rhigh w=0.5u l=74u b=29
xcf1 sgate VSS cap_cmim w=80u l=80u
xcf2 sgate VSS cap_cmim w=80u l=80u

* cascode gate filter, 1 MOhm and 2 pF
xrfc dtop cgate VSS rhigh w=0.5u l=77u b=3
xcfc cgate VSS cap_cmim w=37u l=37u

* sink parts, 94 and 62 nA
* The first part alone discharges the short measurement. At 0.6 of the whole rather than half,
* the longest short discharge stays 3 us inside its 18 us window at the slow corner.
* Resistor units under each sink, 8 and 12 against one under the 48-unit diode, set the ratio,
* and the sinks have 6 and 4 units, so every unit runs at the diode's density.
* They drop about 0.35 V, so their thermal noise, not the MOS noise, sets the current noise.
xmh1 h1 sgate s1_0 VSS sg13_lv_nmos w=3u l=50u ng=6
xmh1c sink cgate h1 VSS sg13_lv_nmos w=3u l=50u ng=6
xmh2 h2 sgate s2_0 VSS sg13_lv_nmos w=2u l=50u ng=4
xmh2c half2 cgate h2 VSS sg13_lv_nmos w=2u l=50u ng=4
xr1_0 s1_0 s1_1 VSS rhigh w=0.5u l=36u b=3
xr1_1 s1_1 s1_2 VSS rhigh w=0.5u l=36u b=3
xr1_2 s1_2 s1_3 VSS rhigh w=0.5u l=36u b=3
xr1_3 s1_3 s1_4 VSS rhigh w=0.5u l=36u b=3
xr1_4 s1_4 s1_5 VSS rhigh w=0.5u l=36u b=3
xr1_5 s1_5 s1_6 VSS rhigh w=0.5u l=36u b=3
xr1_6 s1_6 s1_7 VSS rhigh w=0.5u l=36u b=3
xr1_7 s1_7 VSS VSS rhigh w=0.5u l=36u b=3
xr2_0 s2_0 s2_1 VSS rhigh w=0.5u l=36u b=3
xr2_1 s2_1 s2_2 VSS rhigh w=0.5u l=36u b=3
xr2_2 s2_2 s2_3 VSS rhigh w=0.5u l=36u b=3
xr2_3 s2_3 s2_4 VSS rhigh w=0.5u l=36u b=3
xr2_4 s2_4 s2_5 VSS rhigh w=0.5u l=36u b=3
xr2_5 s2_5 s2_6 VSS rhigh w=0.5u l=36u b=3
xr2_6 s2_6 s2_7 VSS rhigh w=0.5u l=36u b=3
xr2_7 s2_7 s2_8 VSS rhigh w=0.5u l=36u b=3
xr2_8 s2_8 s2_9 VSS rhigh w=0.5u l=36u b=3
xr2_9 s2_9 s2_10 VSS rhigh w=0.5u l=36u b=3
xr2_10 s2_10 s2_11 VSS rhigh w=0.5u l=36u b=3
xr2_11 s2_11 VSS VSS rhigh w=0.5u l=36u b=3

* quiet rail for the steering drivers and the switch n-wells, 0.7 us
xrq VDD vqd VSS rhigh w=0.5u l=37u b=1
xcq vqd VSS cap_cmim w=45u l=45u

* short measurement, second part to VCMS, minimum size
xss1 half2 shrt_q sink vqd sg13_lv_pmos w=0.3u l=0.13u ng=1
xss2 half2 shrt_b VCMS vqd sg13_lv_pmos w=0.3u l=0.13u ng=1

* steering, minimum size PMOS, which conduct at 0.7 to 0.85 V where an NMOS would not
* The parked current goes to VCMS, which sits at VG's level, so the cascode stays saturated.
xson sink on_b IDIS vqd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsoff sink on_q VCMS vqd sg13_lv_pmos w=0.3u l=0.13u ng=1

* local inverters on the quiet rail, minimum size
xion_p on_b IDIS_ON vqd vqd sg13_lv_pmos w=0.5u l=0.13u ng=1
xion_n on_b IDIS_ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xionq_p on_q on_b vqd vqd sg13_lv_pmos w=0.5u l=0.13u ng=1
xionq_n on_q on_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xish_p shrt_b SHRT vqd vqd sg13_lv_pmos w=0.5u l=0.13u ng=1
xish_n shrt_b SHRT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xishq_p shrt_q shrt_b vqd vqd sg13_lv_pmos w=0.5u l=0.13u ng=1
xishq_n shrt_q shrt_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire loads
xw1 VCMI VSS cparasitic c=10f
xw2 VCMS VSS cparasitic c=20f
xw3 sink VSS cparasitic c=2f
xw4 half2 VSS cparasitic c=2f
xw5 pmaster VSS cparasitic c=10f
xw6 pcas VSS cparasitic c=10f
xw7 IREF VSS cparasitic c=10f
.ends discharge
