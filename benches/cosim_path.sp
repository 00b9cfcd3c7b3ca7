phr_seq co-simulation: an ordinary wake, from any project path
.include $ROOT/benches/sequencer.spice
.param vdd=1.8
vsupply vdd 0 {vdd}
rreference iref 0 100k

vclock clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vrst_n rst_n 0 pwl(0 0 2u 0 2.002u {vdd})
vwake wake 0 pwl(0 0 5.2u 0 5.202u {vdd})
vcal cal 0 0

.control
set num_threads=1
tran 0.1u 40u
meas tran en_rise when v(seq_en)=0.5 rise=1
meas tran ready_rise when v(ready)=0.5 rise=1
let en_delay = (en_rise - 5.2u) * 1e6
let ready_delay = (ready_rise - 5.2u) * 1e6
echo "en_delay_us = $&en_delay"
echo "ready_delay_us = $&ready_delay"
.endc
.end
