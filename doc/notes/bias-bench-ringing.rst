Ringing leg current in the bias bench
=====================================

The first bias bench integrated with the default trapezoidal method and measured the follower leg's current through a 0 V source in series with the current diode M5 (16/16 um, about 2 pF of gate). The current read there rang about its mean with a period near 10 us and an amplitude of 10%, slowly decaying, while every node voltage stood still to 0.1 mV. At ss and 70 C the leg read 1.126 uA at 95 us against 0.999 uA in an operating point of the same circuit. The ringing is the trapezoidal rule's own oscillation of a capacitor current, not the circuit's. benches/bias.sp now runs with method=gear, and the leg reads 0.999 uA in the transient as in the operating point.
