# Measuring the front-end loop

The loop of the front end runs from OUT through the string to inn, all inside the block, so no
bench can insert a series probe without a second copy of the netlist. fe_loop instead drives the
thermopile source in one AC run and injects a current into inn in another, and takes
T = -(vout/vinn, second run) * (vinn/vout, first run) with every voltage measured from VCM.

Two shortcuts were wrong. The ratio vinn/(vamp_p - vinn) from the source run alone read 5 to 10
degrees high at the crossover, because the INP and INN paths differ (mirror pole, and the tail
coupling into AMP_P through the 10 kOhm source). Taking the voltages from ground instead of VCM
gave a negative T below a few kHz, since VCM moves with the string current.

Against a Middlebrook double injection at the amplifier output, in a development copy of the
netlist with that node brought out, the method agrees within 0.1 degree at gain 51 and 0.9 degree
at gain 13 (slow corner, where it reads high).
