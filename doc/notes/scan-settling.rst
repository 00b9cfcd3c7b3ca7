Settling times of the eight-channel scan
========================================

The sequencer's counts must cover twice each settling time of the scan (the architecture's Eight channels section). The scan bench measures them in its ordinary scans a and b, from edges that the deck takes at the fixture's enable and select ports and from waveforms that scripts/scan.tcl reads:

- pair_wake_us: from ENP0's rise to VOUT within 0.5 % of channel 0's reading at READY's fall. Channel 0 is selected from the first step, so this is the wake of the bias, the difference amplifier and pairs 0 and 1 together.
- pair_settle_us: from ENP[k]'s rise to SHS_k - OUTR_k within 0.5 % of channel k's reading over the diffamp's gain of 4, for k = 1 to 7, taken up to 0.1 us before the mux selects pair k. Pair 1 wakes with pair 0 at the start of the scan, every later pair a step before it is read.
- mux_settle_us: from the step's start (ENP[k-1] falls and SEL moves on the same edge) to VOUT within 0.5 % of channel k's reading at READY's fall, for k = 1 to 7.
- wake_disturbance_us: from ENP[k+1]'s rise to S - R within 0.5 % of channel k's reading over 4, for k = 1 to 6. ENP[k+1] rises on the edge that moves SEL to k, so the window also holds the mux's own step on S and R, which settles within nanoseconds.

The first cut of pair_settle_us ran to READY's fall and so measured the step that the mux's load puts on the pair when it is selected, 10 us after its enable. The figure now ends before the selection, which mux_settle_us covers.

Results at tt (samples 1 and 2), ss (sample 2) and ff (samples 1 and 2), from ``signoff sim signoff/phr_channel8.toml scan`` at each corner, scans a and b:

=====================  =================  =================  =================  =============================
Figure                 tt                 ss                 ff                 Count that must cover twice it
=====================  =================  =================  =================  =============================
pair_wake_us           11.88 to 12.48 us  12.22 to 12.29 us  11.69 to 12.22 us  the first step, from EN
pair_settle_us, k = 1  11.63 to 11.88 us  12.15 us           11.27 to 11.60 us  the first step, from EN
pair_settle_us, k > 1  6.54 to 7.26 us    6.79 to 7.12 us    6.37 to 7.05 us    N_SETTLE for later steps
mux_settle_us          0.18 to 0.64 us    0.18 to 0.59 us    0.20 to 0.65 us    N_MUX
wake_disturbance_us    0.08 to 0.45 us    0.05 to 0.33 us    0.10 to 0.44 us    N_MUX
=====================  =================  =================  =================  =============================

The pairs that wake with EN settle in about 12 us, 1.7 times as long as a pair that wakes with the bias already up, and longer than the single channel's 8.3 us from EN. With N_SETTLE of 17, READY for channel 0 comes 17 us after ENP0, 1.4 times the first step's settling, so the count does not cover twice it. A single N_SETTLE of 25 would cover the first step but would also hold every later READY 25 cycles after its pair's enable and stretch the scan past 100 us. The first step needs a count of its own (25 cycles from EN at these figures), while 15 cycles cover twice the later pairs' wake and N_MUX could fall to 2 cycles.

Fix. The sequencer gained the count N_WAKE (25 cycles from EN) for the first READY of a wake, and the eight-channel counts became N_SETTLE = 15 and N_MUX = 6 (sequencer.rst). The whole CI run at 18584e7 gave the same settling times within 0.1 us (first step 11.6 to 12.6 us, later pairs 6.4 to 7.3 us, mux step at most 0.65 us, wake disturbance at most 0.45 us), an ordinary scan of 90.5 to 90.7 us and a calibration scan of 322.6 us.
