Noise contributions
===================

After the follower device was cut to the specification's 44 fF gate, the noise bench printed 48.1, 44.7 and 50.8 uV at tt, ss and ff (signoff sim of the noise bench). Flicker noise of the 1 uA sinks in the bias (MNS and MNR, 5/4 um) made 30 % of the power, after the follower devices themselves. The sinks and the devices that share their gate are now 10/8 um, four times the area at the same W/L, and the bench prints 40.3, 37.6 and 42.5 uV.

The device contributions at 1 Hz to 1 kHz of the final bench at tt (a copy of the deck with a noise summary per device, ngspice with the kit's combined library) are below, as shares of the output noise power. ss and ff give the same order within 1 %.

============================================== ===========
Device                                         Share
============================================== ===========
follower device M1, each follower              26 %
follower mirror diode M8, each follower        6.3 %
op-amp input pair, each device                 5.5 %
bias sinks MNS and MNR, each                   4.8 %
follower current sink M9, each follower        1.7 %
follower mirror source M7, each follower       1.3 %
============================================== ===========

M1 alone is more than half of the power. Its gate is the specification's 44 fF, below the noise optimum, so the remaining margin under 50 uV comes from the bias branch. The next step, if margin is needed, is a longer M8 and M9 pair or source degeneration with res_high_po in the follower's nfet mirror, which changes the drawn core.
