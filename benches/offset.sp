* larch-pile residual offset, zero input through 10 kOhm, short measurement

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../ip/inprot.sp
.include ../ip/frontend.sp
.include ../ip/integrator.sp
.include ../ip/discharge.sp
.include ../ip/phasegen.sp
.include ../ip/comparator.sp

.param vdd=1.2
* The floating 2 mV reference source stopped some samples on 'timestep too small'; 1 TOhm from
* every node to ground and a 1 pA current tolerance let them through. A charge tolerance of
* 1e-15 C, reltol 1e-4 and a truncation tolerance of 3 let through the samples that stop just
* after a clock edge at the clamp diode on VQ, at IREF or at VIN (doc/notes/top-offset-timestep.md).
.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 rshunt=1e12 chgtol=1e-15 trtol=3

* supply
vsupply vdd 0 dc {vdd}

* thermopile at zero and reference, both floating on VCM
vcm_src vcm_chip 0 dc 0.6
rcm vcm_chip vcm 1k
ccm vcm 0 100n
vx vx_p vcm dc 0
rth vx_p vin 10k
vr vr_p vcm dc 2m
rref vr_p vref 100
* The reference's 1 nF output decoupling also lets the fast corner at -2.5 mV through, which
* stopped on 'timestep too small' at vr_p with the 1 TOhm shunts alone.
cref vr_p 0 1n
cpad_in vin 0 150f
cpad_ref vref 0 150f
cpad_cm vcm 0 150f
iref 0 iref dc 5u

* clock, rising edges at 4 us + 2 us * k
vclk clk_src 0 pulse(0 {vdd} 4u 2n 2n 998n 2u)
rclk clk_src clk 100

* sequencer outputs for an offset slot then an input slot
* Each edge comes 1.2 ns after the clock edge that registers it, as the co-simulated sequencer's do.
* Clocks 0 and 11 start the two slots, whose groups are ++ -- -- +++ after two reset clocks.
vsrc_hi src_hi 0 pwl(0 0 3.0012u 0 3.0014u {vdd} 11.0012u {vdd} 11.0014u 0 19.0012u 0 19.0014u {vdd}
+ 33.0012u {vdd} 33.0014u 0 41.0012u 0 41.0014u {vdd})
vsrc_lo src_lo 0 pwl(0 0 12.0012u 0 12.0014u {vdd} 20.0012u {vdd} 20.0014u 0
+ 34.0012u 0 34.0014u {vdd} 42.0012u {vdd} 42.0014u 0)
vrst rst 0 pwl(0 {vdd} 7.0012u {vdd} 7.0014u 0 26.0012u 0 26.0014u {vdd} 29.0012u {vdd} 29.0014u 0)
vsel sel_in 0 pwl(0 0 26.0012u 0 26.0014u {vdd})
vsel_ref sel_ref 0 dc 0
vshrt shrt 0 dc {vdd}
vg13 g13 0 dc 0
vwin win 0 dc 0
vrst_n rst_n 0 dc {vdd}

* circuit under test
xprot vin vref vcm vq vdd 0 inprot
xfe vin vref vcm fe_out chop sel_in sel_ref g13 ib_fe vq vdd 0 frontend
xint fe_out vg vo vcmi vcms phs phb chop rst shrt ib_int vdd 0 integrator
xdis iref vg idis_on shrt vcmi vcms ib_fe ib_int ib_cmp vdd 0 discharge
xpg clk src_hi src_lo chop phs phb vdd 0 phasegen
xcmp vo vg win rst_n ib_cmp dout idis_on vdd 0 comparator
cdout dout 0 2p

.tran 20n 48u
.control
save v(vo) v(fe_out) v(vcm)
run
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(vo) v(fe_out) v(vcm)
.endc
.end
