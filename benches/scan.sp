phr_channel8 scan: calibration scan at ph 7, then ordinary scans for gain, control, crosstalk and rejection
.include $ROOT/spice/phr_channel8.spice
.include $ROOT/benches/fixture8.spice
.include $ROOT/benches/sequencer8.spice
vsupply vdd 0 {vdd}
.model sensor phr_isfet

* gates float after reset, at the configuration's reltol of 1e-4; no seed here,
* so the mismatch samples differ
.options gmin=1e-18 abstol=1e-16 method=gear

* the co-simulation's code models cut trtol to 1, which costs a third of the run's time;
* at 7 no figure of the scan moved by more than a tenth of its row's margin
.options xtrtol=7

* six scans, each in a window of its own clock burst with a short sleep between: the
* calibration scan, then a at ph 7 +- d_k, b at ph 7 -+ d_k (upper sign for the even channels),
* c as b (control), d as c with channel 3 down by 3 ph (crosstalk), e as c with the electrode
* 50 mV up (rejection)
.param ncal=350 nscan=100 ngap=12
.param t0=1u t1={t0+(ncal+ngap)*1u} t2={t1+(nscan+ngap)*1u} t3={t2+(nscan+ngap)*1u}
+ t4={t3+(nscan+ngap)*1u} t5={t4+(nscan+ngap)*1u} tend={t5+nscan*1u}
.param pa={t1-ngap*0.5u} pb={t2-ngap*0.5u} pd={t4-ngap*0.5u} pe={t5-ngap*0.5u}
.csparam t0={t0} t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} tend={tend} half={vdd/2}

* surface steps falling by 0.78 a channel, so a swapped select moves a gain out of its window
.param d0=3 d1={d0*0.78} d2={d1*0.78} d3={d2*0.78} d4={d3*0.78} d5={d4*0.78} d6={d5*0.78} d7={d6*0.78}

* logic inputs; wake falls 3 us before each window ends, after en, and the clock after it
vrst_n rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
vscan scan 0 {vdd}
vch_in0 ch_in0 0 0
vch_in1 ch_in1 0 0
vch_in2 ch_in2 0 0
vcal cal 0 pwl(0 0 {t0} 0 {t0+2n} {vdd} {t1-ngap*1u-3u} {vdd} {t1-ngap*1u-3u+2n} 0)
vwake wake 0 pwl(0 0
+ {t0} 0 {t0+2n} {vdd} {t1-ngap*1u-3u} {vdd} {t1-ngap*1u-3u+2n} 0
+ {t1} 0 {t1+2n} {vdd} {t2-ngap*1u-3u} {vdd} {t2-ngap*1u-3u+2n} 0
+ {t2} 0 {t2+2n} {vdd} {t3-ngap*1u-3u} {vdd} {t3-ngap*1u-3u+2n} 0
+ {t3} 0 {t3+2n} {vdd} {t4-ngap*1u-3u} {vdd} {t4-ngap*1u-3u+2n} 0
+ {t4} 0 {t4+2n} {vdd} {t5-ngap*1u-3u} {vdd} {t5-ngap*1u-3u+2n} 0
+ {t5} 0 {t5+2n} {vdd} {tend-3u} {vdd} {tend-3u+2n} 0)

* 1 MHz clock in bursts, stopped in sleep once en has fallen. The clock only reaches the
* sequencer's input bridge, so it is a windowed sine, which sets no breakpoint and halves
* the run; the bridge sees each edge at the first time point past mid-supply, at most one
* maximum step (0.25 us) late, so the scan times read up to 0.25 us long
bclock clk 0 v = {vdd} * v(clock_window) * (0.5 + 0.5 * sin(6.283185307e6 * (time - 0.5e-6)))
vclock_window clock_window 0 pwl(0 0 {t0+0.3u} 0 {t0+0.31u} 1 {t0+ncal*1u} 1 {t0+ncal*1u+10n} 0
+ {t1+0.3u} 0 {t1+0.31u} 1 {t1+nscan*1u} 1 {t1+nscan*1u+10n} 0
+ {t2+0.3u} 0 {t2+0.31u} 1 {t2+nscan*1u} 1 {t2+nscan*1u+10n} 0
+ {t3+0.3u} 0 {t3+0.31u} 1 {t3+nscan*1u} 1 {t3+nscan*1u+10n} 0
+ {t4+0.3u} 0 {t4+0.31u} 1 {t4+nscan*1u} 1 {t4+nscan*1u+10n} 0
+ {t5+0.3u} 0 {t5+0.31u} 1 {t5+nscan*1u} 1 {t5+nscan*1u+10n} 0)

* surfaces and electrode, moved in the sleep before each scan; even channels read below
* ph 7 from scan b on and odd ones above, so the control scan holds gates on both sides
vph0 ph0 0 pwl(0 7 {pa} 7 {pa+1u} {7+d0} {pb} {7+d0} {pb+1u} {7-d0})
vph1 ph1 0 pwl(0 7 {pa} 7 {pa+1u} {7-d1} {pb} {7-d1} {pb+1u} {7+d1})
vph2 ph2 0 pwl(0 7 {pa} 7 {pa+1u} {7+d2} {pb} {7+d2} {pb+1u} {7-d2})
vph3 ph3 0 pwl(0 7 {pa} 7 {pa+1u} {7-d3} {pb} {7-d3} {pb+1u} {7+d3}
+ {pd} {7+d3} {pd+1u} {7+d3-3} {pe} {7+d3-3} {pe+1u} {7+d3})
vph4 ph4 0 pwl(0 7 {pa} 7 {pa+1u} {7+d4} {pb} {7+d4} {pb+1u} {7-d4})
vph5 ph5 0 pwl(0 7 {pa} 7 {pa+1u} {7-d5} {pb} {7-d5} {pb+1u} {7+d5})
vph6 ph6 0 pwl(0 7 {pa} 7 {pa+1u} {7+d6} {pb} {7+d6} {pb+1u} {7-d6})
vph7 ph7 0 pwl(0 7 {pa} 7 {pa+1u} {7-d7} {pb} {7-d7} {pb+1u} {7+d7})
velectrode electrode 0 pwl(0 0.9 {pe} 0.9 {pe+1u} 0.95)

* gates start near their sleep level, as after an earlier calibration
.ic v(fgs0)={vdd/2} v(fgs1)={vdd/2} v(fgs2)={vdd/2} v(fgs3)={vdd/2}
+ v(fgs4)={vdd/2} v(fgs5)={vdd/2} v(fgs6)={vdd/2} v(fgs7)={vdd/2}
+ v(xdut.xpair0.fgr)={vdd/2} v(xdut.xpair1.fgr)={vdd/2} v(xdut.xpair2.fgr)={vdd/2}
+ v(xdut.xpair3.fgr)={vdd/2} v(xdut.xpair4.fgr)={vdd/2} v(xdut.xpair5.fgr)={vdd/2}
+ v(xdut.xpair6.fgr)={vdd/2} v(xdut.xpair7.fgr)={vdd/2}

.control
set num_threads=1
set wr_singlescale
save v(vout) v(ready) v(ch0) v(ch1) v(ch2) v(en) v(refe) i(vsupply) v(xdut.s) v(xdut.r)
+ v(xdut.shs0) v(xdut.shs1) v(xdut.shs2) v(xdut.shs3) v(xdut.shs4) v(xdut.shs5) v(xdut.shs6) v(xdut.shs7)
+ v(xdut.outr0) v(xdut.outr1) v(xdut.outr2) v(xdut.outr3) v(xdut.outr4) v(xdut.outr5) v(xdut.outr6) v(xdut.outr7)
+ v(enp0) v(enp1) v(enp2) v(enp3) v(enp4) v(enp5) v(enp6) v(enp7)
+ v(psi0) v(psi1) v(psi2) v(psi3) v(psi4) v(psi5) v(psi6) v(psi7)
tran 0.25u $&tend 0 0.25u

* readings of every channel in every scan, at ready's rise and fall
let starts = vector(6)
let starts[0] = t0
let starts[1] = t1
let starts[2] = t2
let starts[3] = t3
let starts[4] = t4
let starts[5] = t5
let out_rise = vector(48)
let out_fall = vector(48)
let surface = vector(48)
let electrode = vector(48)
let rises = vector(48)
shell rm -f settle_marks.txt
let scan = 0
while scan < 6
  let start = starts[scan]
  let k = 0
  while k < 8
    let count = k + 1
    let index = 8 * scan + k
    meas tran ready_rise when v(ready)=0.5 rise=$&count td=$&start
    meas tran ready_fall when v(ready)=0.5 fall=$&count td=$&start
    meas tran out_at_rise find v(vout) at=$&ready_rise
    meas tran out_at_fall find v(vout) at=$&ready_fall
    meas tran surface_at_rise find v(psi$&k) at=$&ready_rise
    meas tran electrode_at_fall find v(refe) at=$&ready_fall
    meas tran ch0_at_rise find v(ch0) at=$&ready_rise
    meas tran ch1_at_rise find v(ch1) at=$&ready_rise
    meas tran ch2_at_rise find v(ch2) at=$&ready_rise

    * every reading must belong to the channel that the sequencer reports
    let reported = (ch0_at_rise gt 0.5) + 2 * (ch1_at_rise gt 0.5) + 4 * (ch2_at_rise gt 0.5)
    if reported ne k
      echo "scan: ready $&count of scan $&scan reports channel $&reported"
      quit 1
    end
    let out_rise[index] = out_at_rise
    let out_fall[index] = out_at_fall
    let surface[index] = surface_at_rise
    let electrode[index] = electrode_at_fall
    let rises[index] = ready_rise

    * edges for the settling times of scans a and b
    if scan eq 1 or scan eq 2
      meas tran enp_rise when v(enp$&k)=half rise=1 td=$&start
      let step_start = enp_rise
      if k gt 0
        let previous = k - 1
        meas tran step_start when v(enp$&previous)=half fall=1 td=$&start
      end
      echo "$&scan $&k $&enp_rise $&step_start $&ready_fall" >> settle_marks.txt
    end
    let k = k + 1
  end
  let scan = scan + 1
end
wrdata settle.txt v(vout) v(xdut.s) v(xdut.r)
+ v(xdut.shs0) v(xdut.outr0) v(xdut.shs1) v(xdut.outr1) v(xdut.shs2) v(xdut.outr2) v(xdut.shs3) v(xdut.outr3)
+ v(xdut.shs4) v(xdut.outr4) v(xdut.shs5) v(xdut.outr5) v(xdut.shs6) v(xdut.outr6) v(xdut.shs7) v(xdut.outr7)

* scan times, wake to the eighth ready
let last = 1e6 * (rises[7] - t0)
echo "cal_scan_us = $&last"
let last = 1e6 * (rises[23] - t2)
echo "scan_us = $&last"

* supply current over scan b, wake to the end of the eighth step (en falls)
meas tran scan_end when v(en)=half fall=1 td=$&t2
meas tran scan_current avg i(vsupply) from=$&t2 to=$&scan_end
let current = -1e6 * scan_current
echo "scan_current_ua = $&current"

* per channel: gain from a and b, control c against b, crosstalk d against c at the
* surface scaled to a step of 114 mV, rejection e against c
let step = abs(surface[35] - surface[27])
let k = 0
while k < 8
  let a = 8 + k
  let b = 16 + k
  let c = 24 + k
  let d = 32 + k
  let e = 40 + k
  let gain = (out_rise[b] - out_rise[a]) / (surface[b] - surface[a])
  echo "gain_vv = $&gain"
  let control = 1000 * abs(out_fall[c] - out_fall[b])
  echo "control_mv = $&control"
  if k ne 3
    let crosstalk = 1000 * abs(out_fall[d] - out_fall[c]) / abs(gain) * 0.114 / step
    echo "crosstalk_mv = $&crosstalk"
  end
  let common = (out_fall[e] - out_fall[c]) / (electrode[e] - electrode[c])
  let rejection = 20 * log10(abs(gain) / abs(common))
  echo "rejection_db = $&rejection"
  let k = k + 1
end
.endc
.end
