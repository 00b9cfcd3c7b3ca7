* phr_core: followers, reset gates, reference capacitor and resistor array
.subckt phr_core VDD VSS EN FG_RST VRST IBS IBR REFE FGS SHS SHD P N VOUT

* sensing side
xfs VDD VSS EN FGS SHS IBS SHD phr_follower
xrs VDD VSS FG_RST VRST FGS phr_resetgate

* reference side
xfr VDD VSS EN FGR OUTR IBR DR phr_follower
xrr VDD VSS FG_RST VRST FGR phr_resetgate
xcr REFE FGR DR VSS phr_refcap

* difference-amplifier network
xra VDD VSS EN SHS OUTR P N VOUT phr_rarray

.ends phr_core
