phr_channel drift: 1 s hold between two wakes at ph 7, with an ideal-capacitor control
.include $ROOT/spice/phr_channel.spice
.include $ROOT/benches/fixture.spice
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* hold bench: gmin and abstol low enough that the gates keep their charge for 1 s,
* reltol the configuration's 1e-4
.options gmin=1e-18 abstol=1e-16 method=gear

* calibration at ph 7; the surface moves to hold_ph in the sleep before wake a, which
* reads it and a step of 1 ph toward ph 7 for the gain; wake b reads hold_ph after 1 s
.param hold_ph=7
.param ph_step={hold_ph > 7 ? -1 : 1}
.param ta=1m tb={ta+1}
.param tend={tb+100u}
.csparam ta={ta} tb={tb} tend={tend}

ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd} 100u {vdd} 100.002u 0
+ {ta+2u} 0 {ta+2.002u} {vdd} {ta+100u} {vdd} {ta+100.002u} 0
+ {tb+2u} 0 {tb+2.002u} {vdd} {tb+100u} {vdd} {tb+100.002u} 0)
vrst rst_drive 0 pwl(0 0 12u 0 12.002u {vdd} 32u {vdd} 32.002u 0)
iiref vdd iref pwl(0 0 2u 0 2.002u 1u 100u 1u 100.002u 0
+ {ta+2u} 0 {ta+2.002u} 1u {ta+100u} 1u {ta+100.002u} 0
+ {tb+2u} 0 {tb+2.002u} 1u {tb+100u} 1u {tb+100.002u} 0)
velectrode electrode 0 0.9
vph ph 0 pwl(0 7 0.5m 7 0.501m {hold_ph} {ta+65u} {hold_ph} {ta+66u} {hold_ph+ph_step}
+ {ta+0.5m} {hold_ph+ph_step} {ta+0.501m} {hold_ph})

* control: a 200 fF hold node on a reverse junction with no saturation current, whose only
* leak is the simulator's gmin, shows the bench's own drift
ccontrol control 0 200f
dcontrol 0 control nojunction
.model nojunction d is=1e-30
* gates start near their sleep level, as after an earlier calibration
.ic v(fgs)={vdd/2} v(xdut.xpair.fgr)={vdd/2} v(control)=0.45

.control
set num_threads=1
save v(vout) v(psi) v(control)
tran 1u $&tend 0 1m

let read_a = ta + 60u
let read_gain = ta + 95u
let read_b = tb + 60u
meas tran vout_a find v(vout) at=$&read_a
meas tran vout_gain find v(vout) at=$&read_gain
meas tran vout_b find v(vout) at=$&read_b
meas tran psi_a find v(psi) at=$&read_a
meas tran psi_gain find v(psi) at=$&read_gain
meas tran control_a find v(control) at=$&read_a
meas tran control_b find v(control) at=$&read_b
let gain = (vout_gain - vout_a) / (psi_gain - psi_a)
let drift = 1000 * (vout_b - vout_a) / gain
let drift_size = abs(drift)
let control_drift = 1000 * (control_b - control_a)
echo "drift_mv = $&drift_size"
echo "drift_signed_mv = $&drift"
echo "control_mv = $&control_drift"
echo "hold_gain_vv = $&gain"
.endc
.end
