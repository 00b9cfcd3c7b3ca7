phr_diffamp loop gain: broken between AOUT and FB, voltage and current injections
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
set wr_singlescale

* bottom (low) and top (high) of the input common mode, voltage then current
* injection at each; the post script combines them into the loop gain
foreach pick 0 1
  set side = low
  if $pick > 0
    set side = high
  end
  alterparam pick = $pick
  reset

  alter vbreak acmag = 1
  alter ibreak acmag = 0
  ac dec 40 10 1g
  wrdata {$side}_voltage.txt v(aout) v(fb)

  alter vbreak acmag = 0
  alter ibreak acmag = 1
  ac dec 40 10 1g
  wrdata {$side}_current.txt i(vbreak)
end
.endc
.end
