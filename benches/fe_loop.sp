* Front-end loop gain at gain 51 and gain 13

.include ../ip/frontend.sp
.include ../ip/inprot.sp
.include ../ip/integrator.sp
.include ../ip/discharge.sp
.include ../ip/comparator.sp

.param vdd=1.2
.options method=gear

* No pin of the front end splits its loop, so the return ratio is taken at the amplifier's
* inverting input from two closed-loop runs: the first drives the thermopile source, the second
* injects a current into the internal net inn (label it in the layout). With every voltage taken
* from VCM, T = -(vout/vinn, second run) * (vinn/vout, first run), which is exact for a linear loop
* and leaves the real load, source and VCM network in place. Development runs agree with a double
* injection at the amplifier output within 0.1 degree at gain 51 and 0.9 degree at gain 13.
* VCM has 10 uF at the pad, as in fe_step. With 100 nF, VCM follows the string current below a few
* kHz, and where the amplifier's response to VCM departs from unity (ss, hot) the low end of T
* loses its meaning, although the crossover is unchanged.

vsupply vdd 0 {vdd}

* gain-51 instance, held in the source half at zero input
vcm_src51 vcm_src51 0 0.6
rcm51 vcm_src51 vcm51 1k
ccm51 vcm_esr51 0 10u
resr51 vcm51 vcm_esr51 20m
vth51 vth_p51 vcm51 dc 0 ac 0
rth51 vth_p51 vin51 10k
vrs51 vref_p51 vcm51 dc 2m
rref51 vref_p51 vref51 100
cpad_in51 vin51 0 150f
cpad_ref51 vref51 0 150f
cpad_cm51 vcm51 0 150f
xprot51 vin51 vref51 vcm51 vq51 vdd 0 inprot
iinj51 0 x51.inn dc 0 ac 0
x51 vin51 vref51 vcm51 out51 chop sel_in sel_ref g13_lo ibias51 vq51 vdd 0 frontend
* next stage and biases: integrator in reset with Cs on VG, discharge, comparator
iref51 0 iref51 dc 5u
xint51 out51 vg51 vo51 vcmi51 vcms51 phs phb chop rst shrt ib_int51 vdd 0 integrator
xdis51 iref51 vg51 idis_on51 shrt vcmi51 vcms51 ibias51 ib_int51 ib_cmp51 vdd 0 discharge
xcmp51 vo51 vg51 win vdd ib_cmp51 dout51 idis_on51 vdd 0 comparator
cdout51 dout51 0 2p

* gain-13 instance, same environment
vcm_src13 vcm_src13 0 0.6
rcm13 vcm_src13 vcm13 1k
ccm13 vcm_esr13 0 10u
resr13 vcm13 vcm_esr13 20m
vth13 vth_p13 vcm13 dc 0 ac 0
rth13 vth_p13 vin13 10k
vrs13 vref_p13 vcm13 dc 8m
rref13 vref_p13 vref13 100
cpad_in13 vin13 0 150f
cpad_ref13 vref13 0 150f
cpad_cm13 vcm13 0 150f
xprot13 vin13 vref13 vcm13 vq13 vdd 0 inprot
iinj13 0 x13.inn dc 0 ac 0
x13 vin13 vref13 vcm13 out13 chop sel_in sel_ref g13_hi ibias13 vq13 vdd 0 frontend
* next stage and biases: integrator in reset with Cs on VG, discharge, comparator
iref13 0 iref13 dc 5u
xint13 out13 vg13 vo13 vcmi13 vcms13 phs phb chop rst shrt ib_int13 vdd 0 integrator
xdis13 iref13 vg13 idis_on13 shrt vcmi13 vcms13 ibias13 ib_int13 ib_cmp13 vdd 0 discharge
xcmp13 vo13 vg13 win vdd ib_cmp13 dout13 idis_on13 vdd 0 comparator
cdout13 dout13 0 2p

* The integrator is held in reset, which closes its OTA's loop, so VG is a virtual ground at DC too.

* static controls through 1 kOhm
vchop_src chop_s 0 {vdd}
rchop chop_s chop 1k
vsel_in_src sel_in_s 0 {vdd}
rsel_in sel_in_s sel_in 1k
vsel_ref_src sel_ref_s 0 0
rsel_ref sel_ref_s sel_ref 1k
vg13lo_src g13lo_s 0 0
rg13lo g13lo_s g13_lo 1k
vg13hi_src g13hi_s 0 {vdd}
rg13hi g13hi_s g13_hi 1k
vphs_src phs_s 0 {vdd}
rphs phs_s phs 1k
vphb_src phb_s 0 0
rphb phb_s phb 1k
vrst_src rst_s 0 {vdd}
rrst rst_s rst 1k
vshrt_src shrt_s 0 0
rshrt shrt_s shrt 1k
vwin_src win_s 0 0
rwin win_s win 1k

.control
op
* first run, source driven
alter vth51 acmag=1
alter vth13 acmag=1
ac dec 40 100 1g
* second run, current into inn
alter vth51 acmag=0
alter vth13 acmag=0
alter iinj51 acmag=1m
alter iinj13 acmag=1m
ac dec 40 100 1g
let loop51 = -((v(out51)-v(vcm51))/(v(x51.inn)-v(vcm51))) * ((ac1.v(x51.inn)-ac1.v(vcm51))/(ac1.v(out51)-ac1.v(vcm51)))
let loop13 = -((v(out13)-v(vcm13))/(v(x13.inn)-v(vcm13))) * ((ac1.v(x13.inn)-ac1.v(vcm13))/(ac1.v(out13)-ac1.v(vcm13)))
set wr_singlescale
set wr_vecnames
wrdata fe_loop.txt loop51 loop13
.endc

.end
