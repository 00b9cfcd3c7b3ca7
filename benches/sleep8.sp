phr_channel8 sleep: idle current 5 to 10 ms after an ordinary scan, clock stopped
.include $ROOT/spice/phr_channel8.spice
.include $ROOT/benches/fixture8.spice
.include $ROOT/benches/sequencer8.spice
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* gates float, at the configuration's reltol of 1e-4
.options gmin=1e-18 abstol=1e-16 method=gear

* ordinary scan from 1 us, wake falls at 100 us
vrst_n rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
vwake wake 0 pwl(0 0 1u 0 1.002u {vdd} 100u {vdd} 100.002u 0)
vcal cal 0 0
vscan scan 0 {vdd}
vch_in0 ch_in0 0 0
vch_in1 ch_in1 0 0
vch_in2 ch_in2 0 0

* 1 MHz clock, stopped in sleep once en has fallen
vclock clk 0 pulse(0 {vdd} 1.5u 2n 2n 498n 1u 105)

velectrode electrode 0 0.9
.csparam half={vdd/2}

* every surface at ph 7
vph0 ph0 0 7
vph1 ph1 0 7
vph2 ph2 0 7
vph3 ph3 0 7
vph4 ph4 0 7
vph5 ph5 0 7
vph6 ph6 0 7
vph7 ph7 0 7

* gates start near their sleep level, as after an earlier calibration
.ic v(fgs0)={vdd/2} v(fgs1)={vdd/2} v(fgs2)={vdd/2} v(fgs3)={vdd/2}
+ v(fgs4)={vdd/2} v(fgs5)={vdd/2} v(fgs6)={vdd/2} v(fgs7)={vdd/2}
+ v(xdut.xpair0.fgr)={vdd/2} v(xdut.xpair1.fgr)={vdd/2} v(xdut.xpair2.fgr)={vdd/2}
+ v(xdut.xpair3.fgr)={vdd/2} v(xdut.xpair4.fgr)={vdd/2} v(xdut.xpair5.fgr)={vdd/2}
+ v(xdut.xpair6.fgr)={vdd/2} v(xdut.xpair7.fgr)={vdd/2}

.control
set num_threads=1
save i(vsupply) v(en) v(ready) v(xdut.vrst)
tran 1u 10m 0 20u

* the scan must have ended, and en fallen, before the clock stops
meas tran eighth_ready when v(ready)=0.5 rise=8
meas tran en_fall when v(en)=half fall=1
if en_fall gt 104e-6
  echo "sleep8: en falls at $&en_fall, after the clock stops"
  quit 1
end
meas tran sleep_current avg i(vsupply) from=5m to=10m
meas tran vrst_sleep find v(xdut.vrst) at=10m
let sleep = -1e6 * sleep_current
echo "sleep_ua = $&sleep"
echo "vrst_sleep_v = $&vrst_sleep"
.endc
.end
