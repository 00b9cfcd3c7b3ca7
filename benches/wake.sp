phr_channel wake: ordinary wake at ph 10 after a calibration and 1 ms of sleep
.include $ROOT/spice/phr_channel.spice
.include $ROOT/benches/fixture.spice
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* gates float after reset
.options gmin=1e-18 abstol=1e-16 method=gear

* wake at tw; en follows after the 2 us synchroniser and ready 40 cycles after en
.param tw=1.1m
.param ready={tw+42u} tend={tw+200u}
.csparam tw={tw} ready={ready} tend={tend}

ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd} 100u {vdd} 100.002u 0 {tw+2u} 0 {tw+2.002u} {vdd})
vrst rst_drive 0 pwl(0 0 12u 0 12.002u {vdd} 32u {vdd} 32.002u 0)
iiref vdd iref pwl(0 0 2u 0 2.002u 1u 100u 1u 100.002u 0 {tw+2u} 0 {tw+2.002u} 1u)
velectrode electrode 0 0.9
vph ph 0 pwl(0 7 500u 7 501u 10)

* gates start near their sleep level, as after an earlier calibration
.ic v(fgs)={vdd/2} v(xdut.xcore.fgr)={vdd/2}

.control
set num_threads=1
save v(vout)
tran 0.1u $&tend 0 2u

meas tran final find v(vout) at=$&tend
echo "$&tw $&ready $&final" > marks.txt
wrdata wake.txt v(vout)
.endc
.end
