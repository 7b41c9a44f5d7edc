* Integrator OTA loop gain, reset and integrate

.include ../ip/integrator.sp
.include ../ip/discharge.sp

.param vdd=1.2
.options reltol=1e-4

* supply, reference and OTA bias currents
vsupply vdd 0 {vdd}
iref vdd iref dc 5u
ibias vdd ibias dc 10u

* controls, source half: Cs and Cp on VG
.param rst=1 shrt=0
vrst rst 0 {rst*vdd}
vshrt shrt 0 {shrt*vdd}
vphs phs 0 {vdd}
vphb phb 0 0
vchop chop 0 {vdd}
vidis_on idis_on 0 0

* front-end output stand-in, 100 Ohm at the bias level
vfe fe_src 0 0.6
rfe fe_src fe_out 100
xw1 fe_out 0 cparasitic c=20f

* comparator input stand-in, its first-stage pair
xcmp_n cmp_dn vo cmp_tail 0 sg13_lv_nmos w=20u l=2u ng=2
xcmp_p cmp_dp vg cmp_tail 0 sg13_lv_nmos w=20u l=2u ng=2
icmp_tail cmp_tail 0 dc 30u
vcmp_dn cmp_dn 0 0.9
vcmp_dp cmp_dp 0 0.9
xw2 vo 0 cparasitic c=20f

* bias consumer stand-ins, diode-connected NMOS
xload_fe ib_fe ib_fe 0 0 sg13_lv_nmos w=8u l=2u ng=2
xload_int ib_int ib_int 0 0 sg13_lv_nmos w=4u l=2u ng=2
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=8u l=2u ng=2

* VCMI, VCMS and the parked Idis
xdis iref vg idis_on shrt vcmi vcms ib_fe ib_int ib_cmp vdd 0 discharge

* integrator, with its own OTA unbiased
* The loop can't be cut inside the subcircuit, so its OTA is left off and adds only its
* capacitance, and a second int_ota closes the loop through the probe at its output.
xint fe_out vg vo vcmi vcms phs phb chop rst shrt 0 vdd 0 integrator
xota vcmi vg ota_out ibias vdd 0 int_ota
vprobe vo ota_out dc 0 ac 0
iprobe 0 vo dc 0 ac 0

* DC path across Cint for the integrate operating point, far below the loop's band
rdc vo vg 1g

.control
set wr_singlescale
set wr_vecnames

* run a voltage and then a current injection in each condition (Tian)
* plots ac1 to ac8: reset with the whole Cint, reset with the short Cint, then the same integrating

echo condition rst 1 shrt 0
alterparam rst = 1
alterparam shrt = 0
reset
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 1g

echo condition rst 1 shrt 1
alterparam rst = 1
alterparam shrt = 1
reset
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 1g

echo condition rst 0 shrt 0
alterparam rst = 0
alterparam shrt = 0
reset
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 1g

echo condition rst 0 shrt 1
alterparam rst = 0
alterparam shrt = 1
reset
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 1g

* return ratio T = (Tv Ti - 1)/(Tv + Ti + 2)
* Tv = -v(ota_out)/v(vo) under the voltage, Ti = i(vprobe)/(1 - i(vprobe)) under the current.
let tv1 = -ac1.v(ota_out)/ac1.v(vo)
let ti1 = ac2.vprobe#branch/(1 - ac2.vprobe#branch)
let tv2 = -ac3.v(ota_out)/ac3.v(vo)
let ti2 = ac4.vprobe#branch/(1 - ac4.vprobe#branch)
let tv3 = -ac5.v(ota_out)/ac5.v(vo)
let ti3 = ac6.vprobe#branch/(1 - ac6.vprobe#branch)
let tv4 = -ac7.v(ota_out)/ac7.v(vo)
let ti4 = ac8.vprobe#branch/(1 - ac8.vprobe#branch)
let reset_whole = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let reset_short = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let int_whole = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
let int_short = (tv4*ti4 - 1)/(tv4 + ti4 + 2)

* phase margin of each, to keep the worse Cint setting
foreach name reset_whole reset_short int_whole int_short
  let mag_$name = mag($name)
  let ph_$name = 180/pi*cph($name)
  meas ac crossing_$name when mag_$name=1 fall=1
  meas ac phase_$name find ph_$name at=crossing_$name
  let pm_$name = 180 + phase_$name
  let margin = pm_$name
  echo $name: phase margin $&margin degrees
end
if pm_reset_whole < pm_reset_short
  let loop_reset = reset_whole
else
  let loop_reset = reset_short
end
if pm_int_whole < pm_int_short
  let loop_int = int_whole
else
  let loop_int = int_short
end

wrdata int_loop.txt loop_reset loop_int
.endc

.end
