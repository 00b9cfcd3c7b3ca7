Follower sleep leakage
======================

The first follower drew 153 nA in sleep at ff, 70 C and 1.98 V, three times its share of the power-down budget (a per-block transient with EN low). Two low-threshold devices carried it. The shunt nfet_01v8_lvt (M3) sat at V_GS = 0 with the parked output at VDD across it, and the cascode pfet_01v8_lvt (M2) sat at V_SG = 0 between D1, which M1 pulls to VDD, and X, which the sleep switch pulled to VSS.

The first fix gave the shunt a regular-threshold foot switch and parked X at VDD, so M2 had no V_SD in sleep. It brought the follower to 43 pA in the same per-block transient, but it broke the wake (see the note on the follower wake transient). As the follower stands now, the foot switch M18 is driven from NB, X is parked at VSS, and an EN switch (M19) opens the cascode path in sleep, so M2 again has no V_SD. The same per-block transient (a deck outside the configuration, ff, 70 C, 1.98 V, current averaged from 1 to 2 ms) gives 62 pA per follower, and the sleep bench of the whole run gives 0.0058 uA for the whole channel at ff.
