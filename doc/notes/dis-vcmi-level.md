# VCMI follows the rppd corner

VCMI and VCMS are IREF-derived currents in rppd, so they move with the resistor corner and its temperature coefficient: 0.758 V at typical, 0.823 V at slow and 0.694 V at fast. No passive tap built from IREF can do otherwise, because the sheet resistance, the MOS thresholds and the supply all favour a high level at the slow corner.

The level was set so that the slow corner, which has the least headroom, keeps VO at or above 0.41 V at full scale. The OTA was then widened at the bottom for the fast corner, where VO reaches 0.32 V.
