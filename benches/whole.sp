* larch-pile whole circuit, a quiet then a rippled cycle

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../ip/larch_pile.sp

.param vdd=1.2
.param vin=1m vref=2m gain13=0 short=1 phase=0
* The ripple starts after the first cycle's last trip and 5 us before the second cycle, at a
* share of its own period set by phase.
.param cycle={short ? 120u : 498u}
.param ripple_delay={phase}
.param ripple_on={cycle + ripple_delay*333.33n}
* The floating 2 mV reference source stopped the run on 'timestep too small' at 1e-13 A; 1 TOhm
* from every node to ground and a 1 pA current tolerance let it through. At typical the reading
* moves by 0.013 uV between reltol 1e-4 with a 1e-16 C charge tolerance and reltol 2e-4 without
* one (doc/notes/top-offset-timestep.md), and the run is shorter. A 1e-15 C charge tolerance
* lets through +2.5 mV at the slow corner, which stopped at the clamp diode on VQ.
.options method=gear reltol=2e-4 abstol=1e-12 vntol=1e-6 rshunt=1e12 chgtol=1e-15

* supply, ripple from the second cycle on
* The second source cancels the square wave's low level until the ripple starts.
vsupply vdd_clean 0 dc {vdd}
vripple vdd_rip vdd_clean pulse(-25m 25m {ripple_on} 1n 1n 165.67n 333.33n)
vripple_hold vdd vdd_rip pwl(0 25m {ripple_on} 25m {ripple_on+1n} 0)

* thermopile and reference, both floating on VCM
vcm_src vcm_chip 0 dc 0.6
rcm vcm_chip vcm 1k
ccm vcm 0 100n
vx vx_p vcm dc {vin}
rth vx_p vin 10k
vr vr_p vcm dc {vref}
rref vr_p vref 100
* The reference's 1 nF output decoupling also lets the fast corner at -2.5 mV through, which
* stopped on 'timestep too small' at vr_p with the 1 TOhm shunts alone.
cref vr_p 0 1n

* pads
cpad_in vin 0 150f
cpad_ref vref 0 150f
cpad_cm vcm 0 150f
cpad_iref iref 0 150f

* reference current
iref 0 iref dc 5u

* clock, reset and mode pins through their drivers
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 4.5u 0 4.502u {vdd})
rrst rst_src rst_n 1k
vshort short_src 0 dc {short*vdd}
rshort short_src short 1k
vgain gain_src 0 dc {gain13*vdd}
rgain gain_src gain13 1k

* host loads
cdout dout 0 2p
cframe frame 0 2p

xdut vdd 0 vin vref vcm iref clk rst_n gain13 short dout frame larch_pile

.tran 20n {4.5u + 2*cycle + 1.5u}
.control
save v(dout) v(frame) i(vsupply) v(vx_p) v(vr_p) v(vcm)
run
let vin_applied = v(vx_p) - v(vcm)
let vref_applied = v(vr_p) - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata whole.txt v(dout) v(frame) i(vsupply) vin_applied vref_applied
.endc
.end
