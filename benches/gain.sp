phr_channel gain: reset at ph 7, then surface steps to ph 4 and ph 10 in one wake
.include $ROOT/spice/phr_channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sequencer.spice
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* gates float after reset, at the configuration's reltol of 1e-4
.options gmin=1e-18 abstol=1e-16 method=gear

* calibration wake from 1 us to the end of the run
vrst_n rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
vwake wake 0 pwl(0 0 1u 0 1.002u {vdd})
vcal cal 0 pwl(0 0 1u 0 1.002u {vdd})

* 1 MHz clock
vclock clk 0 pulse(0 {vdd} 1.5u 2n 2n 498n 1u 150)

velectrode electrode 0 0.9
vph ph 0 pwl(0 7 60u 7 61u 4 110u 4 111u 10)

* gates start near their sleep level, as after an earlier calibration
.ic v(fgs)={vdd/2} v(xdut.xpair.fgr)={vdd/2}

.control
set num_threads=1
save v(vout) v(psi)
tran 0.1u 150u

meas tran vout_low find v(vout) at=100u
meas tran vout_high find v(vout) at=150u
meas tran psi_low find v(psi) at=100u
meas tran psi_high find v(psi) at=150u
let gain = (vout_low - vout_high) / (psi_low - psi_high)
echo "gain_vv = $&gain"
.endc
.end
