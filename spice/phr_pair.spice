* phr_pair: the two followers, their reset gates and bias legs, and the reference capacitor
.subckt phr_pair VDD VSS ENP RST VRST NBIAS NCAS REFE FGS SHS SHD OUTR

* sensing side
xfs VDD VSS ENP FGS SHS IBS SHD phr_follower
xrs VDD VSS RST VRST FGS phr_resetgate
xls IBS ENP NCAS NBIAS VSS phr_sink

* reference side
xfr VDD VSS ENP FGR OUTR IBR DR phr_follower
xrr VDD VSS RST VRST FGR phr_resetgate
xcr REFE FGR DR VSS phr_refcap
xlr IBR ENP NCAS NBIAS VSS phr_sink

.ends phr_pair
