Reset pfet drain in the layout
==============================

The reset gate's schematic gives the pfet drain on the held gate 5.8 % more area and perimeter than the nfet drain, so that their junction leakages cancel in sleep. The kit's generator draws both drains alike, and a first drawn drain made 0.02 um longer raised the area by 6.9 % but the perimeter by only 2.8 %. With the channel switched to that extracted core, the drift bench printed 1.03 mV at ff and 70 C, against 0.045 mV on the schematic (signoff sim of the drift bench, ff, both runs).

A DC run of the pfet alone at ff, 70 C and a drain level of 0.9 V (ngspice with the kit's combined library) showed that its leakage follows the perimeter: the schematic's drain leaks 5.4 fA more than a plain one, the 0.02 um drain 2.6 fA more and a 0.04 um drain 5.3 fA more. The drain is now drawn 0.04 um longer (area 0.1386 um2, perimeter 1.50 um), and the drift bench on the extracted core printed 0.047 mV at ff and 70 C.

The drawn perimeter of 1.500 um is still 0.16 % short of the schematic's 1.5024 um, which leaves the drain about 0.1 fA short of the nfet drain's current at ff and 70 C. That doubles the loss of each held gate in sleep at 70 C, and T_cal at ff falls from 70.0 s on the schematics to 29.1 s on the extracted core (signoff sim of the hold bench, ff, both runs). A drain 5 nm longer (1.510 um) overshoots and gives 17.2 s. A drain with its two outer corners cut at 45 degrees extracted at 1.50 um all the same and failed DRC, so 1.500 um is kept.
