phr_isfet: surface potential against ph at 0, 37 and 70 C, and the plate coupling
vrefe refe 0 pwl(0 0.9 10u 0.9 10.1u 0.91)
vph ph 0 pwl(0 7 20u 7 20.1u 6)

* one plate over a grounded met1 shield, one whose shield follows its own gate
nground refe fga 0 ph psi sensor
ntied refe fgb shb ph psib sensor
eshield shb 0 fgb 0 1

* a third plate held at ground, its shield driven for the capacitance figures
nheld refe fgc shc ph psic sensor
vheld fgc 0 0
vshield shc 0 dc 0 ac 1
.model sensor phr_isfet

.control
set num_threads=1
* relative to the project root, where make isfet runs the deck
pre_osdi build/osdi/phr_isfet.osdi
let failed = 0
set per_ph = c_mv_ph
set celsius = c
set psi_unit = c_mv

* surface potential from ph 4 to 10
foreach tc 0 37 70
  option temp=$tc
  dc vph 4 10 1
  if length(v(psi)) = 7
    let sensitivity = 1e3 * (v(psi)[0] - v(psi)[6]) / 6
    let alpha = 1e-3 * sensitivity / (ln(10) * 8.617333262e-5 * ($tc + 273.15))
    echo "sensitivity_$tc$per_ph = $&sensitivity"
    echo "alpha_$tc$celsius = $&alpha"
    let psi_ph7 = 1e3 * v(psi)[3]
    echo "psi_ph7_$tc$psi_unit = $&psi_ph7"
    let line = v(psi)[0] + (v(psi)[6] - v(psi)[0]) * (v(ph) - 4) / 6
    let deviation = 1e3 * vecmax(abs(v(psi) - line))
    echo "nonlinearity_$tc$psi_unit = $&deviation"
  else
    echo "sensitivity_$tc$per_ph = failed"
    let failed = 1
  end
  destroy all
end

* electrode step of 10 mV, then a surface step of one ph, with the plate loaded only by the model
option temp=37
tran 0.1u 30u
let t_base = 9u
let t_refe = 19u
let t_surface = 29u
foreach name refe_base refe_step fga_base fga_refe fga_surface fgb_base fgb_refe fgb_surface psi_refe psi_surface
  let $name = 1e99
end
meas tran refe_base find v(refe) at=$&t_base
meas tran refe_step find v(refe) at=$&t_refe
meas tran fga_base find v(fga) at=$&t_base
meas tran fga_refe find v(fga) at=$&t_refe
meas tran fga_surface find v(fga) at=$&t_surface
meas tran fgb_base find v(fgb) at=$&t_base
meas tran fgb_refe find v(fgb) at=$&t_refe
meas tran fgb_surface find v(fgb) at=$&t_surface
meas tran psi_refe find v(psi) at=$&t_refe
meas tran psi_surface find v(psi) at=$&t_surface
let largest = abs(fga_base) + abs(fga_refe) + abs(fga_surface) + abs(fgb_base) + abs(fgb_refe) + abs(fgb_surface)
if largest < 1e98 and refe_step - refe_base > 9e-3 and refe_step - refe_base < 11e-3 and psi_surface - psi_refe > 1e-2
  let coupling_ground = (fga_refe - fga_base) / (refe_step - refe_base)
  let coupling_tied = (fgb_refe - fgb_base) / (refe_step - refe_base)
  let surface_ground = (fga_surface - fga_refe) / (psi_surface - psi_refe)
  let surface_tied = (fgb_surface - fgb_refe) / (psi_surface - psi_refe)
  echo "refe_coupling_shield_ground = $&coupling_ground"
  echo "refe_coupling_shield_tied = $&coupling_tied"
  echo "surface_coupling_shield_ground = $&surface_ground"
  echo "surface_coupling_shield_tied = $&surface_tied"
else
  echo "refe_coupling_shield_ground = failed"
  let failed = 1
end

* shield capacitance to the plate and in all, from the currents of a 1 MHz drive on the shield
destroy all
ac lin 1 1meg 1meg
let plate_current = mag(i(vheld))
let shield_current = mag(i(vshield))
if length(plate_current) = 1 and plate_current > 0 and shield_current > plate_current
  let c_plate = 1e15 * plate_current / (2 * pi * 1e6)
  let c_shield = 1e15 * shield_current / (2 * pi * 1e6)
  echo "shield_to_plate_ff = $&c_plate"
  echo "shield_total_ff = $&c_shield"
else
  echo "shield_to_plate_ff = failed"
  let failed = 1
end

if failed > 0
  quit 1
end
quit 0
.endc
.end
