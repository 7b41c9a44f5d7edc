* Input select and chopper

.subckt chopper VIN VREF VCM AMP_P CHOP SEL_IN SEL_REF VQ VSS

* In either half every switch gate on the source path sits at VSS or on a reservoir that is cut
* off from all supplies for that half, so no gate moves while the amplifier looks at the source.
* Coupling from VIN, VREF, src and AMP_P to nets that follow VDD is left to routing crossings of
* the CHOP and SEL lines (estimate 0.5 fF); the PMOS wells sit on VCM.

* source select TGs, static within a slot
* PMOS-heavy because the PMOS conducts best when cold. The VIN select is narrower. The gate
* leakage of an ON PMOS (about 8 pA/um when hot) flows through the thermopile and offsets the
* input slot alone, and the 10 kOhm source hides the higher resistance. Its NMOS is narrower
* still, because its gate current into the source node follows VQ.
xsin_n VIN sel_in_t src VSS sg13_lv_nmos w=10u l=0.13u ng=1
xsin_p VIN sel_in_b src VCM sg13_lv_pmos w=40u l=0.13u ng=4
xsref_n VREF sel_ref_t src VSS sg13_lv_nmos w=40u l=0.13u ng=4
xsref_p VREF sel_ref_b src VCM sg13_lv_pmos w=160u l=0.13u ng=16
xscm_n VCM sel_cm_t src VSS sg13_lv_nmos w=40u l=0.13u ng=4
xscm_p VCM sel_cm_b src VCM sg13_lv_pmos w=160u l=0.13u ng=16

* source node capacitor, 4.5 pF to VCM
* It filters the thermopile's noise ahead of the chopper, where the signal does not switch.
* A larger value slows the recovery from the chop switches' charge, which the step settling sees.
* It returns to VCM, not VSS, because the string's current moves VCM in every source half, and
* behind the 10 kOhm source a capacitor to VSS made the source node lag VCM by 0.5 % of the input.
xcsrc src VCM cap_cmim w=55u l=55u

* chop TG, source to AMP_P
* Chop and bias TGs mirror each other, so the charge of the one turning off feeds the one turning
* on. At zero input the edge into the source half still leaves about +12 fC on the source node
* and AMP_P (2 mV at typical), which decays through the thermopile in about 80 ns.
xchop_n src chop_t AMP_P VSS sg13_lv_nmos w=80u l=0.13u ng=8
xchop_p src chop_b AMP_P VCM sg13_lv_pmos w=100u l=0.13u ng=10

* bias TG, VCM to AMP_P
xbias_n VCM chop_b AMP_P VSS sg13_lv_nmos w=100u l=0.13u ng=10
xbias_p VCM chop_t AMP_P VCM sg13_lv_pmos w=80u l=0.13u ng=8

* chop drivers on two reservoirs
* reservoir_b is refilled from CHOP in the source half and pulls chop_b up in the bias half.
* reservoir_t is refilled from chop_b in the bias half and pulls chop_t up in the source half.
* The switching charge never comes from VQ: each CHOP edge would dip VQ, and its slow recovery
* reaches VIN through the pad diodes and the deselected sources (about 0.14 pF), worth several uV
* in the input slot alone. The rhigh only sets the DC level of reservoir_b. reservoir_t has no
* resistive feed, so that it stays flat through the source half, and the keeper defines it at DC
* when CHOP stays high.
* The drivers are long and the pull-downs stacked to keep their leakage (tens of nA when hot)
* off the reservoirs.
xdrv1p chop_b CHOP reservoir_b reservoir_b sg13_lv_pmos w=10u l=0.3u ng=1
xdrv1n chop_b CHOP stack_b1 VSS sg13_lv_nmos w=3u l=0.5u ng=1
xdrv1m stack_b1 CHOP stack_b2 VSS sg13_lv_nmos w=3u l=0.5u ng=1
xdrv1o stack_b2 CHOP VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1
xdrv2p chop_t chop_b reservoir_t reservoir_t sg13_lv_pmos w=10u l=0.3u ng=1
xdrv2n chop_t chop_b stack_t1 VSS sg13_lv_nmos w=2u l=0.5u ng=1
xdrv2m stack_t1 chop_b stack_t2 VSS sg13_lv_nmos w=2u l=0.5u ng=1
xdrv2o stack_t2 chop_b VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* reservoir refill, weak so that CHOP sags by no more than 0.1 V through 1 kOhm
xfill_b CHOP chop_b reservoir_b reservoir_b sg13_lv_pmos w=1u l=0.5u ng=1
xfill_t chop_b chop_t reservoir_t reservoir_t sg13_lv_pmos w=1u l=0.5u ng=1

* reservoirs, 10 pF each for a 20 mV sag per edge
xcres_b1 reservoir_b VSS cap_cmim w=57.7u l=57.7u
xcres_b2 reservoir_b VSS cap_cmim w=57.7u l=57.7u
xcres_t1 reservoir_t VSS cap_cmim w=57.7u l=57.7u
xcres_t2 reservoir_t VSS cap_cmim w=57.7u l=57.7u

* DC level, 6 MOhm from VQ, high so that the sag of reservoir_b each half barely modulates VQ
xrres VQ reservoir_b VSS rhigh w=0.5u l=74u b=29

* keeper, off in operation
xkeep reservoir_t reservoir_t reservoir_b reservoir_b sg13_lv_pmos w=0.5u l=2u ng=1

* select drivers on VQ
xii1p sel_in_b SEL_IN VQ VQ sg13_lv_pmos w=2u l=0.13u ng=1
xii1n sel_in_b SEL_IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xii2p sel_in_t sel_in_b VQ VQ sg13_lv_pmos w=2u l=0.13u ng=1
xii2n sel_in_t sel_in_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xir1p sel_ref_b SEL_REF VQ VQ sg13_lv_pmos w=2u l=0.13u ng=1
xir1n sel_ref_b SEL_REF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xir2p sel_ref_t sel_ref_b VQ VQ sg13_lv_pmos w=2u l=0.13u ng=1
xir2n sel_ref_t sel_ref_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* VCM select when neither SEL is high
xnor1p nor_mid SEL_IN VQ VQ sg13_lv_pmos w=4u l=0.13u ng=1
xnor2p sel_cm_t SEL_REF nor_mid VQ sg13_lv_pmos w=4u l=0.13u ng=1
xnor1n sel_cm_t SEL_IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnor2n sel_cm_t SEL_REF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xim1p sel_cm_b sel_cm_t VQ VQ sg13_lv_pmos w=2u l=0.13u ng=1
xim1n sel_cm_b sel_cm_t VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends chopper
