* Integrator folded-cascode OTA

.subckt int_ota INP INN OUT IBIAS VDD VSS

* bias input, 10 uA
* 2 um channels throughout the NMOS copies, because this NMOS has a low Early voltage
xmb0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=2

* bias filter, 0.12 us
* The bias current arrives with the supply ripple of its PMOS source, so the mirror gates
* take it through a low-pass, which carries no DC current.
xrbf IBIAS nbias VSS rppd w=0.5u l=29u b=3
xcbf nbias VSS cap_cmim w=36.5u l=36.5u

* tail, 20 uA, twice the input diode
xmt tail nbias VSS VSS sg13_lv_nmos w=8u l=2u ng=4

* input pair, 9 uA each, W/L 10 for 0.17 mS
* One-micron channels keep the gate capacitance on VG small.
xm1 drain1 INP tail VSS sg13_lv_nmos w=10u l=1u ng=1
xm2 drain2 INN tail VSS sg13_lv_nmos w=10u l=1u ng=1

* input cascodes, weak inversion for little headroom
* The fold nodes follow VDD, so the pair's drains are held at a fixed level above the tail,
* to keep the drain overlap of the inverting input from coupling supply ripple into VG.
xm1c fold1 ncg drain1 VSS sg13_lv_nmos w=30u l=0.6u ng=3
xm2c fold2 ncg drain2 VSS sg13_lv_nmos w=30u l=0.6u ng=3

* input cascode bias, 2 uA into the tail, 0.17 V across the pair
* replica at the cascodes' current density over 85 kOhm, long PMOS source for supply rejection
xmb6 ncg pbias VDD VDD sg13_lv_pmos w=40u l=4u ng=4
xmb7 ncg ncg ncrep VSS sg13_lv_nmos w=6.6u l=0.6u ng=1
xrc ncrep tail VSS rppd w=0.5u l=41u b=3
xccg ncg VSS cap_cmim w=26u l=26u

* PMOS source bias, 5 uA, same density as the sources
* Tie pbias to VDD with a capacitor so that the PMOS sources see no supply ripple on
* their gate-source voltage.
xmb1 pbias nbias VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xmpb pbias pbias VDD VDD sg13_lv_pmos w=50u l=2u ng=5
xcpb VDD pbias cap_cmim w=36.5u l=36.5u

* PMOS sources, 13 uA each, weak inversion for 0.16 V of headroom at 1.14 V
xm3 fold1 pbias VDD VDD sg13_lv_pmos w=130u l=2u ng=13
xm4 fold2 pbias VDD VDD sg13_lv_pmos w=130u l=2u ng=13

* PMOS cascodes, about 4 uA each
* Short and narrow, for a high fold-node pole and little drain junction on the output.
xm5 mirror pcas fold1 VDD sg13_lv_pmos w=12u l=0.4u ng=2
xm6 OUT pcas fold2 VDD sg13_lv_pmos w=12u l=0.4u ng=2

* wide-swing NMOS mirror
* cascodes in weak inversion for the output floor, 3 um mirror for output resistance
xm7 mirror ncas sink1 VSS sg13_lv_nmos w=60u l=2u ng=6
xm8 OUT ncas sink2 VSS sg13_lv_nmos w=60u l=2u ng=6
xm9 sink1 mirror VSS VSS sg13_lv_nmos w=6u l=3u ng=1
xm10 sink2 mirror VSS VSS sg13_lv_nmos w=6u l=3u ng=1

* NMOS cascode bias, 3 uA
* cascode replica over 60 kOhm, 0.18 V across the mirror
xmb2 ncas pbias VDD VDD sg13_lv_pmos w=30u l=2u ng=3
xmb3 ncas ncas nrep VSS sg13_lv_nmos w=60u l=2u ng=6
xrn nrep VSS VSS rppd w=0.5u l=29u b=3

* PMOS cascode bias, 3 uA
* cascode replica under 55 kOhm, 0.16 V across the sources
xmb4 pcas nbias VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1
xmb5 pcas pcas prep VDD sg13_lv_pmos w=12u l=0.4u ng=2
xrp VDD prep VSS rppd w=0.5u l=26u b=3

* wire loads
xw1 fold1 VSS cparasitic c=3f
xw2 fold2 VSS cparasitic c=3f
xw3 mirror VSS cparasitic c=3f
xw4 OUT VSS cparasitic c=5f
xw5 tail VSS cparasitic c=2f
xw6 drain1 VSS cparasitic c=2f
xw7 drain2 VSS cparasitic c=2f
.ends int_ota
