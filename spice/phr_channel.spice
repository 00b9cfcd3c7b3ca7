* phr_channel: follower pair, difference amplifier and bias
.subckt phr_channel VDD VSS IREF EN FG_RST FGS SHS SHD REFE VOUT

xbias VDD VSS EN IREF VRST NBIAS NCAS IBA phr_bias
xpair VDD VSS EN FG_RST VRST NBIAS NCAS REFE FGS SHS SHD OUTR phr_pair
xamp VDD VSS EN IBA SHS OUTR VOUT VOUT phr_diffamp

* routes between the blocks, met2 of 0.4 um over field at 0.083 fF/um,
* 150 um from the pair to the diffamp and 100 um from the bias
croute_shs SHS VSS 12.5f
croute_outr OUTR VSS 12.5f
croute_vrst VRST VSS 8.3f
croute_nbias NBIAS VSS 8.3f
croute_ncas NCAS VSS 8.3f
croute_iba IBA VSS 8.3f

.ends phr_channel
