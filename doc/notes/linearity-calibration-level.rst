Linearity bench calibrated at the wrong pH
==========================================

The first linearity run at tt (the bench run in ngspice with the kit's combined library and a linear stand-in for the sensor model) gave 0.54 % of span with the last point at 1.78 V, close to VDD. The surface staircase started at its first level (pH 10) from time zero, so the reset ran in a pH 10 buffer and the pH 4 end of the span drove the output 0.44 V above its window. The staircase now holds level 6 (pH 7) until the reset is over and the first sample is due, as a calibration in a pH 7 buffer would. The same bench with the same stand-in then gave 0.081 % of span with the output centred on VDD/2, and the final whole run gives 0.078 % at worst (ss).
