Closing the temperature and supply crossing
===========================================

After the held-gate change the crossing bench missed at every corner. A calibration at one end of 0 to 70 C and 1.62 to 1.98 V and a read at the other moved both follower outputs by 1.54 times the change of V_SG of M1, because the met1 shield (74.5 fF) and its dummy were bootstrapped to the follower outputs along with M1's own 44 fF. Three attempts followed the order of the plan. Each was run with ``signoff sim signoff/phr_channel.toml crossing --corner tt,ss,ff -j 2 --samples 0`` on the schematics with the attempt's change applied. Attempts 1 and 2 were applied to the generated netlists of a copy of the project and are not in the schematics.

The figures are the worst over the bench's cases (hot to cold, cold to hot at 1.98 and at 1.62 V, and at ss the same with the 35 mV loss of T_cal added). Before the attempts they were as below.

=========================== ======== ======== ========
Figure                      tt       ss       ff
=========================== ======== ======== ========
gain, V/V                   3.907    3.119    3.895
top margin, V               -0.013   -0.049   0.030
bottom margin, V            0.035    0.055    -0.058
gate floor, V               0.223    0.180    0.235
=========================== ======== ======== ========

Attempt 1, gate-level drive of the shield and dummy
---------------------------------------------------

Each follower gets a replica of M1 at M1's current density (M20, pfet_01v8 7.25/0.18 um at 0.5 uA, source and well on the output, gate and drain on the new node SHD), a sink from the follower's own nfet mirror (M21, 8/16 um as M10) and a switch that parks SHD at VDD in sleep (M22, 2/0.5 um as M11). The sensor's shield is driven from SHD of the sensing follower, and the reference dummy and its substrate load from DR, the same node of the reference follower. SHD sits one V_SG below the output, at the gate's own level, so the shield's charge no longer changes with V_SG and only M1's 44 fF carries it.

The output moved 58 mV less in the hot-to-cold read at ss (1.347 V against 1.404 V at pH 7), but the top of the sensing follower's window fell by 48 mV (1.457 V against 1.505 V), because the replica's 0.5 uA came out of the shunt's share of the top source. The top source M6 was then widened from 16 to 18 um, which returns the shunt its current.

=========================== ============ ============ ============
Figure                      tt           ss           ff
=========================== ============ ============ ============
gain, V/V, M6 16 um         3.898        3.591        3.882
top margin, V, M6 16 um     -0.009       -0.053       0.031
bottom margin, V, M6 16 um  0.109        0.150        0.015
gain, V/V, M6 18 um         3.902        3.908        3.890
top margin, V, M6 18 um     0.034        -0.022       0.080
bottom margin, V, M6 18 um  0.092        0.144        -0.006
=========================== ============ ============ ============

The drive takes about 60 mV off both ends of the excursion. With M6 at 16 um the top misses at ss and tt, and with M6 at 18 um the top misses at ss and the bottom at ff, because more of the wider source's current must pass the shunt at the bottom of the window.

Attempt 2, a wider window with the shield bootstrapped
------------------------------------------------------

Without the gate-level drive the follower's window was widened at both ends. The shunt M3 went from 8 to 32 um (less gate drive at the bottom of the window) and the level shifter M4 from 12 to 24 um (a smaller V_SD of M1). Alone these moved the bottom at ff from -0.058 to 0.039 V, and left the top at ss at -0.048 V with a gain of 3.11 V/V. A top source widened to 24 um raised the top at ss to -0.017 V but took the bottom at ff to -0.031 V, so the window itself gives room at one end only by taking it from the other.

The temperature slope of VRST was the remaining lever. VRST rises by about 0.7 mV/K, so a calibration at 70 C holds the gates higher than one at 0 C, which is the wrong way for both reads. A block run of the bias (ngspice with the kit's combined library, 0 to 70 C) showed that the nfet stack sets the slope. The replica of VRST narrowed from 5.8 to 1.45 um, four times M1's density, lowered VRST by 46 mV but its slope only from 0.7 to 0.9 mV/K to 0.6 to 0.7 mV/K over the corners. Wider stack diodes (48/1 and 48/4 um) flattened it to 0.3 to 0.5 mV/K but lowered VRST by 128 mV, below what the gate floor allows. A VRST flat in temperature would give back about 25 mV at each end, about what the top lacks at ss below, but two nfet diodes cannot give that slope at the level the window needs.

With M3 at 32 um, M4 at 24 um and the VRST replica at 1.45 um:

=========================== ======== ======== ========
Figure                      tt       ss       ff
=========================== ======== ======== ========
gain, V/V                   3.909    3.913    3.897
top margin, V               0.027    -0.024   0.058
bottom margin, V            0.072    0.067    0.009
gate floor, V               0.181    0.131    0.206
=========================== ======== ======== ========

The top still misses at ss, and the lower VRST takes the crossing's gate floor at ss to 0.13 V, below the 0.2 V that the window allows for the gate (the channel bench was not run with this change).

Attempt 3, gate-level drive with the wider window
-------------------------------------------------

Attempt 3 combines the gate-level drive of attempt 1 with the wider window of attempt 2, without touching VRST's awake level: M20, M21 and M22 as above, M6 at 24 um (6 uA), M3 at 32 um and M4 at 24 um. It closed the crossing at every corner, but the hold broke. In sleep SHD steps from the gate's level to VDD, not from the output's, so each gate rises by a further 74.5 fF over its total capacitance times V_SG, about 0.15 to 0.2 V. The gates then slept 125 to 205 mV above the keeper's VRST instead of 8 to 25 mV (channel bench, reset_vds_sleep_mv), the off reset pfet's channel leaked about 2 fA at 70 C, T_cal fell to 2.8 to 3.8 s at 70 C and the drift row read 3.1 mV at ff (hold and drift benches at tt, ss and ff).

The keeper now lifts VRST to the new sleep level. Its pfet diodes MKP1 and MKP2 are 32/0.5 um instead of 4/0.5 um and its nfet diodes MKN1 and MKN2 0.42/8 um instead of 0.42/2 um. The reset gate's inverter keeps the off pfet's gate close to VRST in sleep, so that a gate left some tens of millivolts above the keeper does not turn the pfet on: the pull-up M3 is 0.42/4 um instead of 0.42/8 um and the pull-down M4 0.42/8 um instead of 0.42/0.5 um.

With these changes the crossing holds at every corner:

=========================== ======== ======== ========
Figure                      tt       ss       ff
=========================== ======== ======== ========
gain, V/V                   3.906    3.910    3.897
top margin, V               0.091    0.021    0.134
bottom margin, V            0.130    0.175    0.038
op-amp pair margin, V       0.271    0.160    0.369
gate floor, V               0.275    0.263    0.285
control, mV                 0.026    0.186    0.001
shift of V_S - V_R, mV      -0.007   4.458    -5.461
=========================== ======== ======== ========

Every other row holds at tt, ss and ff after the last change (signoff sim of each row's bench at tt, ss and ff, samples 0), with T_cal at ff and 70 C of 59.8 to 78.4 s, so this is the design in the schematics. The change of V_S - V_R across the crossing is up to 5.5 mV, against 4.7 mV before, and the error budget carries it. The follower now draws 6 uA from its top source instead of 4 uA, and the active current is 30.9 uA at ff against 26.7 uA before. The new devices, nets and sizes are those above, and the drawn core must add M20 to M22 to each follower and route SHD to the sensor's shield and DR to the dummy.
