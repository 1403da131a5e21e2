* Stand-in for the unpowered bench: the pin sources 2 uA per volt
.subckt shirova_analog VDD VSS IREF IOUT EN READY L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18 ZERO SLEEP VCAS VCASG
Bsource IOUT VSS I = -2u*v(IOUT, VSS)
Rref IREF VSS 1meg
Rcas VCAS VSS 1meg
.ends shirova_analog
