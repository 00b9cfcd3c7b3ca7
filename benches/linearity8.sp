phr_channel8 linearity: 13 surface levels over 228 mV on channel 5 through the mux, in one single wake
.include $ROOT/spice/phr_channel8.spice
.include $ROOT/benches/fixture8.spice
.include $ROOT/benches/sequencer8.spice
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* gates float after reset, at the configuration's reltol of 1e-4
.options gmin=1e-18 abstol=1e-16 method=gear

* single calibration wake of channel 5 from 1 us to the end of the run
vrst_n rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
vwake wake 0 pwl(0 0 1u 0 1.002u {vdd})
vcal cal 0 pwl(0 0 1u 0 1.002u {vdd})
vscan scan 0 0
vch_in0 ch_in0 0 {vdd}
vch_in1 ch_in1 0 0
vch_in2 ch_in2 0 {vdd}

* 1 MHz clock into the sequencer's bridge alone, a windowed sine that sets no breakpoint
* (as in the scan bench); an edge is seen at most one maximum step (0.25 us) late
bclock clk 0 v = {vdd} * v(clock_window) * (0.5 + 0.5 * sin(6.283185307e6 * (time - 0.5e-6)))
vclock_window clock_window 0 pwl(0 0 1.3u 0 1.31u 1)

velectrode electrode 0 0.9

* the sensitivity moves with temperature, so the ph steps are scaled from two spare
* sensors at ph 4 and 10 to keep the surface span at 228 mV at every corner; the
* calibration runs at ph 7 (level 6)
.param step=10u start=60u
.csparam step={step} start={start}
vph_low ph_low 0 4
vph_high ph_high 0 10
nspare_low 0 0 0 ph_low psi_low sensor
nspare_high 0 0 0 ph_high psi_high sensor
vlevel level 0 pwl(0 6 {start-1u} 6 {start} 0
+ {start+1*step} 0 {start+1*step+1u} 1 {start+2*step} 1 {start+2*step+1u} 2
+ {start+3*step} 2 {start+3*step+1u} 3 {start+4*step} 3 {start+4*step+1u} 4
+ {start+5*step} 4 {start+5*step+1u} 5 {start+6*step} 5 {start+6*step+1u} 6
+ {start+7*step} 6 {start+7*step+1u} 7 {start+8*step} 7 {start+8*step+1u} 8
+ {start+9*step} 8 {start+9*step+1u} 9 {start+10*step} 9 {start+10*step+1u} 10
+ {start+11*step} 10 {start+11*step+1u} 11 {start+12*step} 11 {start+12*step+1u} 12)
bph ph5 0 v = 7 - (v(level) - 6) * 0.019 * 6 / (v(psi_low) - v(psi_high))

* the other surfaces at ph 7
vph0 ph0 0 7
vph1 ph1 0 7
vph2 ph2 0 7
vph3 ph3 0 7
vph4 ph4 0 7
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
save v(vout) v(psi5) v(ready) v(ch0) v(ch1) v(ch2)
let stop = start + 13 * step
tran 0.25u $&stop 0 0.25u

* the first point must come after ready, on channel 5
meas tran ready_rise when v(ready)=0.5 rise=1
let first = start + step - 0.5u
if ready_rise gt first
  echo "linearity8: ready at $&ready_rise, after the first point"
  quit 1
end
meas tran ch0_at_ready find v(ch0) at=$&ready_rise
meas tran ch1_at_ready find v(ch1) at=$&ready_rise
meas tran ch2_at_ready find v(ch2) at=$&ready_rise
let reported = (ch0_at_ready gt 0.5) + 2 * (ch1_at_ready gt 0.5) + 4 * (ch2_at_ready gt 0.5)
if reported ne 5
  echo "linearity8: ready reports channel $&reported"
  quit 1
end

shell rm -f linearity.txt
let level = 0
while level < 13
  let sample = start + (level + 1) * step - 0.5u
  let vout_point = 1e99
  let psi_point = 1e99
  meas tran vout_point find v(vout) at=$&sample
  meas tran psi_point find v(psi5) at=$&sample
  echo "$&psi_point $&vout_point" >> linearity.txt
  let level = level + 1
end
.endc
.end
