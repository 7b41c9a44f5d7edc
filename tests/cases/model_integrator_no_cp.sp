* Integrator with its pedestal capacitor left out

.subckt integrator IN VG VO VCMI VCMS PHS PHB CHOP RST SHRT IBIAS VDD VSS
xcs rp IN cap_cmim w=12.86u l=12.86u
xci1 VG VO cap_cmim w=30.98u l=30.98u
xci2 cx VO cap_cmim w=69.28u l=69.28u
.ends integrator
