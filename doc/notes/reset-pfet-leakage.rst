Reset pfet leakage at high supply
=================================

The stability bench stopped at ss, 0 C and 1.98 V, a crossing run outside the configuration (signoff sim of the stability bench with temp 0 and vdd 1.98 at ss). With the gates 0.16 V below VRST the four trimming passes left the sensing gate 8.5 mV from its set point. Each pass moved the gate only about 40 % of its error, because a current of about 0.2 pA pulled the gate up against the 1e12 ohm path. The trimming now runs up to ten passes, and the same crossing prints 73.4 deg for the op-amp and 59.4 deg for the followers.

The current came from the off reset pfet, whose gate was at VDD and whose well is at VDD, so it grew with VDD - V_FG and hardly with temperature. A DC run of the first reset gate alone with VRST at 0.48 V (ngspice with the kit's combined library) gave the current into the gate below.

====================== ======== ======== ======== ========
Gate voltage           0.3 V    0.5 V    0.7 V    0.9 V
====================== ======== ======== ======== ========
ss, 0 C, 1.98 V        240 fA   45 fA    5.3 fA   0.3 fA
ss, 0 C, 1.62 V        8.5 fA   0.6 fA   0.01 fA  0
tt, 37 C, 1.8 V        42 fA    5.1 fA   0.2 fA   -0.1 fA
ff, 70 C, 1.98 V       150 fA   28 fA    3.2 fA   0.1 fA
====================== ======== ======== ======== ========

Awake it is harmless, since 240 fA over a 50 us wake moves a gate by 0.06 mV. In sleep the gates sit at 0.6 to 0.9 V, and copies of the drift bench that read both gates at the two wakes (ngspice with the kit's combined library) showed the common mode of the held gates rising by 15.4 mV per 1 s sleep at ss, 0 C and 1.98 V, 9.4 mV at tt, 0 C and 1.98 V, and 4.1 mV at tt, 37 C and 1.98 V. The junction balance of the reset gate, tuned at ff and 70 C, does not cancel it.

The leakage is gate-induced drain leakage of the off pfet. With the pfet alone at ss, 0 C and 1.98 V and its drain at 0.5 V, it gives 45 fA with the gate at VDD, 0.24 fA with the gate at 1.5 V and 0.015 fA below 1.0 V. The pfet does not conduct at a VRST near 0.5 V anyway, so its gate need not rise to VDD in hold. The reset gate's own inverter now pulls RSTB up to VRST through a long nfet diode (M3, 0.42/8 um) instead of a pfet to VDD. The off pfet's gate then sits within the pH span of its drain, and the pfet is 8 um long so that its channel leaks little across the few tens of millivolts between the gates and the keeper. The port list and the device count of the reset gate are unchanged.

The same copies of the drift bench then give the common-mode change per 1 s sleep below, and the drift row prints 0.13, 0.07 and 0.19 mV at tt, ss and ff (signoff sim of the drift bench).

============================ ================== ==================
Case                         before, mV per s   after, mV per s
============================ ================== ==================
ss, 0 C, 1.98 V              15.4               0.07
tt, 0 C, 1.98 V              9.4                0.05
ss, 0 C, 1.62 V              0.56               0.10
tt, 37 C, 1.8 V              0.24               -0.54
ss, 70 C, 1.62 V             -0.42              -0.43
ff, 70 C, 1.98 V             0.77               -0.64
============================ ================== ==================

At 37 C and above the remaining loss is the junction balance and the reset devices' own leakage, about 0.1 fA per gate, which is of the order of the sensor's own leakage.

With the gate-level shield drive the gates sleep up to 0.13 V above the keeper at ss, and the inverter became M3 of 0.42/4 um against M4 of 0.42/8 um, so that RSTB slept closer to VRST (hold leakage note). A pull-up to VRST still leaves the pfet's gate below a held gate that sleeps above VRST, and the gate is now held one pfet diode above a copy of the keeper's level (the note on the reset pfet's gate held below the held gate).
