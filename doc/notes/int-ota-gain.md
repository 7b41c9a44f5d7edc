# Integrator OTA gain held below 60 dB

The first folded-cascode OTA gave 36 to 48 dB. Its cascode bias resistors had been sized for 0.18 V but dropped only 47 mV, so the sinks and sources sat in triode. With the resistors fixed the gain still stopped near 57 dB, because the sg13_lv NMOS has an Early voltage of only 1.1 to 2.4 V and it hardly grows with channel length.

The fix was to run the output branch at about 4 uA instead of 10 uA, to lengthen the mirror (3 um) and the NMOS cascodes (2 um), and to place the PMOS cascodes on a 0.16 V and the NMOS mirror on a 0.18 V replica bias. The gain is now 62 to 65 dB from 0.40 V to 0.84 V at the slow corner and 58 to 60 dB at the fast corner.
