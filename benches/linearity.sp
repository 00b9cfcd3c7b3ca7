phr_channel linearity: 13 surface levels over 228 mV in one wake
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
vclock clk 0 pulse(0 {vdd} 1.5u 2n 2n 498n 1u 250)

velectrode electrode 0 0.9

* the sensitivity moves with temperature, so the ph steps are scaled from two spare
* sensors at ph 4 and 10 to keep the surface span at 228 mV at every corner; the
* calibration runs at ph 7 (level 6)
.param step=15u start=50u
.csparam step={step} start={start}
vph4 ph4 0 4
vph10 ph10 0 10
nspare4 0 0 0 ph4 psi4 sensor
nspare10 0 0 0 ph10 psi10 sensor
vlevel level 0 pwl(0 6 {start-1u} 6 {start} 0
+ {start+1*step} 0 {start+1*step+1u} 1 {start+2*step} 1 {start+2*step+1u} 2
+ {start+3*step} 2 {start+3*step+1u} 3 {start+4*step} 3 {start+4*step+1u} 4
+ {start+5*step} 4 {start+5*step+1u} 5 {start+6*step} 5 {start+6*step+1u} 6
+ {start+7*step} 6 {start+7*step+1u} 7 {start+8*step} 7 {start+8*step+1u} 8
+ {start+9*step} 8 {start+9*step+1u} 9 {start+10*step} 9 {start+10*step+1u} 10
+ {start+11*step} 10 {start+11*step+1u} 11 {start+12*step} 11 {start+12*step+1u} 12)
bph ph 0 v = 7 - (v(level) - 6) * 0.019 * 6 / (v(psi4) - v(psi10))

* gates start near their sleep level, as after an earlier calibration
.ic v(fgs)={vdd/2} v(xdut.xpair.fgr)={vdd/2}

.control
set num_threads=1
save v(vout) v(psi)
let stop = start + 13 * step
tran 0.1u $&stop

shell rm -f linearity.txt
let level = 0
while level < 13
  let sample = start + (level + 1) * step - 0.5u
  let vout_point = 1e99
  let psi_point = 1e99
  meas tran vout_point find v(vout) at=$&sample
  meas tran psi_point find v(psi) at=$&sample
  echo "$&psi_point $&vout_point" >> linearity.txt
  let level = level + 1
end
.endc
.end
