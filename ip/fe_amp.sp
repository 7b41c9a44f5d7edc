* Front-end folded-cascode amplifier

.subckt fe_amp INP INN OUT VCM IBIAS VDD VSS

* bias reference, 20 uA in
xmbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=9u l=1u ng=1

* bias filters, 500 kOhm with 5 pF and 2 pF
* The bias current carries the ripple of its PMOS source. The tail gets its own filter, so that
* the drain overlap of the bias sinks, whose drains follow VDD, stays off the tail gate.
xrbf IBIAS nbias VSS rhigh w=0.5u l=184u b=9
xcbf nbias VSS cap_cmim w=57.7u l=57.7u
xrbf2 IBIAS nsink VSS rhigh w=0.5u l=184u b=9
xcbf2 nsink VSS cap_cmim w=36.5u l=36.5u

* tail, 60 x reference, 1.15 mA
* Low density, so that it stays saturated on the 0.2 V left under the pair at the slow corner.
xmtail tail nbias VSS VSS sg13_lv_nmos w=540u l=1u ng=60

* input pair near weak inversion, 10 mS each
* Width is traded against supply rejection: the drain overlap and the gate-source capacitance
* are what the 10 kOhm source sees of the fold nodes and the tail.
xm1 fold1 INP tail VSS sg13_lv_nmos w=250u l=0.5u ng=25
xm2 fold2 INN tail VSS sg13_lv_nmos w=250u l=0.5u ng=25

* PMOS sources, 34 x bias diode, 0.64 mA, long and at 0.25 V overdrive for low noise
xmp1 src1 pb1 VDD VDD sg13_lv_pmos w=400u l=2u ng=40
xmp2 src2 pb1 VDD VDD sg13_lv_pmos w=400u l=2u ng=40

* source cascodes, short and narrow
* Their drain junctions sit in wells on VDD and couple the supply into the fold nodes, so they
* are kept small. Their saturation voltage, 0.16 to 0.21 V, sets the headroom at the slow corner.
xmpc1 fold1 pb2 src1 VDD sg13_lv_pmos w=200u l=0.3u ng=20
xmpc2 fold2 pb2 src2 VDD sg13_lv_pmos w=200u l=0.3u ng=20

* folding devices, 55 to 90 uA, gates on the tail, wells on their sources
* With the gates on the tail the pair's drains follow its sources, which keeps 0.26 to 0.42 V
* across the pair at every corner without a bias line. A well on VDD would put the supply on
* the fold nodes.
xmcg1 stage1 tail fold1 fold1 sg13_lv_pmos w=640u l=0.5u ng=64
xmcg2 nmir tail fold2 fold2 sg13_lv_pmos w=640u l=0.5u ng=64

* NMOS mirror, moderate inversion, long for low noise
xmn1 nmir nmir VSS VSS sg13_lv_nmos w=40u l=2u ng=4
xmn2 stage1 nmir VSS VSS sg13_lv_nmos w=40u l=2u ng=4

* output stage, 110 uA against the string's 40 uA at the swing ends
* The driver is an NMOS at the mirror's density, so stage1 sits at the mirror's level and no
* signal node of the amplifier follows VDD. The load saturates at 0.16 V, for 0.90 V out at the
* slow corner.
xmo OUT stage1 VSS VSS sg13_lv_nmos w=60u l=2u ng=6
xmpl OUT pbo VDD VDD sg13_lv_pmos w=150u l=1u ng=15

* VDD-referenced gate biases, diodes fed by cascoded sinks
* The sources feed their gate error straight into the fold nodes, so these nodes must follow VDD
* to 0.1 % at 3 MHz. The sinks are cascoded from VCM for a high output resistance, and PMOS
* gate capacitors tie each node to VDD.
xsb1 sk1 nsink VSS VSS sg13_lv_nmos w=9u l=1u ng=1
xsc1 pb1 VCM sk1 VSS sg13_lv_nmos w=9u l=1u ng=1
xpb1 pb1 pb1 VDD VDD sg13_lv_pmos w=11.6u l=2u ng=2
xdb1 VDD pb1 VDD VDD sg13_lv_pmos w=200u l=10u ng=20

* cascode gate, 10 uA at about 0.6 V overdrive, 0.35 V across the sources at typical
xsb2 sk2 nsink VSS VSS sg13_lv_nmos w=4.5u l=1u ng=1
xsc2 pb2 VCM sk2 VSS sg13_lv_nmos w=4.5u l=1u ng=1
xpb2 pb2 pb2 VDD VDD sg13_lv_pmos w=0.9u l=2u ng=1
xdb2 VDD pb2 VDD VDD sg13_lv_pmos w=200u l=10u ng=20

* output load gate, 10 uA
xsbo sko nsink VSS VSS sg13_lv_nmos w=4.5u l=1u ng=1
xsco pbo VCM sko VSS sg13_lv_nmos w=4.5u l=1u ng=1
xpbo pbo pbo VDD VDD sg13_lv_pmos w=10u l=1u ng=1
xdbo VDD pbo VDD VDD sg13_lv_pmos w=50u l=10u ng=5

* Miller capacitor, 11.2 pF, for about 1.8 MHz crossover at gain 51 (13 pF gave 1.5 MHz), so
* fe_step settles in time at the slow process hot
* The 1.4 kOhm nulling resistor is above 1/gm of the driver. Its zero adds phase at the
* gain-13 crossover near 5.5 MHz.
xrz stage1 zero VSS rppd w=1u l=5u b=0
xcc1 zero OUT cap_cmim w=61u l=61u
xcc2 zero OUT cap_cmim w=61u l=61u

* output capacitor, 10 pF
xcl1 OUT VSS cap_cmim w=57.7u l=57.7u
xcl2 OUT VSS cap_cmim w=57.7u l=57.7u

* wire loads
xw1 stage1 VSS cparasitic c=10f
xw2 OUT VSS cparasitic c=20f
xw3 tail VSS cparasitic c=10f
xw4 fold1 VSS cparasitic c=5f
xw5 fold2 VSS cparasitic c=5f
xw6 nmir VSS cparasitic c=5f
xw7 pb1 VSS cparasitic c=5f
xw8 pb2 VSS cparasitic c=5f
xw9 pbo VSS cparasitic c=5f
.ends fe_amp
