Parked inputs of the mux bench at 1 V
=====================================

The first run of the mux bench gave 61 to 89 kohm on every channel at ss and 2.9 mA of leakage. The inputs are behavioural sources that follow the swept level on the selected channel and VDD on the others, written as ``{pick} * v(level) + {1 - pick} * {vdd}``. ngspice substitutes each brace as a bare number, so the second term became ``1 - pick * vdd``: the selected input sat at the level less 0.62 V and the parked ones at 1.0 V instead of VDD. The term is now ``(1 - {pick}) * {vdd}``, and an operating point at ss printed the selected input at the level and the others at 1.62 V before the figures were read.
