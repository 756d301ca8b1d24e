* core: the loop-filter OTA and the two PWM comparators, the block drawn as one layout.
* Ports are fixed so that decks need no change once the block is drawn.
* INP/INN: T-network summing nodes (OTA inputs); OUTP/OUTN: OTA outputs (VOP/VON), to the T network;
* TRI: carrier triangle; PWMA/PWMB: leg A/B driver inputs; VCM/VTH/VTL: from bias and the carrier ladder;
* IB_*: 5 uA bias sinks from the bias cell; RST: integrator reset (AVDD level); EN: comparators on.
.subckt core INP INN OUTP OUTN TRI PWMA PWMB VCM VTH VTL IB_OTA IB_CMPA IB_CMPB RST EN AVDD AVSS
* loop-filter OTA: OUTP - OUTN = +A (INP - INN), clamped a little beyond VTH/VTL, reset by RST
xota INP INN OUTP OUTN VCM VTH VTL IB_OTA RST AVDD AVSS ota
* leg A comparator: PWMA high while the triangle is above VOP (OUTP); the driver's input is active low
* (IN high: leg low), so leg A is high while VOP is above the triangle
xcmpa TRI OUTP PWMA IB_CMPA EN AVDD AVSS pwmcmp
* leg B comparator: the same against VON (OUTN): BD, both legs in phase at idle
xcmpb TRI OUTN PWMB IB_CMPB EN AVDD AVSS pwmcmp
.ends core
