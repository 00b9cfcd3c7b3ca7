Planted fault of the compensation network
=========================================

The layout fault of phr_diffamp was first planned as the compensation capacitor's bottom plate tied to AOUT instead of the node between CC and RZ, which removes the zero. A copy of the layout drawn that way was run through the loop bench on its extracted netlist (``signoff sim signoff/phr_diffamp.toml diffamp_loop -j 2``). The margin fell from 63.8, 66.4 and 60.9 deg to 49.3, 49.8 and 48.7 deg at tt, ss and ff, above the 45 deg of the phase_margin row, so that fault would not have been caught. Without RZ the loop is back near the op-amp's first version, which had 54.0 deg on the schematics (see the note on the op-amp's phase margin), less what the extracted wiring takes.

The fault is now the capacitor's top plate landing on the MIRROR track, one track short of STAGE1 in the op-amp's channel. The first stage is then uncompensated, and the loop bench prints -74.6 to -80.5 deg. A transient of the extracted closed loop at tt with a 10 mV step at S (ngspice on a copy of the bench's deck) oscillates between 0.19 and 1.79 V. The unwrapped phase climbs to +102 deg at the crossing, which would read as a margin of 282 deg, so the loop bench's post script folds every margin above 180 deg back by whole turns (measure::folded_margin) and reports the negative margin.
