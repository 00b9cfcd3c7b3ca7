phr_diffamp loop gain: broken between AOUT and FB, two injections combined
vsupply vdd 0 {vdd}
xdut vdd 0 en iba s r aout fb phr_diffamp

* both inputs at the bottom or the top of the followers' window, behind their
* output impedance near the loop's crossing (4.0 to 4.7 kohm at 1 MHz, against
* 210 to 255 ohm at DC)
.param pick = 0
.param level = {0.9 + pick * (vdd - 0.22 - 0.9)}
vs s_drive 0 {level}
vr r_drive 0 {level}
rs s_drive s 4.7k
rr r_drive r 4.7k

iiba vdd iba 1u
ven en_drive 0 {vdd}
ren en_drive en 1k
cadc aout 0 2p

* the op-amp drives AOUT and FB takes the injections; at DC the loop is closed
vbreak fb aout dc 0 ac 0
ibreak 0 fb dc 0 ac 0

.control
set num_threads=1

* bottom of the input common mode, voltage then current injection
alterparam pick = 0
reset
alter vbreak acmag = 1
ac dec 40 10 1g
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 40 10 1g
let voltage_ratio = -ac1.v(aout) / ac1.v(fb)
let current_ratio = i(vbreak) / (1 - i(vbreak))
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac unity_gain_low_hz when loop_db = 0 fall = 1
meas ac phase_low_deg find loop_phase when loop_db = 0 fall = 1
meas ac loop_gain_low_db find loop_db at = 10
let low_margin = 180 + phase_low_deg

* The phase is unwrapped from 10 Hz, so a loop whose phase climbs instead of
* falling meets its crossing above 0 deg. Such a margin over 180 deg is folded
* back to the negative one that it is.
while low_margin > 180
  let low_margin = low_margin - 360
end
let low_unity = unity_gain_low_hz

* top of the input common mode
alterparam pick = 1
reset
alter vbreak acmag = 1
ac dec 40 10 1g
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 40 10 1g
let voltage_ratio = -ac3.v(aout) / ac3.v(fb)
let current_ratio = i(vbreak) / (1 - i(vbreak))
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac unity_gain_high_hz when loop_db = 0 fall = 1
meas ac phase_high_deg find loop_phase when loop_db = 0 fall = 1
meas ac loop_gain_high_db find loop_db at = 10
let high_margin = 180 + phase_high_deg
while high_margin > 180
  let high_margin = high_margin - 360
end

let margin = high_margin
let unity = unity_gain_high_hz
if ac2.low_margin < high_margin
  let margin = ac2.low_margin
  let unity = ac2.low_unity
end
echo "phase_margin_low_deg = $&ac2.low_margin"
echo "phase_margin_high_deg = $&high_margin"
echo "phase_margin_deg = $&margin"
echo "unity_gain_hz = $&unity"
.endc
.end
