phr_channel sleep: idle current 5 to 10 ms after a calibration wake, clock stopped
.include $ROOT/spice/phr_channel.spice
.include $ROOT/benches/fixture.spice
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* gates float after reset
.options gmin=1e-18 abstol=1e-16 method=gear

ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd} 100u {vdd} 100.002u 0)
vrst rst_drive 0 pwl(0 0 12u 0 12.002u {vdd} 32u {vdd} 32.002u 0)
iiref vdd iref pwl(0 0 2u 0 2.002u 1u 100u 1u 100.002u 0)
velectrode electrode 0 0.9
vph ph 0 7

* gates start near their sleep level, as after an earlier calibration
.ic v(fgs)={vdd/2} v(xdut.xcore.fgr)={vdd/2}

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
