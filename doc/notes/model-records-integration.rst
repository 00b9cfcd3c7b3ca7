Ringing of the model in the day record
======================================

The first day record gave a worst error of -7.59 mV at the surface, where the differential loss over the longest sleep before a read allowed 4.08 mV (make records, tt). A rerun of the same deck that saved HD showed the held level right, and the output wrong by about 13 mV at the read. Late in the day ngspice stepped about 40 us at a time across the wake, far longer than the model's lags of 0.12 and 0.41 us, and trapezoidal integration does not damp such steps, so the lags rang instead of settling.

The record decks now use Gear integration. The worst error of the day is -4.08 mV, the differential loss of 0.0816 mV/s over the 50 s of sleep before the last read of each interval. The model run of the model bench keeps its step of at most 20 ns and was not changed.

The linearity record first held each step of 0.1 pH for 5 us. Once the first lag was fitted to the follower pair's wake (1.38 us at tt), it gave 1.52 % of span against the surface and a gain of 3.666 V/V, because each read was taken before the lags had settled. Each step is now held for 30 us.
