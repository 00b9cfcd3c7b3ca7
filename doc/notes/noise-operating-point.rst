Noise bench operating point
===========================

The noise bench printed 173 uV at ss with the first cut, and the same deck with the new follower still printed 82 uV. Its gates were not at their reset level. The bench kept the simulator's default gmin of 1e-12 S, so the gates sat where the junctions' gmin put them, 0.81 V (VDD/2) at ss, and the follower outputs rose to 1.57 V against the supply. The loop then gave a gain of 0.415 from the surface to VOUT instead of 3.9, and the output noise was referred through that gain (operating point of a copy of the bench at ss, ngspice with the kit's combined library).

The bench now lowers gmin to 1e-18 S and abstol to 1e-16 A as the hold benches do. With that alone the off reset gates, whose leakage equals a path of a few 1e15 ohm, still held the gates 0.3 V above their reset level against the 1e16 ohm path that the plan names. The paths are therefore noiseless 1e14 ohm, whose pole with the 0.2 pF on each gate lies below 0.01 Hz, a decade under the band. With the reset gate as it now stands (see the note on the reset pfet leakage) the gates sit within 12 mV of VRST at tt, ss and ff, where the gain from the surface to VOUT is 3.9 (operating point of copies of the bench). The bench prints 40.3, 37.6 and 42.5 uV at tt, ss and ff (signoff sim of the noise bench).
