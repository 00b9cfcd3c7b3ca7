Stability bench operating point
===============================

At ss, 0 C the operating point of the flat stability deck failed within ngspice's default iteration limit, with the gates floating behind their high-value paths. The deck now sets itl1 = 1000 beside gmin = 1e-18 S and abstol = 1e-16 A. With 1e18 ohm paths the gates could not be moved away from VRST, because the off reset gates leak as much as about 2e14 ohm, so the paths are 1e12 ohm and the script corrects the set points in up to ten operating-point passes until each gate lies within 0.2 mV of its target (see the note on the reset pfet leakage for why four were too few).
