* phr_diffamp: gain-4 resistor array and op-amp; AOUT and FB are joined one level up
.subckt phr_diffamp VDD VSS EN IBA S R AOUT FB

xra VDD VSS EN S R P N FB phr_rarray
xamp VDD VSS EN IBA P N AOUT phr_opamp

.ends phr_diffamp
