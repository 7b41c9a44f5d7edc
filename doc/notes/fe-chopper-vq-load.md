# Chopper drivers and the VQ rail

With the chop drivers powered straight from VQ, fe_step showed a tail of 87 uV at the output
1 us after the step, decaying over several microseconds, and an estimate for steady chopping gave an
error of 8 to 12 uV that only the input slot carries.

Each CHOP edge draws about 150 fC of gate charge from VQ, which sits behind 392 kOhm and 26 pF.
VQ dips by 5 mV and then ramps back through the whole half. About 0.2 pF links VQ to the 10 kOhm
node (the pad diode, the ON select NMOS, the overlap of the deselected select PMOS and the chop
NMOS gate), so the ramp becomes a current into VIN. The offset slot takes its source from VCM,
which is stiff, so the error does not cancel.

The chop drivers now run from two reservoirs in the chopper. reservoir_b is refilled from CHOP in
the source half and pulls chop_b up in the bias half; reservoir_t is refilled from chop_b in the
bias half and pulls chop_t up in the source half. VQ only sets the DC level of reservoir_b through
6 MOhm. In steady chopping VQ still moves by 0.12 mV/us at typical and 0.22 mV/us at the fast
corner, worth 0.2 to 0.3 uV at VIN. CHOP now supplies about 0.6 to 0.7 pC per clock period.

The lasting fix is a separate rail for the pad diodes, so that no switching load shares it.
