VRST referred to VSS
====================

VRST was a divider tap at 10/13 of VDD less the V_SG of a replica. It is now VSS-referred: a stack of two nfet diodes (MDL 6/4 um and MDU 24/1 um at 0.6 uA) sets MID, and the replica of M1 (5.8/0.18 um at 0.4 uA, M1's density, well at source) drops VRST below it. The replica makes VRST fall where V_SG is large, and the nfet stack's own fall with temperature cancels about half of the replica's, so VRST rises by about 0.7 mV/K instead of the 2.4 mV/K of V_SG. A block run of the bias (ngspice with the kit's combined library) gives 0.481 V at ss, 0 C, 0.518 V at tt, 37 C and 0.555 V at ff, 70 C, and moves less than 4 mV between 1.62 and 1.98 V.

Half-tracking was chosen because the window at 1.62 V is set by absolute edges. The gate floor of 0.2 V less the pH span and the wake dip bounds VRST from below, and the top of the follower output less V_SG bounds it from above, so the best VRST moves by half of V_SG. At ff and 70 C the wake dip needs VRST of 0.5 V or more, and at ss and 0 C the output top needs 0.49 V or less. A VRST flat in temperature at the ss, 0 C level would leave the ff, 70 C wake without room for the reference-electrode and hold shares above the floor, and one that tracks V_SG fully would narrow the crossing.

The first version of the stack was starved. The pfet source gave 0.59 uA, the replica's sink took 0.58 uA, and the stack got the 10 nA between them, so VRST came out at 0.28 V at tt (sleep bench at tt, signoff sim). The source is now a copy of the op-amp's 1 uA source and the sink 0.4 uA with the same finger width as the other sinks, so the stack's 0.6 uA no longer depends on the difference of two near currents.

In sleep the source, the sink and the stack are switched off and MID floats, and the passive keeper holds VRST near the gates' sleep level. With the gate-level shield drive the gates sleep higher than before, and the keeper's pfet diodes are 32/0.5 um and its nfet diodes 0.42/8 um. It holds VRST at 0.82, 0.65 and 0.98 V at tt, ss and ff, and the held gates sleep 62 mV and 129 mV above it at tt and ss and 7 mV below it at ff, at pH 7 (channel bench at tt, ss and ff, vrst_sleep_v and reset_vds_sleep_mv).
