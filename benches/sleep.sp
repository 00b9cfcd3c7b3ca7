phr_channel sleep: idle current 5 to 10 ms after a calibration wake, clock stopped
.include $ROOT/spice/phr_channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sequencer.spice
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* gates float after reset, at the configuration's reltol of 1e-4
.options gmin=1e-18 abstol=1e-16 method=gear

* calibration wake from 1 us to 100 us
vrst_n rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
vwake wake 0 pwl(0 0 1u 0 1.002u {vdd} 100u {vdd} 100.002u 0)
vcal cal 0 pwl(0 0 1u 0 1.002u {vdd} 100u {vdd} 100.002u 0)

* 1 MHz clock, stopped in sleep once en has fallen
vclock clk 0 pulse(0 {vdd} 1.5u 2n 2n 498n 1u 110)

velectrode electrode 0 0.9
vph ph 0 7

* gates start near their sleep level, as after an earlier calibration
.ic v(fgs)={vdd/2} v(xdut.xpair.fgr)={vdd/2}

.control
set num_threads=1
save i(vsupply) v(xdut.vrst)
tran 1u 10m 0 20u

meas tran sleep_current avg i(vsupply) from=5m to=10m
meas tran vrst_awake find v(xdut.vrst) at=95u
meas tran vrst_sleep find v(xdut.vrst) at=10m
let sleep = -1e6 * sleep_current
echo "sleep_ua = $&sleep"
echo "vrst_awake_v = $&vrst_awake"
echo "vrst_sleep_v = $&vrst_sleep"
.endc
.end
