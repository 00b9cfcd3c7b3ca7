Leakage of lvt pass devices in the mux
======================================

The first cut of the mux was a T-switch of lvt devices: an outer and an inner transmission gate of nfet_01v8_lvt (L = 0.15 um) and pfet_01v8_lvt (L = 0.35 um) in series, the nfet path's middle node pulled to VDD and the pfet path's middle node pulled to VSS while the channel is off, so that both inner devices see a reverse V_GS. A DC sweep at ss, 0 C and 1.62 V of nfets of 24 um and pfets of 48 um gave 730 ohm at worst. At ff and 70 C the inner devices of one off switch (junctions left out) put under 1 pA into S up to 1.45 V, but 20 pA at 1.55 V, 0.46 nA at 1.65 V and 0.2 uA at 1.85 V, because the inner pfet's reverse V_GS shrinks to VDD - V_S at the top of the window.

The outer pfet, though, faces the parked pair's output at VDD with its gate at VDD and its drain on the pulled-down middle node. A pfet_01v8_lvt of L = 0.35 um at V_SG = 0 and V_DS = 1.98 V leaks 270 nA per um of width at ff and 70 C (6.1 nA at tt and 37 C), and 41 nA and 3.3 nA per um at L = 0.5 and 1 um (ngspice op of the device alone with the kit's combined library). Fourteen off switches of 48 um would draw about 180 uA from the parked outputs into VSS, three times the channel's supply limit, and a longer outer pfet cannot pass the middle of the window. An lvt pfet facing a node at VDD with its gate at VDD leaks in any arrangement, because no gate level above VDD is at hand.

A gate of nfet_01v8_lvt and a plain pfet_01v8 (L = 0.25 to 0.35 um), whose off leakage is negligible, left a dead band of 6 to 21 kohm near 1.1 V at ss, 0 C and 1.62 V for widths up to 40 and 80 um. The mux therefore passes the low half of the window through the native nfet_03v3_nvt and keeps a plain pfet_01v8 of L = 0.35 um for the top, with no middle node (doc/mux8.rst).

The native device's off current falls steeply with length. At ff and 70 C with its source at 0.75 V, its gate at VSS and its drain at VDD (junctions left out), it leaks 11 pA per um at L = 0.5 um, 0.4 pA at 0.55 um and 0.02 pA or less from 0.6 um on, so the pass nfets are drawn at L = 0.7 um.
