phr_channel supply: active current after a calibration, reference current included
.include $ROOT/spice/phr_channel.spice
.include $ROOT/benches/fixture.spice
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* gates float after reset
.options gmin=1e-18 abstol=1e-16 method=gear

ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd})
vrst rst_drive 0 pwl(0 0 12u 0 12.002u {vdd} 32u {vdd} 32.002u 0)
iiref vdd iref pwl(0 0 2u 0 2.002u 1u)
velectrode electrode 0 0.9
vph ph 0 7

* gates start near their sleep level, as after an earlier calibration
.ic v(fgs)={vdd/2} v(xdut.xcore.fgr)={vdd/2}

.control
set num_threads=1
save i(vsupply)
tran 0.1u 100u

meas tran supply_current avg i(vsupply) from=60u to=100u
let active = -1e6 * supply_current
echo "active_ua = $&active"
.endc
.end
