Gate coupling of the mirrored reset gates
=========================================

With the channel switched to the extracted core, the supply_step row printed -1.09 mV at tt, -1.27 mV at ss and -0.93 mV at ff, against 0.04 mV or less on the schematics (signoff sim of the supply_step bench at each corner, both configurations). The row was met, but with little margin left. The extraction showed the two held gates with unequal neighbours. FGS had 0.70 fF to VDD and FGR 0.19 fF, while FGR had 0.91 fF to FG_RST and 0.99 fF to its RSTB against 0.17 fF and 0.26 fF on FGS. With the two VDD capacitors removed from a copy of the tt run's netlist (ngspice on the copied deck), the row gave -0.17 mV, and with the reset-gate capacitors removed -0.88 mV.

The reference devices were mirrored by exchanging the nets of their source and drain stripes, so each terminal's jog still left on the side that it takes in the sensing device. The reset pfet's drain jog on FGS thus ran beside the pfet's VDD body jog, and the drain jogs on FGR ran beside the gate jogs of FG_RST and RSTB.

Every mirrored transistor is now the flipped image of its twin, with its jogs and slots on the mirrored sides, and the capacitors are still drawn unflipped. The reset-gate nets now load both gates alike (0.17 and 0.16 fF from FG_RST, 0.26 and 0.27 fF from RSTB), and FGS has 0.70 fF to VDD against 0.94 fF on FGR. On the extracted core, supply_step gives 0.40, 0.17 and 0.68 mV at tt, ss and ff, and rejection_tt rises from 50.9 to 53.9 dB at tt (signoff sim of each bench, 20 samples for the rejection bench). The gain falls by 0.4 % to 3.744 V/V at tt, and the drift at ff and 70 C rises from 0.32 to 0.46 mV, both within their limits.

The FGR track still lies farther from the row than FGS, so within the four halves of M1 the FGR stubs cross the sensing tracks, and FGR carries 10.8 fF that its follower does not bootstrap against 6.4 fF on FGS.
