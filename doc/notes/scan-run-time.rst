Run time of the eight-channel scan
==================================

The first scan deck held the calibration scan and five ordinary scans (gain a and b, control, crosstalk, rejection), 913 us with the clock running for about 900 cycles. One run at tt took 14 min alone (``signoff sim`` of that deck with the mux's schematic and the sequencer's image, no mismatch), past the 10 minutes that one run of CI may take.

Cause. The time goes per clock cycle, not per microsecond. That run kept 47,000 time points, about 50 a cycle, most of them within 50 ns after the clock's edges: the sequencer's code models cut the step at every edge, and ngspice lowers trtol to 1 for a deck with code models, so the step grows back slowly. Each point costs about 15 ms with the eight pairs and the schematic mux, and about 24 ms with the extracted mux and mismatch. The calibration scan alone takes 338.5 us, 37 % of the cycles.

Fix. The deck is split. The scan bench keeps the calibration scan and the scans for gain and control (a, b and c, 641 cycles). The crosstalk8 bench ran scans c, d and e (291 cycles) from gates held at their sleep level, since both readings of each of its comparisons come from the same held charge. Both set xtrtol to 7. At tt without mismatch, the whole first deck at trtol 1 and at xtrtol 7 gave the same figures within a tenth of every row's margin (gain 3.71679 to 3.71738 against 3.71681 to 3.71739 V/V, control 0.0031 to 0.0093 against 0.0031 to 0.0125 mV, rejection 54.40 to 57.20 against 54.72 to 57.09 dB, crosstalk at most 0.0019 against 0.0027 mV), in 10.4 instead of 13.9 minutes beside one other run.

Result. With the extracted mux and mismatch, two samples side by side at tt took 11.3 minutes for the scan bench (10.9 minutes of CPU each) and three samples two at a time took 13.2 minutes for crosstalk8 (about 6.6 minutes each). At ss, sample 2 of the scan bench took about 14.5 minutes and sample 1 had not finished after the bench's 30 minutes, so signoff stopped it. The same sample of crosstalk8 at ss took about 20 minutes against about 7 for its sample 2, and read a gain of 0.373 V/V on channel 3 and a rejection of -4.2 to 2.2 dB. A copy of that run's deck to 22 us showed why: without a calibration the held gates of that sample came up at 0.783 V (FGS0) and 0.932 V (FGR0), and both followers sat at 1.57 and 1.59 V against the 1.62 V supply, so every channel read clipped outputs and the solver crawled. crosstalk8 now starts with the calibration scan as well (350 cycles more, not yet run). The scan bench's sample 1 at ss wakes every pair once from the same gates before its reset, which may account for part of its time-out, but this was not measured. The scan bench's run therefore remains over the target, and the rows' seven scan runs and seven crosstalk runs take about two hours of CPU, which CI cannot hold beside the single channel's configuration.
