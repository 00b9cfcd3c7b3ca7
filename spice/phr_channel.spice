* phr_channel: core, bias and op-amp
.subckt phr_channel VDD VSS IREF EN FG_RST FGS SHS SHD REFE VOUT

xbias VDD VSS EN IREF VRST IBS IBR IBA phr_bias
xcore VDD VSS EN FG_RST VRST IBS IBR REFE FGS SHS SHD P N VOUT phr_core
xamp VDD VSS EN IBA P N VOUT phr_opamp

.ends phr_channel
