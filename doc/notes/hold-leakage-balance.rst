Hold leakage and capacitor corners
==================================

The first whole run (signoff run) printed a differential drift of 3.76 mV at ff and -3.17 mV at ss, both at 70 C, against 0.16 mV at tt. The two gates lost the same charge in sleep, about 5.5 fA from each reset gate, because the nfet drain junction on the gate (71 fA at ff, 70 C) was not cancelled by the pfet drain junction (66 fA). Awake, the shield and dummy are bootstrapped and the charge acts on the unbootstrapped part of each gate alone, so a 7.5 mV loss in sleep became 31 mV awake. The sensing gate's unbootstrapped part is the sensor's passivation, fixed in the model, while the reference gate's is the MIM capacitor, which moves with the capacitor corner. An equal common-mode loss therefore read as a differential drift at the capacitor corners.

The pfet drain on the gate now has 5.8 % more area and perimeter than the nfet drain, so that the two junction currents cancel at the sleep level at ff and 70 C (DC sweep of each reset device on its own, FG from 0.6 to 1.27 V). The drift bench then printed -0.16, 0.01 and -0.09 mV at tt, ss and ff at 70 C (signoff sim of the drift bench), and -0.08 to 0.01 mV in the final whole run after the output wire estimate was added. A copy of the drift bench at ff that reads both gates at the two wakes shows the held gates moving 0.54 mV per 1 s sleep, where the same copy showed 31 mV before.
