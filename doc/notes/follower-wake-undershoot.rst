Follower wake undershoot with the small gate
============================================

With M1 cut to 29/0.18 um and the shield on met1, the held gate dipped 0.29 V below its settled level during an ordinary wake at ff (channel bench at ff, signoff sim, pH 10 wake: settled 0.707 V, minimum 0.419 V). In sleep the output is parked at VDD, and the follower's nfet mirror (NB) comes up about 4 us after EN because it carries the gate area of M8 and M9. Until then M1 conducts heavily and the cascode is off. When NB rises the cascode opens, M1's current charges X to about 1 V, and the shunt pulls the output 0.85 V below its final value before the loop recovers. The gate follows the output through the bootstrapped capacitance.

The shunt foot M18 sinks only what NB allows, so its width sets the shunt's peak current. It was 40 um and is now 12 um. In a copy of the channel bench at ff (ngspice with the kit's combined library) the dip fell to 0.088 V with W = 12 um and to 0.057 V with W = 6 um, while a narrower M3 or a different compensation capacitor changed it little. At 12 um the follower still sinks 2.8 uA beyond its standing current at ss before V_SG moves by 5 mV (DC sweep of the follower alone), and the stability bench prints a follower margin of 54.6 deg or more at tt, ss and ff. The channel bench now prints a lowest gate voltage of 0.34, 0.26 and 0.35 V at tt, ss and ff.
