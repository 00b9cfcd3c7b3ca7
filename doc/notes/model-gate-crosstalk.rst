Reference-gate crosstalk in the channel model
=============================================

The first fit of the channel model multiplied the coupling of the surface onto FGS, the gain of one schematic follower and the gain of the difference amplifier. It gave 3.7714 V/V at tt against 3.7227 V/V on the transistors, an error of 1.31 % (signoff sim of the model bench at tt). The transistor run's own stages showed where the difference lay. The coupling agreed (0.9478 in both) and so did the amplifier (3.9918 fitted against 3.9963), but the follower pair's differential gain on the drawn core was 0.9829 against 0.9968 for one schematic follower. Adding the followers' output resistance of 225 ohm to the array run moved the fit by 0.1 % only.

In the gate run, which drives FGS over its excursion with the reference gate floating, FGR moved by 1.28 % of the sensing gate's excursion. That share of every surface step reaches the reference follower and is subtracted at the output. The path through the extracted capacitances was not traced.

The gate run now reports this crosstalk, and the model's gain carries a factor of one less the crosstalk. The error fell to 0.013 % at tt and ss and 0.083 % at ff (signoff sim of the model bench at each corner).
