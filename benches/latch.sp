* larch-pile trip latch, one start state or a reset in mid-discharge

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include larch_pile.sp
.include latch_case.inc

.param vdd=1.2
* The floating 2 mV reference source stopped runs on 'timestep too small'; 1 TOhm from every node
* to ground and a 1 pA current tolerance let them through. The 1e-16 C charge tolerance is the one
* that let the offset bench's stopped samples through at reltol 1e-4
* (doc/notes/top-offset-timestep.md); doc/runs/latch.txt was made with it.
.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 rshunt=1e12 chgtol=1e-16

* converter with its pads, source, reference and host loads
vsupply vdd 0 dc {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clk_src clk 100
vcm_src vcm_chip 0 dc 0.6
rcm vcm_chip vcm 1k
ccm vcm 0 100n
vx vx_p vcm dc 1m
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
vshort short 0 dc {vdd}
vgain gain13 0 dc 0
cdout dout 0 2p
cframe frame 0 2p
xdut vdd 0 vin vref vcm iref clk rst_n gain13 short dout frame larch_pile

* reset released at 4.5 us, and in the reset case asserted again from 31 us to 33 us, in the
* offset slot's discharge
vrst rst_src 0 pwl(0 0 4.5u 0 4.502u {vdd} 31u {vdd} 31.002u {vdd*(1-reset_mid)}
+ 33u {vdd*(1-reset_mid)} 33.002u {vdd})
rrst rst_src rst_n 1k

* latch state at the start
.ic v(xdut.xcmp.tripped)={vdd*tripped_start}

.tran 20n 67u
.control
save v(dout)
run
set wr_singlescale
set wr_vecnames
wrdata latch.txt v(dout)
.endc
.end
