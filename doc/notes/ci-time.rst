CI time at reltol 1e-4
======================

On a clean clone at revision 2927ae9, with an empty HOME, ``.ci/run`` passed with every configuration at SIGNOFF PASS and printed ``ci: 30 min``. The channel's rows took 1734 s of it. That run's folders show where: the rejection bench's 140 runs (20 mismatch samples at seven corners) took 870 s, the hold bench's 16 runs 700 s and the crossing bench's 7 runs 867 s, with eight ngspice runs at a time. The machine gave about 3.6 runs' worth of throughput for 8 at once: one rejection run took 15.6 s alone and 31 to 38 s with seven others.

Cause. The benches run at reltol of 1e-4 since the held gates need it (see the note on solver convergence). In the rejection deck the 1 MHz clock ran to the end of the 140 us run, and its 2 ns edges set most of the run's 5362 time points, although the sequencer is awake after its synchronisers and its counts (N_LEAD + N_RST + N_SETTLE = 47 cycles), with READY high at 52.5 us (read from a copy of the tt sample 1 deck that also saved READY), and with WAKE held high its outputs then hold. The leaf configurations ran one after another around the channel's and took about 3 minutes.

Fix. The rejection deck's clock stops after 60 cycles and its print step is 0.5 us. One rejection run at tt, sample 1, then took 9.2 s alone with 2603 points, and its figures were the same to every printed digit: common gain -0.007242, differential gain 3.72819, rejection 54.2328 dB, offset 0.0957032 mV. ``signoff sim signoff/phr_channel.toml rejection --corner tt --samples 2`` after the change gave the same rejection at every supply and temperature and both samples as the convergence page at reltol 1e-4 (62.474 to 66.485 dB) and the same 3-sigma offset (15.338 mV); the same run at reltol 5e-5 moved no rejection figure by more than 0.15 % (66.027 against 65.934 dB at 70 C and 1.98 V, sample 2) and the offset by 0.01 %. ``.ci/run`` now starts the four configurations at once and prints each log when all have ended. The hold and crossing benches are unchanged.

Result. ``.ci/run`` on a clean clone at revision 289d7f3, with an empty HOME, passed with every configuration at SIGNOFF PASS and printed ``ci: 24 min``; the channel's rows took 1398 s. Its worst rejection figures, 54.588 dB at tt (0 C, 1.98 V, sample 15) and 43.188 dB at ss (sample 15), and its offset of -14.158 and 12.997 mV (3 sigma at tt) are those of the whole run at 4779f36.

Second cause. A third run, on a clean clone at revision 29bf4e2 whose benches were those of 289d7f3, printed ``ci: 31 min``, with 1801 s for the channel's rows: the same work took 29 % longer on the same machine later in the day. Each hold run did both of its parts wherever any of its rows was judged: the 1 s sleep with its train of wakes, which the rows at 37 and 70 C read, and a calibration with two wakes carrying the loss of T_cal, which only the loss rows at the ss and ff corners read. So 12 of its 16 runs made loss figures that no row read, and the 4 corner runs made sleep figures that no row read. Each crossing mismatch sample also ran the control (a calibration and two reads, about half of a crossing run), whose figures only the typical run's row reads.

Second fix. The hold script takes its part as an argument, sleep or loss, and the configuration runs them as two benches, hold and hold_loss, each at the corners its rows judge. The crossing script takes whole or cases, and the mismatch samples run the cases alone as the bench crossing_mismatch. ``signoff sim signoff/phr_channel.toml hold hold_loss --corner ff`` gave the figures of the whole run at 4779f36 (differential loss 0.28269 mV, T_cal 29.258 s, loss gain 3.6948 V/V, loss bottom margin 0.06544 V) from 4 sleep runs and 2 loss runs, and ``signoff sim signoff/phr_channel.toml crossing_mismatch --corner tt --samples 4`` gave the same 0.2894457 mV (3 sigma) as before.

Result of the second fix. ``.ci/run`` on a clean clone at revision fa90d39, with an empty HOME, passed with every configuration at SIGNOFF PASS and printed ``ci: 21 min``; the channel's rows took 1216 s. Its worst figures of the loss rows (gain 3.6948 V/V, top margin 0.11793 V, bottom margin 0.06544 V, pair margin 0.23483 V, gate floor 0.3181 V), T_cal (29.258 s), the differential loss (0.28269 mV), the rejection rows and the crossing mismatch shift (0.2894 mV) are those of the whole run at 4779f36.

Eight channels
--------------

Cause. The eight-channel version added two configurations, phr_mux8 (about 5 minutes) and phr_channel8, whose five scan runs are the longest single runs of CI (about 13 to 15 minutes each with the processor to themselves, already with the windowed sine clock of the note on the scan's run time). ``.ci/run`` on a clean clone at revision 4bfca12, with an empty HOME, passed with all six configurations at SIGNOFF PASS but printed ``ci: 32 min``. All six started at once, so sixteen ngspice runs shared the eight cores, each scan run took 26 to 28 minutes, the eight-channel linearity run at ss took 29 minutes, and the last 9 minutes held little but these runs and the eight channels' fault.

Fix. The eight-channel linearity bench now clocks the sequencer with the windowed sine as the scan bench does, with a level every 10 us instead of 15 us (``signoff sim signoff/phr_channel8.toml linearity8`` took 83, 427 and 77 s at tt, ss and ff, side by side). ``.ci/run`` starts the eight-channel configuration at normal priority and the other five with ``nice -n 10``, so the scan runs take the processor first and the single channel's many short runs fill the cores around them.

Result. ``.ci/run`` on a clean clone at revision 18584e7, with an empty HOME, passed with all six configurations at SIGNOFF PASS and printed ``ci: 21 min``. The scan runs took 13 to 15 minutes, the eight channels' rows 944 s and the single channel's 1254 s, and every scan figure equalled the run at 4bfca12.

With the reset gates' hold stacks, the first cut's pfet pull-up lost the scan's operating point at ss, and that scan ran past its 30 minutes, so ``.ci/run`` at 8ef2942 failed after 32 minutes (the note on the reset pfet's gate held below the held gate). With the lvt diode pull-up, ``.ci/run`` on a clean clone at 5bebf4a, with an empty HOME, passed with all six configurations at SIGNOFF PASS and printed ``ci: 22 min``, with the drift bench's eight runs at pH 4 and 10 added to the single channel.
