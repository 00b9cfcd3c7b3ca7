Op-amp phase margin in the gain-4 loop
======================================

The first op-amp had 54.0 deg of phase margin in its gain-4 loop at tt, against 60 deg by design, because the output pole at 2 pF sat close to the poles of the mirror and of the inverting input node. A res_high_po_0p35 resistor of about 43 kohm (RZ, L = 40 um) is now in series with the Miller capacitor, which moves the zero into the left half plane near the output pole. A block run of the op-amp with the loop broken at its output (two injections) then gave 68.8 to 70.9 deg at tt, ss and ff, at 0.9 V and 1.5 V of input common mode. The stability bench of the whole run prints 68.5 deg or more.
