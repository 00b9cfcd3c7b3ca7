* sensor, electrode, reference current and adc load around phr_channel
xdut vdd 0 iref en fg_rst fgs shs shd refe vout phr_channel

nsensor refe fgs shd ph psi sensor

* sequencer outputs through their drive resistance
ren en_drive en 1k
rrst rst_drive fg_rst 1k

* reference electrode and its source resistance
relectrode electrode refe 10k

* bench reference current, enabled with en
rref iref 0 1g

* adc sampling capacitor
cadc vout 0 2p
