phr_channel wake: ordinary wake at ph 10 after a calibration wake and 1 ms of sleep
.include $ROOT/spice/phr_channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sequencer.spice
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* gates float after reset, at the configuration's reltol of 1e-4
.options gmin=1e-18 abstol=1e-16 method=gear

* calibration wake from 1 us to 100 us, ordinary wake from tw
.param tw=1.1m tend={tw+200u}
.csparam tw={tw} tend={tend}
vrst_n rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
vwake wake 0 pwl(0 0 1u 0 1.002u {vdd} 100u {vdd} 100.002u 0 {tw} 0 {tw+2n} {vdd})
vcal cal 0 pwl(0 0 1u 0 1.002u {vdd} 100u {vdd} 100.002u 0)

* 1 MHz clock in two bursts, stopped in sleep once en has fallen
vclock_cal clk clock_wake pulse(0 {vdd} 1.5u 2n 2n 498n 1u 110)
vclock_wake clock_wake 0 pulse(0 {vdd} {tw+0.5u} 2n 2n 498n 1u 200)

velectrode electrode 0 0.9
vph ph 0 pwl(0 7 500u 7 501u 10)

* gates start near their sleep level, as after an earlier calibration
.ic v(fgs)={vdd/2} v(xdut.xpair.fgr)={vdd/2}

.control
set num_threads=1
set wr_singlescale
save v(vout) v(ready) v(seq_en)
tran 0.1u $&tend 0 2u

echo "$&tw" > marks.txt
wrdata wake.txt v(vout) v(ready) v(seq_en)
.endc
.end
