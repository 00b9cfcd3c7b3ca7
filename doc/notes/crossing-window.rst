Follower window across a temperature and supply crossing
========================================================

The crossing bench calibrates at one end of 0 to 70 C and 1.62 to 1.98 V and reads at the other, with the surface at pH 4 and 10 and the electrode 50 mV above and below its calibration level. Each follower's window is taken in the read run itself, from a slow sweep of the electrode, as the output span over which the follower's incremental gain stays at 0.98 or more.

On the first cut (M1 of 100/0.25 um and a met4 shield, about 680 fF bootstrapped on each gate, VRST a fraction of VDD) no corner held the crossing. After a calibration at 70 C and 1.98 V, a read at 0 C and 1.62 V put both follower outputs above their windows (top margin -0.08 V at tt, ss and ff) and the channel gain fell to 0.07 to 0.09 V/V. After a calibration at 0 C and a read at 70 C both outputs fell below their windows (bottom margin -0.065 V, with the window then taken at a slope of 0.9) and the held gates went to -0.10 to -0.13 V, so the reset nfet's drain junction came near forward bias (crossing bench, signoff sim at tt, ss and ff, on the branch before the held-gate change).

With the held-gate change (44 fF M1, met1 shield and dummy, VRST referred to VSS, the op-amp's input pair on nfet_01v8_lvt) the gates stay at 0.18 V or more awake and the op-amp's input pair keeps 0.14 V or more of V_DS beyond saturation, but the sensing follower's window still binds at both ends (crossing bench, signoff sim at tt, ss and ff after the merge of the held-gate change):

============================================ ======== ======== ========
Figure                                       tt       ss       ff
============================================ ======== ======== ========
gain, worst case, V/V                        3.907    3.048    3.895
top margin, hot to cold, V                   -0.021   -0.036   0.011
top margin, hot to cold with +35 mV, V                -0.053
bottom margin, cold to hot, V                0.035    0.092    -0.054
bottom margin, cold to hot with -35 mV, V             0.057
============================================ ======== ======== ========

The top binds in the hot-to-cold read at 1.62 V, at pH 4 with the electrode 50 mV up, where the gain from the reads with the electrode up falls to 3.05 V/V at ss once the common-mode loss of T_cal is added. The bottom binds in the cold-to-hot read at 70 C, at pH 10 with the electrode 50 mV down, where the follower's slope rolls off below 0.98 about 0.13 to 0.17 V above the point where it stops following altogether. The reference follower, which carries no surface span, keeps 15 mV or more at the top and 48 mV or more at the bottom in the same reads.

The full crossing therefore needs about 55 mV more window at the top at ss and 1.62 V and about 55 mV more at the bottom at ff and 70 C, over a span that is now used end to end. A gate-level drive of the shield and dummy, together with a wider follower window, now closes the crossing at every corner. The crossing attempts note gives the three attempts and their figures.
