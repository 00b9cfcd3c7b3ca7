Calibration interval from the hold loss
=======================================

The hold bench calibrates, wakes at 1 ms, sleeps 1 s with the clock stopped and the step held at 1 ms, wakes again, and after another 0.1 s wakes a third time. The common-mode move of the two held gates over the 1 s sleep, taken awake, sets T_cal as the interval that keeps it within the 35 mV share of the window. The third wake parts a loss per wake from a loss per second.

On the first cut the gates fell 0.6 to 0.8 mV per 1 s sleep at tt, ss and ff, nearly all of it per second (0.05 to 0.11 mV per wake), and T_cal at ff and 70 C was 42 to 60 s (hold bench, signoff sim at tt, ss and ff, on the branch before the held-gate change).

After the held-gate change the gates rise at ff, by 0.69 to 0.84 mV/s at 70 C and 1.9 to 2.0 mV/s at 37 C, and fall at ss by 0.23 to 0.50 mV/s. T_cal at ff and 70 C is 42 s with the electrode at 1.2 V and 51 s at 0.6 V, and the interval at 37 C is 17 to 19 s at ff, 110 to 200 s at tt and 90 to 145 s at ss (hold bench, signoff sim at tt, ss and ff after the merge). Both gates move alike within 0.3 mV/s, so the differential loss holds its 1 mV stretch limit at every corner.

An interval of tens of seconds between buffer calibrations does not serve an implant, so the held gates' common-mode loss is a design failure, not a figure to publish. The move is faster at 37 C than at 70 C, which junction leakage would not do, and the off reset gates see only 20 to 29 mV of V_DS in sleep at ff (the hold bench prints it as sensing_switch_mv and reference_switch_mv), with the gate above VRST, which would lower it. The source of the charge is therefore not the junctions or the reset channel alone and is not isolated by this bench. The wakes that start with the loss of T_cal already on the gates hold gain and margins at ss and ff with either sign, the least being 43 mV at the top at ss with the electrode at 1.2 V and 44 mV at the bottom at ff with the electrode at 0.6 V.

The loss was later traced device by device to the residual of the reset gate's two drain junctions, and with the gate-level shield drive and its keeper change T_cal at ff and 70 C is 59.8 to 78.4 s and the interval at 37 C at ff 48.7 to 60.6 s (hold leakage note, hold bench at tt, ss and ff).
