Noise bench readout
===================

The noise bench printed an empty surface figure. The single-point AC run that gives the surface potential per pH makes scalars, which the deck indexed as vectors, and the value was lost when .noise switched to its own plot. The deck now takes the magnitude of the scalar and keeps it in a control variable across the plots.
