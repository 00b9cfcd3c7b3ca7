phr_channel rejection: reference electrode step of 50 mV, then a surface step of one ph
.include $ROOT/spice/phr_channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sequencer.spice
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* gates float after reset, at the configuration's reltol of 1e-4; no seed here,
* so the mismatch samples differ
.options gmin=1e-18 abstol=1e-16 method=gear

* calibration wake from 1 us to the end of the run
vrst_n rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
vwake wake 0 pwl(0 0 1u 0 1.002u {vdd})
vcal cal 0 pwl(0 0 1u 0 1.002u {vdd})

* 1 MHz clock for 60 cycles: the sequencer is awake (READY) at 52.5 us,
* and with WAKE high its outputs then hold; the edges set most of the steps
vclock clk 0 pulse(0 {vdd} 1.5u 2n 2n 498n 1u 60)

velectrode electrode 0 pwl(0 0.9 55u 0.9 56u 0.95)
vph ph 0 pwl(0 7 100u 7 101u 6)

* gates start near their sleep level, as after an earlier calibration
.ic v(fgs)={vdd/2} v(xdut.xpair.fgr)={vdd/2}

.control
set num_threads=1
save v(vout) v(psi) v(refe) v(vdd)
tran 0.5u 140u

meas tran vout_cal find v(vout) at=50u
meas tran vout_common find v(vout) at=95u
meas tran vout_surface find v(vout) at=140u
meas tran refe_cal find v(refe) at=50u
meas tran refe_step find v(refe) at=95u
meas tran psi_cal find v(psi) at=95u
meas tran psi_step find v(psi) at=140u
meas tran supply find v(vdd) at=50u

let common_gain = (vout_common - vout_cal) / (refe_step - refe_cal)
let differential_gain = (vout_surface - vout_common) / (psi_step - psi_cal)
let rejection = 20 * log10(abs(differential_gain) / abs(common_gain))
let offset = 1000 * (vout_cal - supply / 2) / differential_gain
echo "common_gain_vv = $&common_gain"
echo "differential_gain_vv = $&differential_gain"
echo "rejection_db = $&rejection"
echo "offset_mv = $&offset"
.endc
.end
