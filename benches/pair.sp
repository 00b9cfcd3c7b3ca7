phr_pair follower pair: differential gain from the held gates on the drawn pair
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* the pair alone: a bench reference for the gate lines, a stiff reset level,
* the sensor on FGS and its shield on SHD, each output into a difference-amplifier input unit
xdut vdd 0 enp rst vrst bias bias refe fgs shs shd outr phr_pair
nsensor refe fgs shd ph psi sensor
vreset vrst 0 {vrst}
renable enable_drive enp 1k
rreset reset_drive rst 1k
relectrode electrode refe 10k

* bias reference on both gate lines, the sink's devices as one self-cascoded diode
iref vdd bias pwl(0 0 2u 0 2.002u 1u)
xcascode bias bias stack 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0.0145 nrs=0.0145
xsink stack bias 0 0 sky130_fd_pr__nfet_01v8 L=8 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 nrd=0.029 nrs=0.029

* difference-amplifier input units to its virtual ground at mid-supply
xunit_s shs mid 0 sky130_fd_pr__res_high_po_0p69 L=435
xunit_r outr mid 0 sky130_fd_pr__res_high_po_0p69 L=435
vmid mid 0 {vdd/2}

* gates float after reset
.options gmin=1e-18 abstol=1e-16 method=gear

venable enable_drive 0 pwl(0 0 2u 0 2.002u {vdd})
vreset_drive reset_drive 0 pwl(0 0 12u 0 12.002u {vdd} 32u {vdd} 32.002u 0)
velectrode electrode 0 pwl(0 0.9 90u 0.9 91u 0.95)
vph ph 0 pwl(0 7 50u 7 51u 4)

.control
set num_threads=1
save v(shs) v(outr) v(fgs) v(xdut.fgr) v(psi) v(refe)
tran 0.1u 130u

meas tran shs_cal find v(shs) at=48u
meas tran shs_step find v(shs) at=90u
meas tran outr_cal find v(outr) at=48u
meas tran outr_step find v(outr) at=90u
meas tran fgs_cal find v(fgs) at=48u
meas tran fgs_step find v(fgs) at=90u
meas tran fgr_cal find v(xdut.fgr) at=48u
meas tran fgr_step find v(xdut.fgr) at=90u
meas tran psi_cal find v(psi) at=48u
meas tran psi_step find v(psi) at=90u

meas tran shs_common find v(shs) at=130u
meas tran outr_common find v(outr) at=130u
meas tran refe_cal find v(refe) at=90u
meas tran refe_step find v(refe) at=130u

let gate_step = (fgs_step - fgr_step) - (fgs_cal - fgr_cal)
let follower_gain = ((shs_step - outr_step) - (shs_cal - outr_cal)) / gate_step
let coupling = gate_step / (psi_step - psi_cal)
let surface_gain = ((shs_step - outr_step) - (shs_cal - outr_cal)) / (psi_step - psi_cal)
let common_gain = ((shs_common - outr_common) - (shs_step - outr_step)) / (refe_step - refe_cal)
let rejection = 20 * log10(abs(surface_gain) / abs(common_gain))
echo "follower_gain_vv = $&follower_gain"
echo "common_gain_vv = $&common_gain"
echo "rejection_db = $&rejection"
echo "surface_gain_vv = $&surface_gain"
echo "coupling_vv = $&coupling"
echo "shs_v = $&shs_cal"
echo "outr_v = $&outr_cal"
.endc
.end
