phr_channel noise: output noise referred to the surface, 0.1 Hz to 1 kHz, awake after reset
.include $ROOT/spice/phr_channel.spice
.include $ROOT/benches/fixture.spice
vsupply vdd 0 {vdd}

* the sensor's leakage path is opened so that the stated gate paths below set the operating point
.model sensor phr_isfet r_leak=1e30 i_leak=0

* Noiseless 1e14 ohm paths from each gate to its reset level, for .op and .noise only. The off
* reset gates leak a few aA to fA, which on 1e16 ohm or more holds the gates far off their
* reset level. The path's pole with the gate, below 0.01 Hz, lies a decade under the band.
rholds fgs xdut.vrst 1e14 noisy=0
rholdr xdut.xpair.fgr xdut.vrst 1e14 noisy=0

* klu breaks .noise; gmin and abstol as in the hold benches, so that only the stated paths hold the gates
.options sparse gmin=1e-18 abstol=1e-16 itl1=1000

ven en_drive 0 {vdd}
vrst rst_drive 0 0
iiref vdd iref 1u
velectrode electrode 0 0.9
vph ph 0 dc 7 ac 1

.control
set num_threads=1
ac dec 1 10 10
let output_per_surface = mag(v(vout)) / mag(v(psi))
set output_per_surface = $&output_per_surface
noise v(vout) vph dec 20 0.1 1k

* spectrum at the surface, for the datasheet
setplot noise1
let surface_density = onoise_spectrum / $output_per_surface
wrdata noise_spectrum.txt surface_density
setplot noise2

* the gain is flat over the band, so the output noise is referred through its 10 hz value
let surface_noise = 1e6 * onoise_total / $output_per_surface
echo "noise_uv = $&surface_noise"
let output_noise = 1e6 * onoise_total
echo "output_noise_uv = $&output_noise"
.endc
.end
