* Input pad protection and quiet rail

.subckt inprot VIN VREF VCM VQ VDD VSS

* quiet rail, two RC sections of 50 kOhm and 34 pF
* The upper ESD diodes and the chopper's drivers hang on VQ, so the supply ripple reaches the
* 10 kOhm source node only after both poles. The drivers draw about 0.3 uA, which costs 30 mV here.
xrq1 VDD rq1 VSS rhigh w=1u l=18.4u b=0
xrq2 rq1 vq1 VSS rhigh w=1u l=18.4u b=0
xrq3 vq1 rq3 VSS rhigh w=1u l=18.4u b=0
xrq4 rq3 VQ VSS rhigh w=1u l=18.4u b=0
* 4 x 8.4 pF MIM a section
* Thin-oxide gate capacitance leaks about 1 uA at the fast corner, which this feed can't carry.
xcq1 vq1 VSS cap_cmim w=75u l=75u
xcq2 vq1 VSS cap_cmim w=75u l=75u
xcq3 vq1 VSS cap_cmim w=75u l=75u
xcq4 vq1 VSS cap_cmim w=75u l=75u
xcq5 VQ VSS cap_cmim w=75u l=75u
xcq6 VQ VSS cap_cmim w=75u l=75u
xcq7 VQ VSS cap_cmim w=75u l=75u
xcq8 VQ VSS cap_cmim w=75u l=75u

* rail clamp to VDD
* An ESD strike on a pad lifts VQ, and this diode hands it to VDD and the chip's supply clamp.
* The kit's own clamp, nmoscl_2, leaks microamps when hot and would pull VQ down through the filter.
xclamp VDD VQ VSS diodevdd_2kv

* pad diodes
xdvin_hi VQ VIN VSS diodevdd_2kv
xdvin_lo VQ VIN VSS diodevss_2kv
xdref_hi VQ VREF VSS diodevdd_2kv
xdref_lo VQ VREF VSS diodevss_2kv
xdvcm_hi VQ VCM VSS diodevdd_2kv
xdvcm_lo VQ VCM VSS diodevss_2kv

* wire loads
xw1 VIN VSS cparasitic c=15f
xw2 VREF VSS cparasitic c=15f
xw3 VQ VSS cparasitic c=30f
.ends inprot
