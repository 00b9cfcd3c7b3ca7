* supply, sensor, electrode and adc load around phr_channel
vsupply vdd 0 {vdd}
xdut vdd 0 iref en fg_rst fgs shs refe vout phr_channel

.model sensor phr_isfet
nsensor refe fgs shs ph psi sensor

* drive impedances
ren en_drive en 1k
rrst rst_drive fg_rst 1k
relectrode electrode refe 10k
rref iref 0 1g

* adc sampling capacitor
cadc vout 0 2p
