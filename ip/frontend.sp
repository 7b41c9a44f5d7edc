* Chopped front end

.subckt frontend VIN VREF VCM OUT CHOP SEL_IN SEL_REF G13 IBIAS VQ VDD VSS
.include chopper.sp
.include fe_amp.sp

xchop VIN VREF VCM amp_p CHOP SEL_IN SEL_REF VQ VSS chopper
xamp amp_p inn OUT VCM IBIAS VDD VSS fe_amp

* feedback string of unit segments, U = rppd 6u x 2u (98 Ohm)
* The 98 Ohm lower leg keeps the string's noise near 1.3 nV/rtHz, and the 5 kOhm it puts on OUT
* is carried by the output stage. From VCM: 1 U to tap51, 2 U and U || 12 U to tap13, 47 U to
* OUT, which gives 50.92 and 12.98 before the loop-gain error.

* lower leg and gain-13 section
xrl1 VCM tap51 VSS rppd w=6u l=2u b=0
xrl2 tap51 mid1 VSS rppd w=6u l=2u b=0
xrl3 mid1 mid2 VSS rppd w=6u l=2u b=0
xrl4 mid2 tap13 VSS rppd w=6u l=2u b=0

* 12 U in parallel with rl4
xrp1 mid2 par1 VSS rppd w=6u l=2u b=0
xrp2 par1 par2 VSS rppd w=6u l=2u b=0
xrp3 par2 par3 VSS rppd w=6u l=2u b=0
xrp4 par3 par4 VSS rppd w=6u l=2u b=0
xrp5 par4 par5 VSS rppd w=6u l=2u b=0
xrp6 par5 par6 VSS rppd w=6u l=2u b=0
xrp7 par6 par7 VSS rppd w=6u l=2u b=0
xrp8 par7 par8 VSS rppd w=6u l=2u b=0
xrp9 par8 par9 VSS rppd w=6u l=2u b=0
xrp10 par9 par10 VSS rppd w=6u l=2u b=0
xrp11 par10 par11 VSS rppd w=6u l=2u b=0
xrp12 par11 tap13 VSS rppd w=6u l=2u b=0

* upper leg, 47 U
xru1 tap13 up1 VSS rppd w=6u l=2u b=0
xru2 up1 up2 VSS rppd w=6u l=2u b=0
xru3 up2 up3 VSS rppd w=6u l=2u b=0
xru4 up3 up4 VSS rppd w=6u l=2u b=0
xru5 up4 up5 VSS rppd w=6u l=2u b=0
xru6 up5 up6 VSS rppd w=6u l=2u b=0
xru7 up6 up7 VSS rppd w=6u l=2u b=0
xru8 up7 up8 VSS rppd w=6u l=2u b=0
xru9 up8 up9 VSS rppd w=6u l=2u b=0
xru10 up9 up10 VSS rppd w=6u l=2u b=0
xru11 up10 up11 VSS rppd w=6u l=2u b=0
xru12 up11 up12 VSS rppd w=6u l=2u b=0
xru13 up12 up13 VSS rppd w=6u l=2u b=0
xru14 up13 up14 VSS rppd w=6u l=2u b=0
xru15 up14 up15 VSS rppd w=6u l=2u b=0
xru16 up15 up16 VSS rppd w=6u l=2u b=0
xru17 up16 up17 VSS rppd w=6u l=2u b=0
xru18 up17 up18 VSS rppd w=6u l=2u b=0
xru19 up18 up19 VSS rppd w=6u l=2u b=0
xru20 up19 up20 VSS rppd w=6u l=2u b=0
xru21 up20 up21 VSS rppd w=6u l=2u b=0
xru22 up21 up22 VSS rppd w=6u l=2u b=0
xru23 up22 up23 VSS rppd w=6u l=2u b=0
xru24 up23 up24 VSS rppd w=6u l=2u b=0
xru25 up24 up25 VSS rppd w=6u l=2u b=0
xru26 up25 up26 VSS rppd w=6u l=2u b=0
xru27 up26 up27 VSS rppd w=6u l=2u b=0
xru28 up27 up28 VSS rppd w=6u l=2u b=0
xru29 up28 up29 VSS rppd w=6u l=2u b=0
xru30 up29 up30 VSS rppd w=6u l=2u b=0
xru31 up30 up31 VSS rppd w=6u l=2u b=0
xru32 up31 up32 VSS rppd w=6u l=2u b=0
xru33 up32 up33 VSS rppd w=6u l=2u b=0
xru34 up33 up34 VSS rppd w=6u l=2u b=0
xru35 up34 up35 VSS rppd w=6u l=2u b=0
xru36 up35 up36 VSS rppd w=6u l=2u b=0
xru37 up36 up37 VSS rppd w=6u l=2u b=0
xru38 up37 up38 VSS rppd w=6u l=2u b=0
xru39 up38 up39 VSS rppd w=6u l=2u b=0
xru40 up39 up40 VSS rppd w=6u l=2u b=0
xru41 up40 up41 VSS rppd w=6u l=2u b=0
xru42 up41 up42 VSS rppd w=6u l=2u b=0
xru43 up42 up43 VSS rppd w=6u l=2u b=0
xru44 up43 up44 VSS rppd w=6u l=2u b=0
xru45 up44 up45 VSS rppd w=6u l=2u b=0
xru46 up45 up46 VSS rppd w=6u l=2u b=0
xru47 up46 OUT VSS rppd w=6u l=2u b=0

* gain switches, static, W/L 6150 and 300 for noise
* The taps carry no current, so only the noise of the switch enters. The wells sit on VCM and the
* gates on VQ, so nothing on INN follows the supply.
xg51n tap51 g51_t inn VSS sg13_lv_nmos w=800u l=0.13u ng=80
xg51p tap51 g51_b inn VCM sg13_lv_pmos w=800u l=0.13u ng=80
xg13n tap13 g13_t inn VSS sg13_lv_nmos w=40u l=0.13u ng=4
xg13p tap13 g13_b inn VCM sg13_lv_pmos w=40u l=0.13u ng=4

* gain select drivers on VQ, static
xig1p g13_b G13 VQ VQ sg13_lv_pmos w=2u l=0.13u ng=1
xig1n g13_b G13 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xig2p g13_t g13_b VQ VQ sg13_lv_pmos w=2u l=0.13u ng=1
xig2n g13_t g13_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xig3p g51_t g13_t VQ VQ sg13_lv_pmos w=2u l=0.13u ng=1
xig3n g51_t g13_t VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xig4p g51_b g51_t VQ VQ sg13_lv_pmos w=2u l=0.13u ng=1
xig4n g51_b g51_t VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* gain-51 output capacitor, 56 pF
* It places the second pole for a near critically damped gain-51 loop, which settles in about
* two thirds of the time of a single-pole loop with the same noise bandwidth. Gain 13 has four
* times the feedback factor and opens the switch, which leaves the amplifier's own 10 pF. The
* keeper holds the idle plate at VSS, so that its level is not left to leakage.
xcl51a OUT cl51 cap_cmim w=136.6u l=136.6u
xcl51b OUT cl51 cap_cmim w=136.6u l=136.6u
xscl cl51 g51_t VSS VSS sg13_lv_nmos w=100u l=0.13u ng=10
xkcl cl51 g13_t VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1

* VCM decoupling, 4 pF
xcvcm VCM VSS cap_cmim w=51.6u l=51.6u

* INN damping, 0.5 pF
* The gain-13 return ratio has a peak near 250 MHz, from the feedforward through the Miller
* capacitor. This capacitor holds it below 0.4 at every corner.
xcinn inn VSS cap_cmim w=18u l=18u
.ends frontend
