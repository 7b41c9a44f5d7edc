# Supply ripple at the comparator input

With 50 mVpp of 3 MHz ripple on VDD, VO - VCMI first moved by 1.6 mVpp during the discharge, against the 70 uV that a trip may move. Four paths were found, and each was fixed.

- The fold nodes follow VDD, and the inverting input's drain overlap coupled them into VG (about 13 fF in effect). The input pair now has cascodes whose gate rides 0.17 V above the tail on a replica, with 1 pF to VSS.
- The VCMI tap carried the ripple of its PMOS source (0.04 V/V). A second RC section (600 kOhm, 5 pF) now feeds VCMI, which draws no DC current.
- Off PMOS switches on VG coupled ripple through their gates and n-wells. The integrator and the discharge block now drive these switches, and hold their n-wells, on a local rail filtered by 240 kOhm and 3 pF.
- The OTA's bias current arrived with the ripple of its PMOS source. The mirror gates now take it through a 0.12 us low-pass.

Two trials made things worse and were undone. A quiet n-well under the PMOS cascodes gave 0.7 mV spikes at each edge through body effect, and a capacitor from the input cascode gate to the tail put the tail's kick on VG. After the fixes, VO - VCMI filtered at 30 ns moves by 100 to 120 uVpp, mostly in the 30 ns after each ripple edge.
