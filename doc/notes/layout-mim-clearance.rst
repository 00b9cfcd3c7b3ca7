Clearance around the MIM capacitors
===================================

The first DRC run failed capm.11 (1.34 um from a MIM to unrelated met3), capm.2b_a (1.2 um from the bottom plate to other met3) and m3.3cd at every capacitor, because the stubs beside a capacitor were placed 0.6 um from it as beside a transistor. A capacitor's slots now start 1.6 um from its outline, and the rows keep that distance to the slots of the devices beside it.

The same run found met3 of 0.2 um width where a plate's met3 jog ended at the centre of its stub and the stub began at the jog's centre line, which left a notch in the corner. Jogs now run half a stub width past the slot and stubs half a jog width past the anchor.
