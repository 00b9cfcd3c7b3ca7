Initial gate charge of the benches
==================================

The benches first started both gates at 0.45 V with the followers parked at VDD, a charge that no earlier calibration could leave. At the first EN the bootstrap carried each gate to -0.3 V, outside the follower window, and the loop railed until the reset (wake bench at tt, probes on the gates, run in ngspice with the kit's combined library). The gates now start at VDD/2, near the level that an earlier calibration leaves them at in sleep, and the same run keeps them at 0.26 V or more.
