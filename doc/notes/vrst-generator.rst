VRST generator
==============

The first VRST generator put the follower output at 1.325 V with its gate at VRST, above the planned 1.15 to 1.30 V, and its replica had L = 0.2 um where M1 has 0.25 um. Its self-biased keeper held two sleep levels, 1.27 V before the first wake and 0.65 V after one, and VRST went to -0.17 V at the EN edge. In block runs of the bias with a follower on it, the target level is now a switched divider of res_high_po_0p35 units, the replica is a pfet of W = 5 um and L = 0.25 um at M1's current density, and the keeper is a passive diode stack that is enabled only in sleep and needs no start-up circuit. The follower output then sits at 1.216 V at tt with its gate at VRST, and the keeper draws 5.6 nA at ff, 70 C and 1.98 V.

VRST now runs from 0.30 V at ss to 0.76 V at ff, outside the 0.40 to 0.50 V of the plan. V_SG of M1 itself spans 0.57 to 0.80 V over the corners, so a follower output held mid-window forces VRST to move as much.

The first keeper also stopped every run at ss. Its nfet of W = 0.42 um and L = 20 um falls in a bin of the kit's ss models whose Pclm is negative, which ngspice rejects as a fatal parameter error (channel bench at ss, run in ngspice with the kit's combined library). The passive keeper has no such device.
