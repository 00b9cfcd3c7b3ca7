Drift control node
==================

The control of the drift bench was a bare 200 fF capacitor, which no simulator conductance reaches, so it printed exactly zero and said nothing about the bench. A kit nfet with zero junction area was tried in its place and, in a deck of the control node alone, lost 99 mV in 1 s at ff and 70 C, because the kit's device still leaks at zero area. The control is now a 200 fF node on a diode whose saturation current is 1e-30 A, so its only leak is the gmin that the simulator puts across every junction. In the whole run it moves 2.3 uV in 1 s at each corner, all at 70 C, which is the expected gmin times 0.45 V over 200 fF.
