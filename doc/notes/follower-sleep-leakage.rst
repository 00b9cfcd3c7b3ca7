Follower sleep leakage
======================

The first follower drew 153 nA in sleep at ff, 70 C and 1.98 V, three times its share of the power-down budget (a per-block transient with EN low). Two low-threshold devices carried it. The shunt nfet_01v8_lvt (M3) sat at V_GS = 0 with the parked output at VDD across it, and the cascode pfet_01v8_lvt (M2) sat at V_SG = 0 between D1, which M1 pulls to VDD, and X, which the sleep switch pulled to VSS.

The shunt now has a regular-threshold foot switch (M18, gate EN) and X is parked at VDD instead of VSS (M15 is a pfet), so M2 has no V_SD in sleep. The same run gives 43 pA per follower, and the awake operating point is unchanged (output 1.132 V at a 0.45 V gate, tt, 37 C).
