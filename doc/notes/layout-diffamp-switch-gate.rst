Gate of the array's pfet switch
===============================

The first extraction of phr_diffamp split the array's pfet switch ma1 (W = 8 um in two fingers of L = 0.15 um) into two devices, one of them with a floating gate, and LVS failed. At this length the generator puts each finger's gate contact on an opposite side. Both contacts were taken by met2 jogs to one slot, but the met3 stub began at the bottom jog, and the top jog had no via2 to it. The top jog now ends in a via2 on the stub, and the extraction matches.
