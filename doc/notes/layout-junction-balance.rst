Reset pfet drain in the layout
==============================

The reset gate's schematic gives the pfet drain on the held gate 5.8 % more area and perimeter than the nfet drain, so that their junction leakages cancel in sleep. The kit's generator draws both drains alike, and a first drawn drain made 0.02 um longer raised the area by 6.9 % but the perimeter by only 2.8 %. With the channel switched to that extracted core, the drift bench printed 1.03 mV at ff and 70 C, against 0.045 mV on the schematic (signoff sim of the drift bench, ff, both runs).

A DC run of the pfet alone at ff, 70 C and a drain level of 0.9 V (ngspice with the kit's combined library) showed that its leakage follows the perimeter: the schematic's drain leaks 5.4 fA more than a plain one, the 0.02 um drain 2.6 fA more and a 0.04 um drain 5.3 fA more. The drain is now drawn 0.04 um longer (area 0.1386 um2, perimeter 1.50 um), and the drift bench on the extracted core printed 0.047 mV at ff and 70 C.
