Held common mode follows the follower's V_SG
============================================

The held charge fixes the gate only as long as V_SG of M1 stays what it was at calibration. Most of the gate capacitance (the shield or dummy, the gate of M1 and its route) is bootstrapped to the follower output, so when V_SG grows by a small amount the charge balance moves the gate up by C_bootstrapped / C_unbootstrapped times that amount, and the output by C_total / C_unbootstrapped times it. A copy of the wake bench at tt, run in ngspice with the kit's combined library, with the reference current raised from 1.0 to 1.3 uA after calibration moved V_SG by 15.3 mV, the gate by 43 mV and the follower output by 58 mV, a factor of 3.8.

Both gates move alike, so the difference and the gain hold, but the common mode leaves the follower and op-amp windows. V_SG of M1 at its bias (follower block run, gate at 0.45 V) is 0.604 V at tt, 70 C and 0.775 V at tt, 0 C. A calibration at 70 C and a wake at 0 C would raise both follower outputs by about 0.65 V, far past the top of the window at 1.62 V. The same factor of 3.8 multiplies every common-mode charge loss in sleep.

The bootstrapped capacitance is now cut. M1 has the specification's 44 fF gate (29/0.18 um), the sensing plate's shield is on met1 (74.5 fF to the plate), and the reference gate's dummy is a MIM capacitor of the same value. The same copy of the wake bench, with the reference current raised from 1.0 to 1.3 uA after calibration, moves V_SG by 17.1 mV, the gate by 9.2 mV and the follower output by 26.3 mV at tt, a factor of 1.54 (beta of 0.54), and the factor is 1.54 at ss and ff as well. V_SG of M1 still falls by about 2.4 mV/K, so a calibration and a read at opposite ends of 0 to 70 C still move both outputs by about 0.27 V. That did not fit the window at 1.62 V, and the shield and dummy are now driven at the gate's own level, so only M1's 44 fF carries the change (crossing-attempts note).

The shield and dummy are now driven at gate level from a replica of M1, so that only M1's own gate carries a change of V_SG, and the crossing bench holds at tt, ss and ff (crossing attempts note).
