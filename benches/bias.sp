phr_bias alone: vrst awake and in sleep, a follower leg on the gate lines, sleep current
.include $ROOT/build/netlist/phr_sink.spice
vsupply vdd 0 {vdd}
vmeter vdd vdd_bias 0
xdut vdd_bias 0 en iref vrst nbias ncas iba phr_bias

* enable through its drive resistance, and the bench reference current switched with it
ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd} 100u {vdd} 100.002u 0)
ren en_drive en 1k
biref vdd iref i = 1u * v(en_drive) / {vdd}
rref iref 0 1g

* two follower legs, each into a copy of the follower's current diode m5
xls ibs en ncas nbias 0 phr_sink
xlr ibr en ncas nbias 0 phr_sink
vleg ibs_diode ibs 0
xm5s ibs_diode ibs_diode vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xm5r ibr ibr vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018

* the op-amp's bias diode on iba
xmb iba iba 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* two reset gates on vrst, and the routes to the pair and the diffamp as in phr_channel
cgates vrst 0 2f
croute_vrst vrst 0 8.3f
croute_nbias nbias 0 8.3f
croute_ncas ncas 0 8.3f
croute_iba iba 0 8.3f

* trapezoidal integration rings in the leg current through the large m5 gate
.options method=gear

.control
set num_threads=1
save i(vleg) i(vmeter) v(vrst) v(nbias) v(ncas) v(iref) v(ibs) v(xls.net1) v(xls.net2)
+ @m.xls.xmn.msky130_fd_pr__nfet_01v8[vdsat] @m.xls.xmc.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.1u 10m 0 1u

meas tran leg find i(vleg) at=95u
meas tran vrst_awake find v(vrst) at=95u
meas tran nbias_awake find v(nbias) at=95u
meas tran ncas_awake find v(ncas) at=95u
meas tran iref_awake find v(iref) at=95u
meas tran drain find v(ibs) at=95u
meas tran switched find v(xls.net1) at=95u
meas tran cascoded find v(xls.net2) at=95u
meas tran mn_vdsat find @m.xls.xmn.msky130_fd_pr__nfet_01v8[vdsat] at=95u
meas tran mc_vdsat find @m.xls.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=95u
meas tran awake_current avg i(vmeter) from=90u to=95u
meas tran vrst_sleep find v(vrst) at=10m
meas tran nbias_sleep find v(nbias) at=10m
meas tran ncas_sleep find v(ncas) at=10m
meas tran sleep_current avg i(vmeter) from=5m to=10m

let leg_current = 1e6 * leg
let mn_margin = cascoded - mn_vdsat
let mc_margin = switched - cascoded - mc_vdsat
let leg_margin = min(mn_margin, mc_margin)
let awake = 1e6 * awake_current
let sleep = 1e9 * sleep_current
echo "leg_current_ua = $&leg_current"
echo "leg_drain_v = $&drain"
echo "leg_mn_margin_v = $&mn_margin"
echo "leg_mc_margin_v = $&mc_margin"
echo "leg_margin_v = $&leg_margin"
echo "vrst_awake_v = $&vrst_awake"
echo "vrst_sleep_v = $&vrst_sleep"
echo "nbias_v = $&nbias_awake"
echo "ncas_v = $&ncas_awake"
echo "iref_v = $&iref_awake"
echo "nbias_sleep_v = $&nbias_sleep"
echo "ncas_sleep_v = $&ncas_sleep"
echo "awake_ua = $&awake"
echo "sleep_na = $&sleep"
.endc
.end
