Follower window across a temperature and supply crossing
========================================================

The crossing bench calibrates at one end of 0 to 70 C and 1.62 to 1.98 V and reads at the other, with the surface at pH 4 and 10 and the electrode 50 mV above and below its calibration level. Each follower's window is taken in the read run itself, from a slow sweep of the electrode, as the output span over which the follower's incremental gain stays at 0.98 or more.

On the first cut (M1 of 100/0.25 um and a met4 shield, about 680 fF bootstrapped on each gate, VRST a fraction of VDD) no corner held the crossing. After a calibration at 70 C and 1.98 V, a read at 0 C and 1.62 V put both follower outputs above their windows (top margin -0.08 V at tt, ss and ff) and the channel gain fell to 0.07 to 0.09 V/V. After a calibration at 0 C and a read at 70 C both outputs fell below their windows (bottom margin -0.065 V) and the held gates went to -0.10 to -0.13 V, so the reset nfet's drain junction came near forward bias (crossing bench, signoff sim at tt, ss and ff, on the branch before the held-gate change).

With the held-gate change (44 fF M1, met1 shield and dummy, VRST referred to VSS, the op-amp's input pair on nfet_01v8_lvt) the fast corner holds every row: gain 3.895 V/V, top margin 11 mV, bottom margin 0.15 V, gate floor 0.24 V. The top of the sensing follower's window still binds in the hot-to-cold read at 1.62 V, at pH 4 with the electrode 50 mV up. It misses by 21 mV at tt and by 36 mV at ss, and by 48 mV at ss once the common-mode loss of T_cal (+35 mV awake) is added, where the gain from the reads with the electrode up falls to 3.05 V/V. The reference follower, which carries no surface span, keeps 15 to 114 mV in the same reads. The bottom holds with 0.15 V or more and the gates stay at 0.18 V or more (crossing bench, signoff sim at tt, ss and ff after the merge of the held-gate change).

About 50 mV more room at the top of the window at 1.62 V closes the crossing at ss. The plan's next step, a gate-level drive of the shield and dummy, takes the bootstrapped part of ΔV_SG out of the held level. A lower VRST at the slow corner moves the whole excursion down, and the bottom has 0.19 V to give at ss. The case stands as unmet until one of them lands.
