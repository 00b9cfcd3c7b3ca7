phr_channel function: calibration at ph 7, 1 s sleep, wakes at ph 4 and ph 10
.include $ROOT/spice/phr_channel.spice
.include $ROOT/benches/fixture.spice
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* hold bench: gmin and abstol low enough that the gates keep their charge for 1 s
.options gmin=1e-18 abstol=1e-16 method=gear

* wake a (ph 4) after 1 s of sleep, wake b (ph 10) 1.1 ms later; sequencer timing, clock stopped in sleep
.param ta=1.0001 tb={ta+1.1m}
.param tend={tb+120u}
.csparam ta={ta} tb={tb} tend={tend}

ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd} 100u {vdd} 100.002u 0
+ {ta+2u} 0 {ta+2.002u} {vdd} {ta+100u} {vdd} {ta+100.002u} 0
+ {tb+2u} 0 {tb+2.002u} {vdd} {tb+100u} {vdd} {tb+100.002u} 0)
vrst rst_drive 0 pwl(0 0 12u 0 12.002u {vdd} 32u {vdd} 32.002u 0)
iiref vdd iref pwl(0 0 2u 0 2.002u 1u 100u 1u 100.002u 0
+ {ta+2u} 0 {ta+2.002u} 1u {ta+100u} 1u {ta+100.002u} 0
+ {tb+2u} 0 {tb+2.002u} 1u {tb+100u} 1u {tb+100.002u} 0)
velectrode electrode 0 0.9
vph ph 0 pwl(0 7 0.5 7 0.501 4 {ta+500u} 4 {ta+501u} 10)

* gates start near their sleep level, as after an earlier calibration
.ic v(fgs)={vdd/2} v(xdut.xcore.fgr)={vdd/2}

.control
set num_threads=1
save v(vout) v(psi) v(fgs) v(xdut.xcore.fgr) v(shs) v(xdut.xcore.outr) v(vdd) v(xdut.vrst)
tran 1u $&tend 0 1m

let tread_cal = 95u
let tread_a = ta + 95u
let tread_b = tb + 95u
meas tran vout_cal find v(vout) at=$&tread_cal
meas tran vout_a find v(vout) at=$&tread_a
meas tran vout_b find v(vout) at=$&tread_b
meas tran psi_a find v(psi) at=$&tread_a
meas tran psi_b find v(psi) at=$&tread_b
meas tran fgs_a find v(fgs) at=$&tread_a
meas tran fgs_b find v(fgs) at=$&tread_b
meas tran fgr_a find v(xdut.xcore.fgr) at=$&tread_a
meas tran shs_a find v(shs) at=$&tread_a
meas tran shs_b find v(shs) at=$&tread_b
meas tran outr_a find v(xdut.xcore.outr) at=$&tread_a
meas tran supply find v(vdd) at=$&tread_a
meas tran vrst_awake find v(xdut.vrst) at=$&tread_cal

* sleep levels of the gates and of vrst, still at ph 7
let tsleep = 0.4
meas tran fgs_sleep find v(fgs) at=$&tsleep
meas tran fgr_sleep find v(xdut.xcore.fgr) at=$&tsleep
meas tran vrst_sleep find v(xdut.vrst) at=$&tsleep
meas tran fgs_min min v(fgs) from=32u
meas tran fgr_min min v(xdut.xcore.fgr) from=32u

let gain = (vout_a - vout_b) / (psi_a - psi_b)
* larger and smaller of two
let gate_high = (fgs_a + fgs_b + abs(fgs_a - fgs_b)) / 2
let gate_low = (fgs_b + fgr_a - abs(fgs_b - fgr_a)) / 2
let out_high = (shs_a + outr_a + abs(shs_a - outr_a)) / 2
let out_low = (shs_b + outr_a - abs(shs_b - outr_a)) / 2
let top_margin = supply - out_high
let mid_error = 1000 * (vout_cal - supply / 2)

echo "gain_vv = $&gain"
echo "cal_offset_mv = $&mid_error"
echo "gate_high_v = $&gate_high"
echo "gate_low_v = $&gate_low"
let gate_min = (fgs_min + fgr_min - abs(fgs_min - fgr_min)) / 2
echo "gate_min_v = $&gate_min"
echo "follower_out_high_v = $&out_high"
echo "follower_out_low_v = $&out_low"
echo "follower_top_margin_v = $&top_margin"
echo "vrst_awake_v = $&vrst_awake"
echo "vrst_sleep_v = $&vrst_sleep"
let sleep_vds = 1000 * (abs(fgs_sleep - vrst_sleep) + abs(fgr_sleep - vrst_sleep) + abs(abs(fgs_sleep - vrst_sleep) - abs(fgr_sleep - vrst_sleep))) / 2
echo "reset_vds_sleep_mv = $&sleep_vds"
echo "gate_sleep_v = $&fgs_sleep"
.endc
.end
