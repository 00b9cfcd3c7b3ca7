phr_mux8 select decode: each input at its own level, S and R against channel SEL
vsupply vdd 0 {vdd}
xmux vdd 0 en sel0 sel1 sel2 shs0 outr0 shs1 outr1 shs2 outr2
+ shs3 outr3 shs4 outr4 shs5 outr5 shs6 outr6 shs7 outr7 s r phr_mux8

* select and enable from the sequencer through 1 kohm
.param sel = 0
.param enable = 1
.param bit0 = {sel - 2 * floor(sel / 2)}
.param bit1 = {floor(sel / 2) - 2 * floor(sel / 4)}
.param bit2 = {floor(sel / 4)}
ven drive_en 0 {enable * vdd}
vsel0 drive_sel0 0 {bit0 * vdd}
vsel1 drive_sel1 0 {bit1 * vdd}
vsel2 drive_sel2 0 {bit2 * vdd}
ren drive_en en 1k
rsel0 drive_sel0 sel0 1k
rsel1 drive_sel1 sel1 1k
rsel2 drive_sel2 sel2 1k

* sixteen levels over the follower window, SHSk at level 2k and OUTRk at 2k + 1,
* each behind a follower's 255 ohm. vshift lifts them all by up to 30 mV, which
* keeps the top level at vdd - 0.15 V
.param step = {(vdd - 0.93) / 15}
vshift shift 0 0
vshs0 drive_shs0 shift {0.75 + 0 * step}
voutr0 drive_outr0 shift {0.75 + 1 * step}
vshs1 drive_shs1 shift {0.75 + 2 * step}
voutr1 drive_outr1 shift {0.75 + 3 * step}
vshs2 drive_shs2 shift {0.75 + 4 * step}
voutr2 drive_outr2 shift {0.75 + 5 * step}
vshs3 drive_shs3 shift {0.75 + 6 * step}
voutr3 drive_outr3 shift {0.75 + 7 * step}
vshs4 drive_shs4 shift {0.75 + 8 * step}
voutr4 drive_outr4 shift {0.75 + 9 * step}
vshs5 drive_shs5 shift {0.75 + 10 * step}
voutr5 drive_outr5 shift {0.75 + 11 * step}
vshs6 drive_shs6 shift {0.75 + 12 * step}
voutr6 drive_outr6 shift {0.75 + 13 * step}
vshs7 drive_shs7 shift {0.75 + 14 * step}
voutr7 drive_outr7 shift {0.75 + 15 * step}
rshs0 drive_shs0 shs0 255
routr0 drive_outr0 outr0 255
rshs1 drive_shs1 shs1 255
routr1 drive_outr1 outr1 255
rshs2 drive_shs2 shs2 255
routr2 drive_outr2 outr2 255
rshs3 drive_shs3 shs3 255
routr3 drive_outr3 outr3 255
rshs4 drive_shs4 shs4 255
routr4 drive_outr4 outr4 255
rshs5 drive_shs5 shs5 255
routr5 drive_outr5 outr5 255
rshs6 drive_shs6 shs6 255
routr6 drive_outr6 outr6 255
rshs7 drive_shs7 shs7 255
routr7 drive_outr7 outr7 255

* difference-amplifier input units to mid-supply
xunit_s s mid 0 sky130_fd_pr__res_high_po_0p69 L=435
xunit_r r mid 0 sky130_fd_pr__res_high_po_0p69 L=435
vmid mid 0 {vdd/2}

.control
set num_threads=1
set right = 0

* every code with EN high, then low, each at the levels and 30 mV above them.
* The plots are destroyed before each sweep, so a sweep that fails leaves no
* vector to read and its code is never counted as right
foreach enable 1 0
  foreach k 0 1 2 3 4 5 6 7
    alterparam sel = $k
    alterparam enable = $enable
    reset
    destroy all
    dc vshift 0 0.03 0.03

    * the sweep's own drive levels must give this code
    let code = (v(drive_sel0) + 2 * v(drive_sel1) + 4 * v(drive_sel2)) / v(vdd)
    let on = v(drive_en) / v(vdd)
    let points = length(code)
    let code_error = vecmax(abs(code - $k)) + vecmax(abs(on - $enable))

    * with EN high S and R must lie within 10 mV of channel k's two levels at both
    * points, and with EN low move less than 10 mV when every input moves 30 mV
    if $enable = 1
      let miss_s = vecmax(abs(v(s) - v(drive_shs$k)))
      let miss_r = vecmax(abs(v(r) - v(drive_outr$k)))
    else
      let miss_s = abs(v(s)[1] - v(s)[0])
      let miss_r = abs(v(r)[1] - v(r)[0])
    end
    let s_level = v(s)[0]
    let r_level = v(r)[0]
    echo "en $enable sel $k: s $&s_level r $&r_level, off by $&miss_s and $&miss_r V"
    if points = 2 & code_error < 0.01 & miss_s < 0.01 & miss_r < 0.01
      let right = $right + 1
      set right = $&right
    end
  end
end

let errors = 16 - $right
echo "select_errors = $&errors"
.endc
.end
