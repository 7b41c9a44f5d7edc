# VCMS below VCMI during the integration

VCMS sat 0.94 mV below VCMI through every integration. The parked Idis (75 nA, also in the short measurement, where the second half is parked there too) flows out of the 12.6 kOhm tap. The VCMS resistor unit was made 0.12 % longer, so the two taps agree within 15 uV during the integration at every corner. During a discharge VCMS rises by up to 0.94 mV, which is harmless because Cs then rests on VCMS and nothing samples it.
