* sensors, electrode, reference current and adc load around phr_channel8
xdut vdd 0 iref en enp0 enp1 enp2 enp3 enp4 enp5 enp6 enp7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 sel0 sel1 sel2
+ fgs0 fgs1 fgs2 fgs3 fgs4 fgs5 fgs6 fgs7 shd0 shd1 shd2 shd3 shd4 shd5 shd6 shd7 refe vout phr_channel8

nsensor0 refe fgs0 shd0 ph0 psi0 sensor
nsensor1 refe fgs1 shd1 ph1 psi1 sensor
nsensor2 refe fgs2 shd2 ph2 psi2 sensor
nsensor3 refe fgs3 shd3 ph3 psi3 sensor
nsensor4 refe fgs4 shd4 ph4 psi4 sensor
nsensor5 refe fgs5 shd5 ph5 psi5 sensor
nsensor6 refe fgs6 shd6 ph6 psi6 sensor
nsensor7 refe fgs7 shd7 ph7 psi7 sensor

* sequencer outputs through their drive resistance
ren en_drive en 1k
renp0 enp_drive0 enp0 1k
renp1 enp_drive1 enp1 1k
renp2 enp_drive2 enp2 1k
renp3 enp_drive3 enp3 1k
renp4 enp_drive4 enp4 1k
renp5 enp_drive5 enp5 1k
renp6 enp_drive6 enp6 1k
renp7 enp_drive7 enp7 1k
rrst0 rst_drive0 rst0 1k
rrst1 rst_drive1 rst1 1k
rrst2 rst_drive2 rst2 1k
rrst3 rst_drive3 rst3 1k
rrst4 rst_drive4 rst4 1k
rrst5 rst_drive5 rst5 1k
rrst6 rst_drive6 rst6 1k
rrst7 rst_drive7 rst7 1k
rsel0 sel_drive0 sel0 1k
rsel1 sel_drive1 sel1 1k
rsel2 sel_drive2 sel2 1k

* reference electrode and its source resistance
relectrode electrode refe 10k

* bench reference current, enabled with en
rref iref 0 1g

* adc sampling capacitor
cadc vout 0 2p
