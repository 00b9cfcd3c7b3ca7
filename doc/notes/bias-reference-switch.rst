Reference switch of the bias
============================

The reference current enters the bias through a series switch, MEN, so that IREF and the NCAS line are separate nets and the bench source is cut off from the gate lines in sleep. Drawn first as an nfet_01v8 of W = 1 um and L = 0.5 um, the switch could not pass 1 uA at ss, 0 C and 1.62 V. Its source sits on NCAS near 0.78 V, so only 0.84 V of gate drive was left, less than its threshold with the body effect, and the ideal bench source drove IREF to 2.70 V (bias bench at ss, signoff sim on a trial netlist). The switch is now an nfet_01v8_lvt of the same size, and IREF sits at 0.80 V at ss, 0 C and 1.62 V and at 0.69 V at ff, 70 C and 1.98 V. In sleep both of its sides are pulled to VSS, so the lvt device leaks nothing.
