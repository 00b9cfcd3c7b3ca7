phr_mux8 on-resistance, off-switch leakage and load on S and R
vsupply vdd 0 {vdd}

* two copies of the mux on the same inputs: S and R of the first are loaded as by the
* difference amplifier and carry a 10 ua test current, those of the second are held
* at the selected input's level, so the selected switch carries no current there
vfree vdd_free 0 {vdd}
vheld vdd_held 0 {vdd}
xfree vdd_free 0 en_free sel0_free sel1_free sel2_free shs0 outr0 shs1 outr1 shs2 outr2
+ shs3 outr3 shs4 outr4 shs5 outr5 shs6 outr6 shs7 outr7 s_free r_free phr_mux8
xheld vdd_held 0 en_held sel0_held sel1_held sel2_held shs0 outr0 shs1 outr1 shs2 outr2
+ shs3 outr3 shs4 outr4 shs5 outr5 shs6 outr6 shs7 outr7 s_held r_held phr_mux8

* select and enable from the sequencer through 1 kohm
.param sel = 0
.param enable = 1
.param bit0 = {sel - 2 * floor(sel / 2)}
.param bit1 = {floor(sel / 2) - 2 * floor(sel / 4)}
.param bit2 = {floor(sel / 4)}
ven en_drive 0 {enable * vdd}
vsel0 sel0_drive 0 {bit0 * vdd}
vsel1 sel1_drive 0 {bit1 * vdd}
vsel2 sel2_drive 0 {bit2 * vdd}
ren_free en_drive en_free 1k
rsel0_free sel0_drive sel0_free 1k
rsel1_free sel1_drive sel1_free 1k
rsel2_free sel2_drive sel2_free 1k
ren_held en_drive en_held 1k
rsel0_held sel0_drive sel0_held 1k
rsel1_held sel1_drive sel1_held 1k
rsel2_held sel2_drive sel2_held 1k

* the selected pair's outputs sweep the follower window, 0.75 V to vdd - 0.15 V;
* the other pairs are parked at vdd. Channels 0, 3 and 7 are run: the ends of the
* row, farthest from where S and R are taken, and one beside the middle
vfraction fraction 0 0.5
blevel level 0 v = 0.75 + v(fraction) * ({vdd} - 0.9)
.param pick0 = {sel == 0}
.param pick1 = {sel == 1}
.param pick2 = {sel == 2}
.param pick3 = {sel == 3}
.param pick4 = {sel == 4}
.param pick5 = {sel == 5}
.param pick6 = {sel == 6}
.param pick7 = {sel == 7}
bshs0 shs0 0 v = {pick0} * v(level) + (1 - {pick0}) * {vdd}
boutr0 outr0 0 v = {pick0} * v(level) + (1 - {pick0}) * {vdd}
bshs1 shs1 0 v = {pick1} * v(level) + (1 - {pick1}) * {vdd}
boutr1 outr1 0 v = {pick1} * v(level) + (1 - {pick1}) * {vdd}
bshs2 shs2 0 v = {pick2} * v(level) + (1 - {pick2}) * {vdd}
boutr2 outr2 0 v = {pick2} * v(level) + (1 - {pick2}) * {vdd}
bshs3 shs3 0 v = {pick3} * v(level) + (1 - {pick3}) * {vdd}
boutr3 outr3 0 v = {pick3} * v(level) + (1 - {pick3}) * {vdd}
bshs4 shs4 0 v = {pick4} * v(level) + (1 - {pick4}) * {vdd}
boutr4 outr4 0 v = {pick4} * v(level) + (1 - {pick4}) * {vdd}
bshs5 shs5 0 v = {pick5} * v(level) + (1 - {pick5}) * {vdd}
boutr5 outr5 0 v = {pick5} * v(level) + (1 - {pick5}) * {vdd}
bshs6 shs6 0 v = {pick6} * v(level) + (1 - {pick6}) * {vdd}
boutr6 outr6 0 v = {pick6} * v(level) + (1 - {pick6}) * {vdd}
bshs7 shs7 0 v = {pick7} * v(level) + (1 - {pick7}) * {vdd}
boutr7 outr7 0 v = {pick7} * v(level) + (1 - {pick7}) * {vdd}

* difference-amplifier input units to mid-supply, and the test current
vload_s s_free unit_s 0
vload_r r_free unit_r 0
xunit_s unit_s mid 0 sky130_fd_pr__res_high_po_0p69 L=435
xunit_r unit_r mid 0 sky130_fd_pr__res_high_po_0p69 L=435
vmid mid 0 {vdd/2}
vtest_s s_free sink_s 0
vtest_r r_free sink_r 0
itest_s sink_s 0 10u
itest_r sink_r 0 10u

* S and R of the second copy held at the level, with a 1 V ac probe for their load
ehold hold 0 level 0 1
vprobe_s probe_s hold dc 0 ac 1
vprobe_r probe_r hold dc 0 ac 1
vleak_s probe_s s_held 0
vleak_r probe_r r_held 0

* picoampere currents: gmin would hide them
.options gmin=1e-18 abstol=1e-16

.control
set num_threads=1
set ron_max = 0
set ron_s_max = 0
set ron_r_max = 0
set ron_mismatch = 0
set leakage = 0
set worst = -1
set sweeps = 0

foreach k 0 3 7
  alterparam sel = $k
  reset
  dc vfraction 0 1 0.02
  let ron_s = (v(level) - v(s_free)) / (i(vload_s) + i(vtest_s))
  let ron_r = (v(level) - v(r_free)) / (i(vload_r) + i(vtest_r))
  let ron_s_top = vecmax(ron_s)
  let ron_r_top = vecmax(ron_r)
  let ron_s_least = vecmin(ron_s)
  let ron_r_least = vecmin(ron_r)
  let mismatch = vecmax(abs(ron_s - ron_r))
  let leak = vecmax(abs(i(vleak_s)))
  let leak_r = vecmax(abs(i(vleak_r)))
  if leak_r > leak
    let leak = leak_r
  end
  let points = length(ron_s)
  echo "channel $k: ron_s $&ron_s_least to $&ron_s_top, ron_r $&ron_r_least to $&ron_r_top, leakage $&leak A"
  * a missed or short sweep, or a switch that passes nothing, voids the figures
  if points = 51 & ron_s_least > 0 & ron_r_least > 0 & ron_s_top < 1e6 & ron_r_top < 1e6
    let sweeps = $sweeps + 1
    set sweeps = $&sweeps
  end
  if ron_s_top > $ron_s_max
    set ron_s_max = $&ron_s_top
  end
  if ron_r_top > $ron_r_max
    set ron_r_max = $&ron_r_top
  end
  if ron_s_top > $ron_max
    set ron_max = $&ron_s_top
    set worst = $k
  end
  if ron_r_top > $ron_max
    set ron_max = $&ron_r_top
    set worst = $k
  end
  if mismatch > $ron_mismatch
    set ron_mismatch = $&mismatch
  end
  if leak > $leakage
    set leakage = $&leak
  end
end

* load on S and R at mid-window with channel 0 selected
alterparam sel = 0
reset
ac lin 1 1meg 1meg
let cap_s = imag(i(vleak_s)) / (2 * pi * 1e6) * 1e15
let cap_r = imag(i(vleak_r)) / (2 * pi * 1e6) * 1e15
set cap_s = $&cap_s
set cap_r = $&cap_r

* every switch off: the supply current of the second copy
alterparam enable = 0
reset
op
let sleep = -i(vheld) * 1e9
set sleep = $&sleep

if $sweeps = 3
  let leakage_pa = $leakage * 1e12
  echo "ron_max_ohm = $ron_max"
  echo "ron_s_max_ohm = $ron_s_max"
  echo "ron_r_max_ohm = $ron_r_max"
  echo "ron_worst_channel = $worst"
  echo "ron_mismatch_ohm = $ron_mismatch"
  echo "leakage_pa = $&leakage_pa"
else
  echo "ron_max_ohm = failed"
  echo "ron_mismatch_ohm = failed"
  echo "leakage_pa = failed"
end
echo "cap_s_ff = $cap_s"
echo "cap_r_ff = $cap_r"
echo "sleep_supply_na = $sleep"
.endc
.end
