phr_diffamp closed-loop gain: S - R to VOUT, AOUT joined to FB
vsupply vdd 0 {vdd}
xdut vdd 0 en iba s r vout vout phr_diffamp

* the followers behind their DC output resistance (210 to 255 ohm), 50 mV apart
* either way, at the bottom or the top of their window
.param pick = 0
.param sign = 1
.param level = {0.9 + pick * (vdd - 0.22 - 0.9)}
vs s_drive 0 {level + sign * 0.025}
vr r_drive 0 {level - sign * 0.025}
rs s_drive s 255
rr r_drive r 255

iiba vdd iba 1u
ven en_drive 0 {vdd}
ren en_drive en 1k
cadc vout 0 2p

.control
set num_threads=1

* bottom of the window
alterparam pick = 0
alterparam sign = 1
reset
op
alterparam sign = -1
reset
op
let low_gain = (op1.v(vout) - op2.v(vout)) / ((op1.v(s) - op1.v(r)) - (op2.v(s) - op2.v(r)))
let low_out = (op1.v(vout) + op2.v(vout)) / 2

* top of the window
alterparam pick = 1
alterparam sign = 1
reset
op
alterparam sign = -1
reset
op
let high_gain = (op3.v(vout) - op4.v(vout)) / ((op3.v(s) - op3.v(r)) - (op4.v(s) - op4.v(r)))
let high_out = (op3.v(vout) + op4.v(vout)) / 2

* the row takes the case farther from 4
let gain = high_gain
if abs(op2.low_gain - 4) > abs(high_gain - 4)
  let gain = op2.low_gain
end
echo "closed_loop_gain_low_vv = $&op2.low_gain"
echo "closed_loop_gain_high_vv = $&high_gain"
echo "closed_loop_gain_vv = $&gain"
echo "output_low_v = $&op2.low_out"
echo "output_high_v = $&high_out"
.endc
.end
