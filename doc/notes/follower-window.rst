Follower window of the 44 fF device
===================================

M1 with the specification's 44 fF gate runs at five times the current density of the 100 um device of the first cut. At 21/0.25 um its V_SG at 2 uA was 0.893 V at ss and 0 C, 90 mV above the 100/0.25 um device (DC sweep of the device alone, V_SD 0.3 V, well at source). With the gate floor of 0.2 V that put the lowest follower output at 1.09 V at ss, 0 C, leaving 0.41 V of window below 1.50 V at 1.62 V. M1 is now 29/0.18 um, still 5.2 um2 and 44 fF, whose V_SG is 0.800 V in the same sweep and 0.804 V in the channel. The shunt M3 is 8 um wide instead of 4 um, for less gate drive at the bottom of the window, and the level shifter M4 is 12 um wide instead of 4 um, which cuts V_SD of M1 from about 0.30 to 0.25 V.

The follower's own window below is where its output follows the gate with a slope of 0.98 or more, from a DC sweep of both gates in the whole channel (ngspice with the kit's combined library). The usable window is narrower, because the held gate must stay above 0.2 V.

============================ ======= ============== ================ ================
Case                         VRST    V_SG of M1     output window    gate window
============================ ======= ============== ================ ================
ss, 0 C, 1.62 V              0.480   0.804          0.88 to 1.50     0.07 to 0.70
ss, 70 C, 1.62 V             0.534   0.631          0.77 to 1.50     0.14 to 0.87
tt, 37 C, 1.62 V             0.517   0.668          0.82 to 1.50     0.15 to 0.83
tt, 37 C, 1.8 V              0.519   0.668          0.82 to 1.66     0.15 to 0.99
ff, 0 C, 1.62 V              0.503   0.708          0.89 to 1.50     0.18 to 0.79
ff, 70 C, 1.62 V             0.554   0.533          0.83 to 1.49     0.30 to 0.96
============================ ======= ============== ================ ================

At ss, 0 C and 1.62 V the usable gate window is therefore 0.20 to 0.70 V, the output 1.00 to 1.50 V, and a calibration leaves the output at 1.28 V. The op-amp's input range reaches 0.70 V there, which through the array corresponds to a follower output of 0.67 V, so it does not narrow the window. Above the calibration point the window holds the pH 4 end at 70 C (0.13 V), the reference electrode (0.05 V) and the hold share (0.035 V) with 0.005 V to spare. Below it the gate floor leaves 0.28 V, of which the pH 10 end and the electrode take 0.18 V and the wake dip 0.05 V.

The table is for those sizes. For the temperature crossing the shunt is now 32 um wide, the level shifter 24 um and the top source M6 24 um, and the follower drives the shield through a replica of M1 (crossing attempts note).
