phr_channel supply step: calibration at 1.98 V, ordinary wake at 1.62 V, both at ph 7
.include $ROOT/spice/phr_channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sequencer.spice
.model sensor phr_isfet

* gates float after reset, at the configuration's reltol of 1e-4
.options gmin=1e-18 abstol=1e-16 method=gear

* the battery sags by 0.36 V in sleep; the system reads vout against vdd/2
.param tw=1.1m tend={tw+100u}
.csparam tw={tw} tend={tend}
vsupply vdd 0 pwl(0 1.98 500u 1.98 600u 1.62)

* calibration wake from 1 us to 100 us at 1.98 V, ordinary wake from tw at 1.62 V
vrst_n rst_n 0 pwl(0 0 0.2u 0 0.202u 1.98 500u 1.98 600u 1.62)
vwake wake 0 pwl(0 0 1u 0 1.002u 1.98 100u 1.98 100.002u 0 {tw} 0 {tw+2n} 1.62)
vcal cal 0 pwl(0 0 1u 0 1.002u 1.98 100u 1.98 100.002u 0)

* 1 MHz clock in two bursts, stopped in sleep once en has fallen
vclock_cal clk clock_wake pulse(0 1.98 1.5u 2n 2n 498n 1u 110)
vclock_wake clock_wake 0 pulse(0 1.62 {tw+0.5u} 2n 2n 498n 1u 100)

velectrode electrode 0 0.9
vph ph 0 7

* gates start near their sleep level, as after an earlier calibration
.ic v(fgs)={vdd/2} v(xdut.xpair.fgr)={vdd/2}

.control
set num_threads=1
save v(vout) v(vdd) v(shs) v(xdut.outr)
tran 0.1u $&tend 0 2u

let read_b = tw + 95u
meas tran vout_a find v(vout) at=95u
meas tran supply_a find v(vdd) at=95u
meas tran vout_b find v(vout) at=$&read_b
meas tran supply_b find v(vdd) at=$&read_b
let error_a = vout_a - supply_a / 2
let error_b = vout_b - supply_b / 2

* referred to the surface with the nominal channel gain
let shift = 1000 * (error_b - error_a) / 3.8
let raw = 1000 * (vout_b - vout_a) / 3.8
echo "supply_step_shift_mv = $&shift"
echo "supply_step_raw_mv = $&raw"
.endc
.end
