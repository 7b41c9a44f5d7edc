* Front-end folded-cascode amplifier

.subckt fe_amp INP INN OUT VCM IBIAS VDD VSS

* bias reference, 20 uA in
xmbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=9u l=1u ng=1

* bias filters, 6 MOhm with 10 pF and 8 pF
* The bias current carries the ripple of its PMOS source. The tail gets its own filter, so that
* the drain overlap of the bias sinks, whose drains follow VDD, stays off the tail gate. The
* capacitors are sized for the resistors' noise at 500 kHz, not for the ripple.
xrbf IBIAS nbias VSS rhigh w=0.5u l=184u b=9
xcbf nbias VSS cap_cmim w=81.6u l=81.6u
xrbf2 IBIAS nsink VSS rhigh w=0.5u l=184u b=9
xcbf2 nsink VSS cap_cmim w=73u l=73u

* tail, 72 x reference, 1.37 mA
* Low density, so that it stays saturated on the 0.19 V left under the pair at the slow corner.
xmtail tail nbias VSS VSS sg13_lv_nmos w=648u l=1u ng=72

* input pair, weak inversion, 15 mS each
* Short and wide for flicker noise at 500 kHz, where the transfers demodulate it. The area is
* held near 125 um^2, because the gate tunnelling of INP flows through the 10 kOhm source and
* the gate capacitance is what the source sees of the fold nodes and the tail.
xm1 fold1 INP tail VSS sg13_lv_nmos w=500u l=0.25u ng=50
xm2 fold2 INN tail VSS sg13_lv_nmos w=500u l=0.25u ng=50

* PMOS sources, 0.78 mA each at 0.25 V overdrive
xmp1 src1 pb1 VDD VDD sg13_lv_pmos w=720u l=3u ng=72
xmp2 src2 pb1 VDD VDD sg13_lv_pmos w=720u l=3u ng=72

* source cascodes, wells on their sources
* At 1.14 V and 85 C the sources and the cascodes share 0.49 V, so the cascodes are wide for a
* low saturation voltage.
xmpc1 fold1 pb2 src1 src1 sg13_lv_pmos w=480u l=0.3u ng=48
xmpc2 fold2 pb2 src2 src2 sg13_lv_pmos w=480u l=0.3u ng=48

* folding devices, 85 to 105 uA, gates on the tail, wells on their sources
* With the gates on the tail the pair's drains follow its sources, which keeps 0.25 to 0.42 V
* across the pair at every corner without a bias line. A well on VDD would put the supply on
* the fold nodes.
xmcg1 stage1 tail fold1 fold1 sg13_lv_pmos w=1000u l=0.5u ng=100
xmcg2 nmir tail fold2 fold2 sg13_lv_pmos w=1000u l=0.5u ng=100

* NMOS mirror, long for low noise
xmn1 nmir nmir VSS VSS sg13_lv_nmos w=40u l=2u ng=4
xmn2 stage1 nmir VSS VSS sg13_lv_nmos w=40u l=2u ng=4

* output stage, 230 uA against the string's 60 uA at the swing ends
* The 200 Ohm source resistor linearises the driver. Without it the gain changed with the
* output level by enough to bend the transfer by 2.4 uV at -2.5 mV at the fast corner.
xmo OUT stage1 sout VSS sg13_lv_nmos w=200u l=2u ng=20
xrso sout VSS VSS rppd w=10u l=7.5u b=0
xmpl OUT pbo VDD VDD sg13_lv_pmos w=300u l=1u ng=30

* VDD-referenced gate biases, diodes fed by cascoded sinks
* The sources feed their gate error straight into the fold nodes, so these nodes must follow VDD
* to 0.1 % at 3 MHz. The sinks are cascoded from VCM for a high output resistance, and PMOS
* gate capacitors tie each node to VDD.
xsb1 sk1 nsink VSS VSS sg13_lv_nmos w=9u l=1u ng=1
xsc1 pb1 VCM sk1 VSS sg13_lv_nmos w=9u l=1u ng=1
xpb1 pb1 pb1 VDD VDD sg13_lv_pmos w=17.4u l=3u ng=2
xdb1 VDD pb1 VDD VDD sg13_lv_pmos w=800u l=10u ng=80

* cascode gate, a replica of pb1 less 0.24 V
* The drop tracks the sources' overdrive, which a lone diode did not do when hot. At 1.14 V and
* 85 C it left the cascodes in triode.
xsb2 sk2 nsink VSS VSS sg13_lv_nmos w=4.5u l=1u ng=1
xsc2 pb2 VCM sk2 VSS sg13_lv_nmos w=4.5u l=1u ng=1
xpb2 pr2 pr2 VDD VDD sg13_lv_pmos w=8.7u l=3u ng=1
xrpb2 pr2 pb2 VSS rppd w=1u l=110u b=0
xdb2 VDD pb2 VDD VDD sg13_lv_pmos w=800u l=10u ng=80

* output load gate, 10 uA
xsbo sko nsink VSS VSS sg13_lv_nmos w=4.5u l=1u ng=1
xsco pbo VCM sko VSS sg13_lv_nmos w=4.5u l=1u ng=1
xpbo pbo pbo VDD VDD sg13_lv_pmos w=10u l=1u ng=1
xdbo VDD pbo VDD VDD sg13_lv_pmos w=200u l=10u ng=20

* return level, VCM plus 0.33 V from 4 uA in 78 kOhm
* The level follows the resistor corner but not the supply. It is filtered to 5 kHz, because
* the return device's gate couples it into INP.
xsrt prt nsink VSS VSS sg13_lv_nmos w=2.2u l=1u ng=1
xprt prt prt VDD VDD sg13_lv_pmos w=20u l=1u ng=2
xdrt VDD prt VDD VDD sg13_lv_pmos w=50u l=10u ng=5
xpcr rraw prt VDD VDD sg13_lv_pmos w=20u l=1u ng=2
xrrt rraw VCM VSS rppd w=0.5u l=154u b=0
xrft rraw vret VSS rhigh w=0.5u l=184u b=9
xcft vret VSS cap_cmim w=57.7u l=57.7u

* tunnelling return on INP
* The ON PMOS switches on the source path draw gate current out of the source node, and through
* the thermopile's 10 kOhm that offsets the input slot alone. This gate returns a matching
* current, about 0.5 nA at the fast process and 85 C, from a level that does not follow VDD.
xret INP vret INP VSS sg13_lv_nmos w=64u l=2u ng=8

* Miller capacitor, 15.5 pF in three units
* The nulling resistor is above 1/gm of the degenerated driver. Its zero adds phase at the
* gain-13 crossover near 6 MHz.
xccx zero OUT cap_cmim w=53.5u l=53.5u
xrz stage1 zero VSS rppd w=1u l=5u b=0
xcc1 zero OUT cap_cmim w=61u l=61u
xcc2 zero OUT cap_cmim w=61u l=61u

* output capacitor, 10 pF
xcl1 OUT VSS cap_cmim w=57.7u l=57.7u
xcl2 OUT VSS cap_cmim w=57.7u l=57.7u
.ends fe_amp
