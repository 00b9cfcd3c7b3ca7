Sources of the held gates' loss in sleep
========================================

The hold bench showed the reference gate losing as much charge in sleep as the sensing gate, although the reference gate carries no sensor leakage, and a run with abstol lowered to 1e-18 gave the same figure. The loss was traced device by device in a DC deck outside the configuration. The deck holds the channel in sleep (EN and FG_RST low, bias, keeper, both followers, both reset gates, the reference capacitors and the sensor model) with each gate forced to the sleep level that the hold bench read 0.5 s into its 1 s sleep. Each device terminal on a gate reaches the gate through its own zero-volt source, and the reset devices' channel and drain junction currents are read from their BSIM4 instances. It was run with the header and netlist of each hold bench run (signoff sim of the hold bench at tt, ss and ff).

The currents below leave the gate, in fA, with the electrode at 0.6 V, before the gate-level shield drive and its keeper change.

===================== ============= ========== ========== ========== ======== ========= ===========
Case                  gate - VRST   n junction p junction p channel  sensor   sensing   reference
===================== ============= ========== ========== ========== ======== ========= ===========
tt, 37 C, 1.8 V       16 mV         2.16       -2.03      0.000      0.004    0.125     0.121
tt, 70 C, 1.8 V       13 mV         71.15      -71.05     0.011      0.008    0.114     0.106
ff, 37 C, 1.98 V      15 mV         2.16       -2.03      0.001      0.013    0.135     0.122
ff, 70 C, 1.98 V      8 mV          71.15      -71.05     0.012      0.017    0.125     0.125
===================== ============= ========== ========== ========== ======== ========= ===========

The reset nfet's channel carries less than 1e-8 fA, and M1's gate none, because the kit's pfet_01v8 model has no gate current. With the electrode at 1.2 V the sensor's term turns to -0.04 to -0.06 fA and partly cancels the rest on the sensing gate, which is why the sensing gate lost less there.

The loss is the residual of the reset gate's two drain junctions, 0.10 fA at 70 C and 0.13 fA at 37 C on each gate, the same at every process corner. Each junction current is about 700 times that residual at 70 C. The pfet drain was made 5.8 % larger than the nfet drain to cancel them at ff and 70 C, and the residual cannot be trimmed away by size. A device sweep of each drain on its own (the kit's tt models, 0, 37 and 70 C) shows that the pfet_01v8 drain junction has no area current at these biases and only a sidewall current, which rises about 35 times from 37 to 70 C, while the nfet drain's area and sidewall currents both rise about 33 times. A pfet drain 0.14 % larger would null the residual at 70 C, a step of about 2 nm on its perimeter, which layout cannot hold and which leaves the 37 C residual as it is. One 6.4 % larger would null it at 37 C and leave 4.4 fA into the gate at 70 C. The reset gate's sizes therefore stay as they are for the junctions. The sensor's share is the specification's leakage and is carried by the error budget.

The gate-level drive of the shield (see the crossing note) raised each gate's sleep level by 0.15 to 0.2 V, and with it the reset pfet's channel leakage to about 2 fA at 70 C. The keeper's wider pfet diodes and the reset gate's longer inverter pull-down bring it back under the junction residual. With the design as it stands the deck gives the currents below.

===================== ============= ========== ========== ========== ======== ========= ===========
Case                  gate - VRST   n junction p junction p channel  sensor   sensing   reference
===================== ============= ========== ========== ========== ======== ========= ===========
tt, 37 C, 1.8 V       62 mV         2.16       -2.03      0.002      0.018    0.141     0.123
tt, 70 C, 1.8 V       19 mV         71.15      -71.05     0.013      0.020    0.129     0.109
ss, 70 C, 1.62 V      47 mV         71.15      -71.05     0.033      0.013    0.142     0.129
ff, 37 C, 1.98 V      41 mV         2.16       -2.03      0.001      0.026    0.148     0.123
ff, 70 C, 1.98 V      -7 mV         71.15      -71.05     0.005      0.028    0.119     0.094
===================== ============= ========== ========== ========== ======== ========= ===========

The hold bench (signoff sim of the hold bench at tt, ss and ff, samples 0) gives T_cal at ff and 70 C as below, with the interval at 37 C at ff beside it.

=============================== ============== ==============
Figure, ff                      before         after
=============================== ============== ==============
T_cal at 70 C, electrode 0.6 V  49.1 s         59.8 s
T_cal at 70 C, electrode 1.2 V  61.0 s         78.4 s
interval at 37 C, 0.6 V         46.1 s         48.7 s
interval at 37 C, 1.2 V         64.9 s         60.6 s
=============================== ============== ==============

An interval of about a minute remains a design failure for an implant. It is set by the reset gate's junction residual, and a cure needs a reset switch whose leakage on the gate does not rest on two junctions of opposite type, not a change of sizes.
