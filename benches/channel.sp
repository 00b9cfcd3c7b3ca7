phr_channel function: calibration at ph 7, 1 s sleep, wakes at ph 4 and ph 10
.include $ROOT/spice/phr_channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sequencer.spice
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* hold bench: gmin and abstol low enough that the gates keep their charge for 1 s,
* reltol the configuration's 1e-4
.options gmin=1e-18 abstol=1e-16 method=gear

* calibration wake from 1 us, wake a (ph 4) after 1 s of sleep, wake b (ph 10) 1.1 ms later
.param ta=1.0001 tb={ta+1.1m}
.param tend={tb+120u}
.csparam ta={ta} tb={tb} tend={tend}

vrst_n rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
vwake wake 0 pwl(0 0 1u 0 1.002u {vdd} 100u {vdd} 100.002u 0
+ {ta} 0 {ta+2n} {vdd} {ta+100u} {vdd} {ta+100.002u} 0 {tb} 0 {tb+2n} {vdd})
vcal cal 0 pwl(0 0 1u 0 1.002u {vdd} 100u {vdd} 100.002u 0)

* 1 MHz clock in bursts, stopped in sleep once en has fallen
vclock_cal clk clock_a pulse(0 {vdd} 1.5u 2n 2n 498n 1u 110)
vclock_a clock_a clock_b pulse(0 {vdd} {ta+0.5u} 2n 2n 498n 1u 110)
vclock_b clock_b 0 pulse(0 {vdd} {tb+0.5u} 2n 2n 498n 1u 130)

velectrode electrode 0 0.9
vph ph 0 pwl(0 7 0.5 7 0.501 4 {ta+500u} 4 {ta+501u} 10)

* gates start near their sleep level, as after an earlier calibration
.ic v(fgs)={vdd/2} v(xdut.xpair.fgr)={vdd/2}

.control
set num_threads=1
save v(vout) v(psi) v(fgs) v(xdut.xpair.fgr) v(shs) v(xdut.outr) v(vdd) v(xdut.vrst) v(seq_rst)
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
meas tran fgr_a find v(xdut.xpair.fgr) at=$&tread_a
meas tran shs_a find v(shs) at=$&tread_a
meas tran shs_b find v(shs) at=$&tread_b
meas tran outr_a find v(xdut.outr) at=$&tread_a
meas tran supply find v(vdd) at=$&tread_a
meas tran vrst_awake find v(xdut.vrst) at=$&tread_cal

* sleep levels of the gates and of vrst, still at ph 7
let tsleep = 0.4
meas tran fgs_sleep find v(fgs) at=$&tsleep
meas tran fgr_sleep find v(xdut.xpair.fgr) at=$&tsleep
meas tran vrst_sleep find v(xdut.vrst) at=$&tsleep
meas tran reset_end when v(seq_rst)=0.5 fall=1
meas tran fgs_min min v(fgs) from=$&reset_end
meas tran fgr_min min v(xdut.xpair.fgr) from=$&reset_end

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
