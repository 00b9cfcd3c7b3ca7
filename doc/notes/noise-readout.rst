Noise bench readout
===================

The noise bench printed an empty surface figure. The single-point AC run that gives the surface potential per pH makes scalars, which the deck indexed as vectors, and the value was lost when .noise switched to its own plot. The deck now takes the magnitude of the scalar and keeps it in a control variable across the plots.

The input-referred total of .noise, taken against the pH source, then came out as 2.4e4, because the sensor's gain from pH to the surface is not the flat gain that the integral assumes. The deck now integrates the output noise and divides it by the gain from the surface to VOUT at 10 Hz, which is flat over the band.
