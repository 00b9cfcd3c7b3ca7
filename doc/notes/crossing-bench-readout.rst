Crossing bench readout
======================

The first cut of the crossing bench printed every node voltage with echo, which gives six significant digits. The control difference then came out as 0.02 mV and the crossing shift in steps of 10 uV (crossing bench at tt). The decks now print each measured vector with numdgt set to 10. ngspice keeps its measurements to seven digits, so the figures resolve 1 uV.

The sweep that finds each follower's window first ran the electrode from 0.8 V above its level to 0.9 V below. At tt the window of the hot-to-cold read ran into the lower end of the sweep, and the bench reported the sweep's end as the window's edge. The sweep now runs from 2.0 V above to 1.6 V below, and a window that touches either end of its sweep fails the run instead of giving a margin. The upper end was raised from 1.4 V after the reference follower of the cold-to-hot read at ff still followed at the top of the sweep (crossing bench at ff).

The constant-current threshold of the op-amp's input devices uses a copy of each device fed 100 nA times W/L. W/L was first taken as an integer quotient, 2 in place of 2.5 for the 10/4 um pair, which its test case showed. It is now a real quotient.
