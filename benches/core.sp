phr_core follower pair: differential gain from the held gates on the drawn core
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* the core alone: bench currents for the followers, a stiff reset level,
* the op-amp output held at mid-supply, the sensor on FGS and its shield on SHD
xdut vdd 0 en fg_rst vrst ibs ibr refe fgs shs shd p n vout phr_core
nsensor refe fgs shd ph psi sensor
ibs ibs 0 pwl(0 0 2u 0 2.002u 1u)
ibr ibr 0 pwl(0 0 2u 0 2.002u 1u)
vreset vrst 0 {vrst}
vopamp vout 0 {vdd/2}
ren en_drive en 1k
rrst rst_drive fg_rst 1k
relectrode electrode refe 10k

* gates float after reset
.options gmin=1e-18 abstol=1e-16 method=gear

ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd})
vrst rst_drive 0 pwl(0 0 12u 0 12.002u {vdd} 32u {vdd} 32.002u 0)
velectrode electrode 0 pwl(0 0.9 90u 0.9 91u 0.95)
vph ph 0 pwl(0 7 50u 7 51u 4)

.control
set num_threads=1
save v(shs) v(xdut.outr) v(fgs) v(xdut.fgr) v(psi) v(refe)
tran 0.1u 130u

meas tran shs_cal find v(shs) at=48u
meas tran shs_step find v(shs) at=90u
meas tran outr_cal find v(xdut.outr) at=48u
meas tran outr_step find v(xdut.outr) at=90u
meas tran fgs_cal find v(fgs) at=48u
meas tran fgs_step find v(fgs) at=90u
meas tran fgr_cal find v(xdut.fgr) at=48u
meas tran fgr_step find v(xdut.fgr) at=90u
meas tran psi_cal find v(psi) at=48u
meas tran psi_step find v(psi) at=90u

meas tran shs_common find v(shs) at=130u
meas tran outr_common find v(xdut.outr) at=130u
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
