* Integrator capacitors for the model's netlist reader

.subckt integrator IN VG VO VCMI VCMS VCM PHS PHB CHOP RST SHRT IBIAS VDD VSS
xcs rp IN cap_cmim w=12.86u l=12.86u
xcp rp cpl cap_cmim w=6.5u l=6.5u
xci1 VG VO cap_cmim w=30.98u l=30.98u
xci2 cx VO cap_cmim w=69.28u l=69.28u
xsphs rp phs_b VG vql sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends integrator
