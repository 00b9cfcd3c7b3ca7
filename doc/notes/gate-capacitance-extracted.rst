Gate capacitance after extraction
=================================

The leaf schematics estimate 0.5 fF from each gate to VSS that the follower does not bootstrap. The first extraction of the drawn core found about 8 fF on FGS outside its shield (3.5 fF to the substrate, 1.1 fF to VDD, 1.4 fF to the reference output, the rest to the reset gate's nets), so the coupling from the surface to FGS fell from 0.985 on the schematic without wire loads to 0.938 (core bench, tt). With the core switched to its extraction, the channel's gain bench gave 3.73 V/V at tt against 3.91 V/V on the schematic (signoff sim of the gain bench, tt). Most of the loss was in the gate stubs, which crossed the supply, enable and reset-level tracks on their way to the gate track.

The gate tracks now lie next to the row, between their own output tracks, so that the gate stubs cross only the output track of their own follower. The coupling rose to 0.945 and the surface gain of the follower pair from 0.934 to 0.942 at tt (core bench), and the channel's gain bench gave 3.76 V/V at tt (signoff sim of the gain bench with the core switched to its extraction). What is left, about 7 fF on FGS, is mostly the stubs beside each device over the substrate and the crossings of other nets' stubs over the gate tracks.
