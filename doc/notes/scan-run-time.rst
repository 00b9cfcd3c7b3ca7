Run time of the eight-channel scan
==================================

The scan bench holds the calibration scan and five ordinary scans (gain a and b, control, crosstalk, rejection). Its first cut took 14 min alone for one run at tt (``signoff sim`` with the mux's schematic and the sequencer's image, no mismatch), past the 10 minutes that one run of CI may take.

Cause. The time goes per clock cycle, not per microsecond. That run kept 47,000 time points, about 50 a cycle, most of them within 50 ns after the clock's edges. The bench clock was a pulse source with 2 ns edges, whose four corners a cycle are breakpoints of the analog solver, and after each breakpoint the step starts small and grows back slowly, more slowly still because ngspice lowers trtol to 1 for a deck with code models. Each point costs about 15 ms with the eight pairs and the schematic mux, and about 24 ms with the extracted mux and mismatch. ngspice's rusage on the first 60 us of a calibration scan gave 2442 time points and 7569 iterations, 46 s of the 72 s in loading the devices.

Attempts. Splitting the deck into the scan bench (calibration, a, b, c) and a crosstalk bench (c, d, e) gave runs of 11 and 6.6 minutes, but the crosstalk bench then started from gates held at the bench's initial level with no calibration, and at ss one mismatch sample put both followers against the top of their window (a gain of 0.37 V/V and a rejection of -4.2 dB on a read of clipped outputs). Giving it the calibration scan too brought it back to the scan bench's length. Setting xtrtol to 7 for the code models cut about a quarter of the time and moved no figure by more than a tenth of its row's margin (both decks at tt without mismatch at trtol 1 and 7). The KLU solver (``.options klu``) was slower than the default on the same deck. A digital clock from a d_osc model into the sequencer broke the co-simulation, whose Icarus side reported time reversal when the analog solver rejected a step after a clock event. Slower edges on the pulse (20 ns) saved only 10 % of the time points.

Fix. The clock reaches only the sequencer's input bridge, so it is now a sine of 1 MHz gated by a window, which sets no breakpoint. The bridge sees each edge at the first time point past mid-supply, at most one maximum step late, and the scan bench runs with a maximum step of 0.25 us, so its scan times read up to 0.25 us long. On the first 60 us of the calibration scan the sine clock took 989 time points in 36 s against 2442 in 75 s. The three-scan deck at tt with mismatch sample 1 took 446 s with the sine clock against 815 s with the pulse clock (copies of one run's deck, run side by side), and gave the same gains within 0.15 %, the control within 5 uV (0.0481 against 0.0433 mV at worst) and scan times 0.3 us longer. The deck holds all six scans again, so every reading follows a calibration.

Result. ``signoff sim signoff/phr_channel8.toml scan --corner ss`` ran two mismatch samples side by side in about 17 minutes. The rows take three mismatch samples at tt, as the architecture plans, but signoff takes no fewer than two samples a row, and two at ss and ff as well would add four runs that CI cannot hold beside the single channel's configuration, so ss and ff run once each without mismatch. The single channel's rejection rows keep their twenty samples at ss and ff.
