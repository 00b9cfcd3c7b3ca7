phr_seq for eight channels in co-simulation: an ordinary scan, from any project path
.include $ROOT/benches/sequencer8.spice
.param vdd=1.8
vsupply vdd 0 {vdd}
rreference iref 0 100k

vclock clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vrst_n rst_n 0 pwl(0 0 2u 0 2.002u {vdd})
vwake wake 0 pwl(0 0 5.2u 0 5.202u {vdd})
vcal cal 0 0
vscan scan 0 {vdd}
vch_in0 ch_in0 0 0
vch_in1 ch_in1 0 0
vch_in2 ch_in2 0 0

.control
set num_threads=1
tran 0.1u 100u
meas tran en_rise when v(seq_en)=0.5 rise=1
meas tran ready_last when v(ready)=0.5 rise=8
meas tran enp7_drive when v(enp_drive7)=0.9 rise=1
let en_delay = (en_rise - 5.2u) * 1e6
let scan_time = (ready_last - 5.2u) * 1e6
let enp7_rise = (enp7_drive - en_rise) * 1e6
echo "en_delay_us = $&en_delay"
echo "scan_us = $&scan_time"
echo "enp7_us = $&enp7_rise"
.endc
.end
