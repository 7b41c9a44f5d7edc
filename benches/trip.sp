* Comparator trip point under supply ripple, integrator discharging VO

.include ../ip/integrator.sp
.include ../ip/discharge.sp
.include ../ip/comparator.sp

.param vdd=1.2
.param ripple=0
.param shrt=1 charge=120f
* A 1 TOhm shunt and a 1e-15 C charge tolerance let the crossings through, which stopped on
* 'timestep too small' at IREF during the trip.
.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 rshunt=1e12 chgtol=1e-15

* supply with 50 mVpp of 3 MHz square ripple
* The ripple keeps one phase against the reset, the charge and the window, as the clock keeps it
* in the converter, and the charge moves the trip across a whole ripple period. The second source
* cancels the square wave's low level until the ripple starts, so that the operating point and
* the slow filters see the mean supply.
vsupply vdd_clean 0 dc {vdd}
vripple vdd_rip vdd_clean pulse({-ripple/2} {ripple/2} 100n 1n 1n 165.67n 333.33n)
vripple_hold vdd vdd_rip pwl(0 {ripple/2} 100n {ripple/2} 101n 0)
iref 0 iref dc 5u
cpad_iref iref 0 150f

* front-end output at its bias level
vfe fe_src 0 dc 0.6
rfe fe_src fe_out 100
xwfe fe_out 0 cparasitic c=20f

* discharge state: Cs on VCMS, Cp on VSS, reset released at 1 us
vphs_src phs_s 0 dc 0
rphs phs_s phs 1k
vphb_src phb_s 0 dc {vdd}
rphb phb_s phb 1k
vchop_src chop_s 0 dc 0
rchop chop_s chop 1k
vrst_src rst_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rrst rst_s rst 1k
vshrt_src shrt_s 0 dc {shrt*vdd}
rshrt shrt_s shrt 1k
vrstn_src rstn_s 0 dc {vdd}
rrstn rstn_s rst_n 1k

* integrated charge, then the discharge window at 2.5 us
* The charge puts VO about 1.6 us of ramp below the trip in either measurement, so the trip falls
* well after the window's own transient.
iset 0 vg pwl(0 0 1.2u 0 1.201u {charge/0.5u} 1.7u {charge/0.5u} 1.701u 0)
vwin_src win_s 0 pwl(0 0 2.5u 0 2.501u {vdd})
rwin win_s win 1k

xint fe_out vg vo vcmi vcms phs phb chop rst shrt ib_int vdd 0 integrator
xdis iref vg idis_on shrt vcmi vcms ib_fe ib_int ib_cmp vdd 0 discharge
xcmp vo vg win rst_n ib_cmp dout idis_on vdd 0 comparator
cdout dout 0 2p

* front-end bias load
xload_fe ib_fe ib_fe 0 0 sg13_lv_nmos w=9u l=1u ng=1

.control
set numdgt=12
echo "mode step ripple width slope extra" > trip.txt
let mode = 0

* short then normal measurement: Cint 2.88 or 17.28 pF, Idis 94 or 156 nA
repeat 2
  if mode = 0
    alterparam shrt = 1
    let base = 135f
    let unit = 94n * 333.33n / 12
  else
    alterparam shrt = 0
    let base = 240f
    let unit = 156n * 333.33n / 12
  end
  let run = 0

* quiet runs at the first and last charge, then 12 steps of one twelfth of a ripple period
  repeat 14
    if run < 2
      let step = 11 * run
      let ripple = 0
    else
      let step = run - 2
      let ripple = 1
    end
    let charge = base + step * unit
    let level = ripple * 50m
    alterparam charge = $&charge
    alterparam ripple = $&level
    reset
    tran 0.5n 6u 0 1n

* clear each result first, because a failed meas keeps its old value
    let rise_at = 0
    let fall_at = 0
    let vo_early = 0
    let vo_late = 0
    let second_rise = 0
    meas tran rise_at when v(dout)=0.6 rise=1
    meas tran fall_at when v(dout)=0.6 fall=1
    meas tran vo_early find v(vo) at=3.2u
    meas tran vo_late find v(vo) at=3.6u
    meas tran second_rise when v(dout)=0.6 rise=2
    let width = fall_at - rise_at
    let slope = (vo_late - vo_early) / 0.4u
    let extra = second_rise gt 0
    echo "$&mode $&step $&ripple $&width $&slope $&extra" >> trip.txt
    let run = run + 1
    destroy
  end
  let mode = mode + 1
end
.endc

.end
