* Switched-capacitor integrator

.subckt integrator IN VG VO VCMI VCMS PHS PHB CHOP RST SHRT IBIAS VDD VSS
.include int_ota.sp

* amplifier, inverting input on VG
xota VCMI VG VO IBIAS VDD VSS int_ota

* output load, 3 pF, sets the loop crossover near 6.5 MHz for 75 degrees
xcl VO VSS cap_cmim w=45u l=45u

* sampling capacitors, 0.5 pF and 112 fF
* Top plates on the right-plate node, bottom plates on the driven nodes.
xcs rp IN cap_cmim w=18.2u l=18.2u
xcp rp cpl cap_cmim w=8.6u l=8.6u

* integrating capacitors, 2.88 pF fixed and 14.4 pF switched, bottom plates on VO
* 8 or 48 transfers of up to 140 fC give 0.40 V of swing. The charge is twice what the signal
* needs, because kT/C, the sink's noise and every charge that leaks or couples into VG count
* against it.
xci1 VG VO cap_cmim w=43.8u l=43.8u
xci2 cx VO cap_cmim w=97.98u l=97.98u

* quiet rail for the switch drivers and the switch n-wells, 0.7 us
* Every switch on VG stands off with its gate and its n-well on this rail, so the supply
* ripple does not reach VG through overlap and junction capacitance.
xrq VDD vql VSS rhigh w=0.5u l=37u b=1
xcq vql VSS cap_cmim w=45u l=45u

* Cs right plate to VG or VCMS
* PMOS alone, since VG and VCMS sit near 0.8 V where an NMOS barely conducts at 1.14 V.
* Minimum size keeps the fixed charge each transfer leaves on VG below 1 fC.
xsphs rp phs_b VG vql sg13_lv_pmos w=0.5u l=0.13u ng=1
xsphb rp phb_b VCMS vql sg13_lv_pmos w=0.5u l=0.13u ng=1

* Cp left plate to VSS or VCMS, minimum size
* The pedestal takes VCMS, not VCM, because VCM carries the string's signal current through the
* chip's 1 kOhm and would carry each slot's input into the next slot's pedestal.
xscpn cpl chop_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xscpp cpl chop_b VCMS vql sg13_lv_pmos w=0.5u l=0.13u ng=1

* reset, about 10 kOhm at the slow corner, a pole far above the crossover with the load on VG
xsrst VG rst_b VO vql sg13_lv_pmos w=0.6u l=0.13u ng=1

* short measurement, switched part of Cint to VG or VO
* The VG side settles the 14.4 pF in about 20 ns. The VO side only holds
* the free plate at VO, so it may be weak.
xsshv cx shrt_q VG vql sg13_lv_pmos w=0.6u l=0.13u ng=1
xssop cx shrt_b VO vql sg13_lv_pmos w=0.5u l=0.13u ng=1
xsson cx shrt_q VO VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* local inverters on the quiet rail, minimum size
xiphs_p phs_b PHS vql vql sg13_lv_pmos w=0.6u l=0.13u ng=1
xiphs_n phs_b PHS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xiphb_p phb_b PHB vql vql sg13_lv_pmos w=0.6u l=0.13u ng=1
xiphb_n phb_b PHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xichp_p chop_b CHOP vql vql sg13_lv_pmos w=0.6u l=0.13u ng=1
xichp_n chop_b CHOP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xirst_p rst_b RST vql vql sg13_lv_pmos w=0.6u l=0.13u ng=1
xirst_n rst_b RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xishr_p shrt_b SHRT vql vql sg13_lv_pmos w=0.6u l=0.13u ng=1
xishr_n shrt_b SHRT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xishq_p shrt_q shrt_b vql vql sg13_lv_pmos w=0.6u l=0.13u ng=1
xishq_n shrt_q shrt_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire loads
xw1 VG VSS cparasitic c=5f
xw2 VO VSS cparasitic c=10f
xw3 rp VSS cparasitic c=3f
xw4 cpl VSS cparasitic c=2f
xw5 cx VSS cparasitic c=5f
.ends integrator
