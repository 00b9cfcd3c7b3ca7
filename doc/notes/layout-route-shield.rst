Shield of the gate routes
=========================

When the shield drive was drawn, the met1 plate under each gate track and the two tracks beside it were first tied to SHD and DR. These nodes bootstrap the route at the gate's own level, so the route adds nothing to the crossing term. The extracted FGS then had 22.5 fF to SHD, where the follower schematic estimates 10 fF from gate to output. In sleep SHD rises from the gate's level to VDD, one V_SG further than the output, so the route lifted each gate further in sleep. In the crossing bench's calibration at 0 C and 1.62 V (ss), the gate stepped 0.361 V into sleep while the output stepped 0.347 V, against 0.310 V on the schematics. The crossing and hold scripts take the gate's step as a share of the output's, and both stopped at ss with a bootstrap ratio of 1.04, outside 0 to 1. At ff the gates slept 30 to 60 mV higher than on the schematics, and T_cal at 70 C fell from 70.0 s to 19.9 s.

The figures below come from ``signoff sim signoff/phr_channel.toml crossing --corner ss -j 2 --samples 0`` and ``signoff sim signoff/phr_channel.toml hold --corner ff -j 2`` on each layout, and with ``--schematic`` for the last line. T_cal is at 70 C with the electrode at 0.6 V.

====================================  ==============  ==============  =============  ==========
Route shield                          FGS to shield   gate sleep      top margin,    T_cal, ff
                                                      step, ss        crossing, ss
====================================  ==============  ==============  =============  ==========
plate and tracks on SHD               22.5 fF         0.361 V         no value       19.9 s
plate and tracks on SHS               25.5 fF         0.309 V         18.0 mV        26.3 s
tracks on SHS, tied at the ends       15.2 fF         0.307 V         27.5 mV        29.1 s
as above, one empty track each side   9.0 fF          0.305 V         28.5 mV        30.0 s
schematics (estimate)                 10 fF           0.310 V         29.5 mV        70.0 s
====================================  ==============  ==============  =============  ==========

The plate added about 10 fF of capacitance that steps in sleep and took only 1.2 fF off the substrate, so it was removed. The two tracks beside each gate track now stay on the follower output and are tied by met1 straps beyond the ends of the gate track. Empty tracks between the gate and its shield tracks brought the coupling to the schematic's estimate but put 1.4 fF more on the substrate, which lowered the crossing gain at ss from 3.728 to 3.696 V/V, and they were not kept.

T_cal at ff and 70 C stays near 30 s on every layout against 70 s on the schematics. With the empty tracks, the sensing gate slept 16.8 mV below VRST against 21.2 mV on the schematics, and its loss in 1 s of sleep was still 1.19 mV against 0.55 mV, so the gates' sleep level does not explain it. The cause is the reset pfet's drain perimeter. It extracts at 1.500 um, and the schematic gives it 1.5024 um to cancel the nfet drain's junction current at 70 C. The pfet's current follows its perimeter, so the drawn drain carries 0.16 % less of the 71 fA, and the residual on each gate is about twice the schematic's. A drain drawn 5 nm longer (1.510 um, ``signoff sim signoff/phr_channel.toml hold --corner ff -j 2``) reversed the loss at 70 C to a gain of 2.2 mV in 1 s and gave a T_cal of 17.2 s. On the 5 nm grid the perimeter moves in steps of 10 nm, so 1.500 um is kept. The residual's sensitivity is the one that the note on the sources of the held gates' loss gives.
