Reset pfet leakage at high supply and low gate level
====================================================

The stability bench stopped at ss, 0 C and 1.98 V, a crossing run outside the configuration (signoff sim of the stability bench with temp 0 and vdd 1.98 at ss). With the gates 0.16 V below VRST the four trimming passes left the sensing gate 8.5 mV from its set point. Each pass moved the gate only about 40 % of its error, because a current of about 0.2 pA pulled the gate up against the 1e12 ohm path. The trimming now runs up to ten passes, and the same crossing prints 73.4 deg for the op-amp and 59.4 deg for the followers.

The current comes from the off reset pfet, whose gate is at VDD and whose well is at VDD, so it grows with VDD - V_FG and hardly with temperature. A DC run of the reset gate alone with VRST at 0.48 V (ngspice with the kit's combined library) gives the current into the gate below.

====================== ======== ======== ======== ========
Gate voltage           0.3 V    0.5 V    0.7 V    0.9 V
====================== ======== ======== ======== ========
ss, 0 C, 1.98 V        240 fA   45 fA    5.3 fA   0.3 fA
ss, 0 C, 1.62 V        8.5 fA   0.6 fA   0.01 fA  0
tt, 37 C, 1.8 V        42 fA    5.1 fA   0.2 fA   -0.1 fA
ff, 70 C, 1.98 V       150 fA   28 fA    3.2 fA   0.1 fA
====================== ======== ======== ======== ========

Awake it is harmless, since 240 fA over a 50 us wake moves a gate by 0.06 mV. In sleep the gates sit at 0.6 to 0.9 V, where it is 0.3 to 5 fA per gate at 1.98 V and cold, and both gates lose it alike only while they sit at the same level. It is not cancelled by the junction balance of the reset gate, which was tuned at ff and 70 C, so at ss and high supply it may be the largest part of the common-mode loss over the calibration interval. A thick-oxide reset pfet or a lower gate drive in hold would remove most of it. Neither is in the design yet, and the hold bench must measure the loss at ss, 0 C and 1.98 V.
