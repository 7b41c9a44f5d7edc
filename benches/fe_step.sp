* Front-end settling after a chopper step, gain 51

.include ../ip/frontend.sp
.include ../ip/inprot.sp
.include ../ip/integrator.sp
.include ../ip/discharge.sp
.include ../ip/comparator.sp

.param vdd=1.2
* Tolerances for 62 uV of a 124 mV step: the figure moves by 0.1 ns from reltol 1e-5 to 2e-6.
* Tighter than 1e-5 the operating point fails at the slow corner, and abstol 1e-14 can stop the
* run at the CHOP edge when hot.
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8

* supply and reference current
vsupply vdd 0 {vdd}
iref 0 iref dc 5u

* VCM from the chip through 1 kOhm, 10 uF at the pad
* With the smallest pad capacitor (100 nF) the string's 16 uA step would ramp VCM, and OUT with it,
* by 0.16 mV/us through the whole hold. That ramp belongs to the board's VCM and is proportional to
* the signal, so it is calibrated out; here it would hide the amplifier's own settling.
vcm_src vcm_src 0 0.6
rcm vcm_src vcm_pad 1k
ccm vcm_esr 0 10u
resr vcm_pad vcm_esr 20m

* thermopile at full scale, floating on VCM
vth vth_p vcm_pad dc 2.5m
rth vth_p vin_pad 10k

* reference, 2 mV above VCM through 100 Ohm
vrs vref_p vcm_pad dc 2m
rref vref_p vref_pad 100

* pad capacitance
cpad_in vin_pad 0 150f
cpad_ref vref_pad 0 150f
cpad_cm vcm_pad 0 150f

xprot vin_pad vref_pad vcm_pad vq vdd 0 inprot

* controls through 1 kOhm, 1 ns edges
* Order at the step: PHB opens at 3.995 us, CHOP rises at 4.000 us, PHS closes at 4.005 us.
vsel_in_src sel_in_s 0 {vdd}
rsel_in sel_in_s sel_in 1k
vsel_ref_src sel_ref_s 0 0
rsel_ref sel_ref_s sel_ref 1k
vg13_src g13_s 0 0
rg13 g13_s g13 1k
vchop_src chop_s 0 pwl(0 0 4u 0 4.001u {vdd})
rchop chop_s chop 1k
vphb_src phb_s 0 pwl(0 {vdd} 3.995u {vdd} 3.996u 0)
rphb phb_s phb 1k
vphs_src phs_s 0 pwl(0 0 4.005u 0 4.006u {vdd})
rphs phs_s phs 1k
* integrator reset released in the bias half before the step, as in a slot
vrst_src rst_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
rrst rst_s rst 1k
vshrt_src shrt_s 0 0
rshrt shrt_s shrt 1k
vwin_src win_s 0 0
rwin win_s win 1k

xfe vin_pad vref_pad vcm_pad out chop sel_in sel_ref g13 ibias vq vdd 0 frontend

* next stage and biases: integrator, discharge and comparator
xint out vg vo vcmi vcms phs phb chop rst shrt ibias_int vdd 0 integrator
xdis iref vg idis_on shrt vcmi vcms ibias ibias_int ibias_cmp vdd 0 discharge
xcmp vo vg win vdd ibias_cmp dout idis_on vdd 0 comparator
cdout dout 0 2p

.control
tran 1n 8.02u 0 2n
set wr_singlescale
set wr_vecnames
wrdata fe_step.txt v(out)
.endc

.end
