Wake sequencer
==============

phr_seq (rtl/phr_seq.sv) drives the analog enables and floating-gate resets from the system's WAKE and CAL. It is one state machine on the 1 MHz bench clock, built for one channel (CHANNELS = 1, phr_channel) or for eight (CHANNELS = 8, phr_channel8). WAKE, CAL and, with eight channels, SCAN and CH_IN are asynchronous to CLK and pass through two-stage synchronisers, so EN rises on the third clock edge after WAKE. RST_N clears every register at once and is released on the clock through a two-stage synchroniser of its own, so that no register leaves reset on an edge of its own choosing.

Four counters time the wake. The wake counter counts the cycles since EN rose, the settle counter those since the read pair woke or since its reset ended, a third one those since the next pair woke, and the step counter those since SEL last moved. Each saturates at the largest count, so the rules below hold for any setting of the parameters.

Ports
-----

SystemVerilog cannot add or remove ports by parameter, so the port list is chosen by the define PHR_SEQ_SCAN. Without it the module has the single channel's ports, and with it the eight-channel ports, whose widths follow CHANNELS. An elaboration check stops any build in which the define and CHANNELS disagree (CHANNELS above 1 without the define, or 1 with it) or CHANNELS is not a power of two. The single channel's image, its reset test and its flow are built without the define, so CHANNELS = 1 keeps the port list below exactly.

Single channel (CHANNELS = 1):

======  =========  ==================================================================
Port    Direction  Description
======  =========  ==================================================================
CLK     in         1 MHz bench clock, rising edge
RST_N   in         power-on reset, active low, asynchronous
WAKE    in         wake request, asynchronous
CAL     in         calibration request, sampled when WAKE is first seen
EN      out        analog enable of phr_channel
FG_RST  out        floating-gate reset, the reset register gated by EN
READY   out        the output has settled and may be sampled
CAL_OK  out        a calibration has completed since the last RST_N or cut calibration
======  =========  ==================================================================

Eight channels (CHANNELS = 8, PHR_SEQ_SCAN defined):

===========  =========  =============================================================
Port         Direction  Description
===========  =========  =============================================================
CLK          in         1 MHz bench clock, rising edge
RST_N        in         power-on reset, active low, asynchronous
WAKE         in         wake request, asynchronous
CAL          in         calibration request, sampled when WAKE is first seen
SCAN         in         SCAN mode (all eight channels in turn) when high, SINGLE mode
                        (the channel on CH_IN only) when low, sampled when WAKE is
                        first seen
CH_IN[2:0]   in         channel of SINGLE mode, sampled when WAKE is first seen
EN           out        enable of the bias and the difference amplifier
ENP[7:0]     out        enable of each follower pair
RST[7:0]     out        floating-gate reset of each pair, only while its ENP is high
SEL[2:0]     out        mux select of phr_mux8
READY        out        VOUT has settled for channel CH and may be sampled
CH[2:0]      out        the channel that READY reports, equal to SEL
CAL_OK[7:0]  out        channel k holds a calibration that completed with its READY
===========  =========  =============================================================

The mode inputs pass through the same synchronisers as WAKE, and the system must hold CAL, SCAN and CH_IN steady from one clock cycle before WAKE rises until EN has risen. They are ignored for the rest of the wake.

Parameters
----------

========  =======  ==============  ==========================================================
Name      Default  Eight channels  Meaning
========  =======  ==============  ==========================================================
CHANNELS  1        8               1 or a power of two up to 8, with PHR_SEQ_SCAN defined
                                   above 1
N_LEAD    10       10              cycles from a pair's enable to its reset, for the
                                   followers to settle
N_RST     20       20              cycles of a reset
N_WAKE    25       25              cycles from EN's rise to READY (eight channels only)
N_SETTLE  17       15              cycles from a pair's enable, or from the end of its reset,
                                   to READY
N_MUX     7        6               cycles from a move of SEL to READY (eight channels only)
N_READ    2        2               cycles of READY in a scan step (eight channels only)
========  =======  ==============  ==========================================================

The single channel uses the defaults. rtl/phr_seq8_cosim.sv sets the eight-channel values as parameter overrides, and flow/config8.mk sets the same values as top-level parameters of the flow.

Each count is at least twice a settling time measured on transistors, at 1 us a cycle. The single channel's N_SETTLE covers twice its wake from EN, which the wake bench measures (the note Sequencer settle count). The eight-channel counts cover twice the settling times of the scan bench's ordinary scans at tt, ss and ff (the note Settling times of the eight-channel scan). Both notes name the runs that gave the figures below. In the CI run at 5bebf4a the first step of a scan settles in up to 12.6 us (scan_pair_wake), so N_WAKE is 1.98 times it, a later pair in up to 6.9 us and the mux step in up to 1.44 us, and every READY of the scan bench reads its channel within the gain, crosstalk and control rows.

==================  ======  ==========================================================  ==============
Count               Cycles  Waits for                                                   Worst settling
==================  ======  ==========================================================  ==============
N_SETTLE, one       17      phr_channel's output after EN                               8.26 us
channel
N_WAKE              25      the first step of a scan or a SINGLE wake: the bias, the    12.48 us
                            difference amplifier and the first pairs, from EN
N_SETTLE, eight     15      a pair that wakes with the bias already up, from ENP[k]     7.26 us
channels                    or from the end of its reset
N_MUX               6       the mux step, and the disturbance of the next pair's wake   0.65 us
                            that starts on the same edge, from SEL's move
==================  ======  ==========================================================  ==============

N_MUX covers the mux step more than nine times over. With 6 cycles every later step of an ordinary scan takes 9 cycles, and N_MUX ends on the same edge as N_SETTLE of the pair read, which woke one step before. Every bench takes the counts from the reset test's print of the elaborated design.

Operation, single channel
-------------------------

An ordinary wake raises EN and, N_SETTLE cycles later, READY. A calibration wake raises EN, then FG_RST after N_LEAD cycles for N_RST cycles, and N_SETTLE cycles after the reset raises READY and CAL_OK together. CAL_OK is cleared when a calibration wake starts, so a calibration that does not complete leaves it low. READY and EN fall on the third edge after WAKE falls.

A calibration whose reset has started runs the reset to its end before EN falls, even if WAKE has fallen, so the held gates are never left tied to VRST in sleep. FG_RST is gated by EN as well, so it cannot be high while EN is low. RST_N clears every output, CAL_OK included, because calibration is lost with the supply. The system must keep CLK running until EN is low and may stop it at the first edge after which EN is low.

Operation, eight channels
-------------------------

An ordinary SCAN wake reads the eight channels in eight steps. Step k has SEL = k, and ENP[k+1] rises at its start, so pair k+1 wakes a whole step before it is read. The first step raises EN, ENP[0] and ENP[1] together. READY for channel k rises on the first edge that is at least N_WAKE cycles after EN rose, at least N_SETTLE cycles after ENP[k] rose and at least N_MUX cycles after SEL moved to k. It stays high for N_READ cycles and falls one cycle before the step ends. Only at the step's end do SEL move and ENP[k] fall, so VOUT is valid from READY's rise until one cycle after its fall. At most two pairs are awake at any time. After the eighth step EN and every ENP fall, and the sequencer waits for WAKE to fall before it accepts a new wake.

With the eight-channel counts N_WAKE holds back only the first READY, and the first step takes 28 cycles (N_WAKE + N_READ + 1) and every later one 9. READY of a later step comes 6 cycles after SEL moves, because its pair woke at the start of the step before, 9 cycles earlier, and N_SETTLE ends on the same edge as N_MUX. The eighth READY rises 88 cycles after EN, 90.5 us after WAKE at 1 MHz, within the 100 us that the architecture allows an ordinary scan.

.. code-block:: text

              |                        |  |     |  |     |  |  //  |     |  |     |  |
   WAKE    =================================================== // =====================_
   EN      ___================================================ // ===================___
   ENP[0]  ___============================____________________ // ______________________
   ENP[1]  ___=====================================___________ // ______________________
   ENP[2]  _______________________________==================__ // ______________________
   ENP[3]  ________________________________________=========== // ______________________
   ENP[7]  ___________________________________________________ // _==================___
   READY   ____________________________==_______==_______==___ // _______==_______==____
   SEL, CH    0...........................1........2........3. // .6........7...........
   cycle      0                        25 28    34 37    43 46     73    79 82    88 91

A calibration SCAN wake (CAL high) calibrates the pairs one by one inside the scan. RST[k] rises one cycle after SEL has moved to k, or N_LEAD cycles after ENP[k] rose if that is later, and runs for N_RST cycles. READY for channel k then comes N_SETTLE cycles after the reset has ended (and at least N_WAKE cycles after EN rose and N_MUX cycles after SEL moved, which both end earlier with these counts). The first step takes N_LEAD + N_RST + N_SETTLE + N_READ + 1 cycles (48) and every later one 1 + N_RST + N_SETTLE + N_READ + 1 (39), so the eighth READY rises 318 cycles after EN, 320.5 us after WAKE.

A SINGLE wake (SCAN low) raises EN and ENP[CH_IN] together and sets SEL to CH_IN, so its pair wakes with the bias as the first pairs of a scan do. READY comes N_WAKE cycles after EN, or N_SETTLE cycles after the reset if CAL is high, and stays high until WAKE falls, as in the single channel.

CAL_OK has one bit per channel. RST_N clears every bit. Bit k is cleared when pair k's reset starts and is set when that reset has completed and its READY has come, and ordinary reads keep it. A calibration cut before pair k's reset starts therefore leaves bit k as it was, and one cut after the reset but before READY leaves it low.

When WAKE falls, READY, every ENP and EN fall within the synchroniser's delay. A started reset is the exception: it runs to its end with ENP[k] and EN held, whatever WAKE does, and the next pair's ENP falls at once. RST[k] is gated by ENP[k], so it cannot be high while pair k sleeps. If WAKE is high again when a started reset ends, the wake goes on, as in the single channel. The next pair then wakes again at the next step's start, and its READY waits N_SETTLE cycles from there. No bench drives this case yet.

Co-simulation
-------------

ngspice's d_cosim reorders separate ports, so rtl/phr_seq_cosim.sv packs CLK, RST_N, WAKE and CAL into seq_in[3:0] and EN, FG_RST, READY and CAL_OK into seq_out[3:0]. rtl/phr_seq8_cosim.sv sets CHANNELS = 8 and packs the eight-channel ports into two vectors.

=============  ======================================================================
Vector         Bits
=============  ======================================================================
seq_in[7:0]    CH_IN[2:0] SCAN CAL WAKE RST_N CLK, from bit 7 to bit 0
seq_out[31:0]  CAL_OK[7:0] CH[2:0] READY SEL[2:0] RST[7:0] ENP[7:0] EN, from bit 31
               to bit 0
=============  ======================================================================

d_cosim takes each vector in its instance line most significant bit first. `make cosim` builds build/seq/phr_seq_cosim.vvp and, with PHR_SEQ_SCAN defined, build/seq/phr_seq8_cosim.vvp with Icarus Verilog. ngspice folds the model line to lower case, path and all, so benches/sequencer.spice and benches/sequencer8.spice link the image into each run folder under a lower-case name before the analysis starts and name it there without a folder, and a deck whose link cannot be read quits with status 1 at once (doc/notes/cosim-path-case.rst). The seq bench copies the image into its run folder for the same reason.

benches/sequencer8.spice is the include of every eight-channel bench. The bench drives its logic inputs from 0 to vdd, and the include provides the nodes below.

=====================================================  ==============================================
Nodes                                                  Signal
=====================================================  ==============================================
clk, rst_n, wake, cal, scan, ch_in0 to ch_in2          inputs, driven by the bench from 0 to vdd,
                                                       threshold vdd/2
en_drive                                               EN from 0 to vdd with 2 ns edges, into the
                                                       fixture's 1 kohm
enp_drive0 to enp_drive7                               ENP[7:0], as en_drive
rst_drive0 to rst_drive7                               RST[7:0], as en_drive
sel_drive0 to sel_drive2                               SEL[2:0], as en_drive
ready, ch0 to ch2, cal_ok0 to cal_ok7                  logic levels from 0 to 1 V
seq_en, seq_enp0 to 7, seq_rst0 to 7, seq_sel0 to 2    EN, ENP, RST and SEL as logic levels from 0 to
                                                       1 V
biref, from vdd to iref                                bench reference current of 1 uA, switched by EN
=====================================================  ==============================================

tests/seq8_path.test runs an ordinary scan through benches/sequencer8.spice (the deck tests/cases/seq8_path.sp) from a copy of the project under a folder whose name holds capitals, once with the image and once without it.

Verification
------------

The seq bench (scripts/seq.tcl, a command bench with no corners) runs the single-channel sequencer through d_cosim around the Verilog-A channel model (model/phr_channel_model.va with its default parameters). EN and FG_RST reach the model through dac_bridge outputs of 2 ns edges and 1 kohm, and VOUT carries the 2 pF sampling load. The bench clock is gated in the deck, so that in the clock-stop cases it stops at the edge that takes EN low. The checks read ngspice's wrdata output with the procedures of scripts/sequence.tcl and take N_LEAD, N_RST and N_SETTLE from the reset test, which prints them from the elaborated design. Each failing check is printed with its case, and their number is the figure failures.

=====================================  ===========================================================================
Case                                   Checks
=====================================  ===========================================================================
calibration                            EN within three edges of WAKE, FG_RST after N_LEAD cycles for N_RST, READY
                                       N_SETTLE cycles later and no earlier than VOUT settling within 0.5 % of its
                                       final value, CAL_OK with READY and after WAKE falls, EN and READY falling
                                       with WAKE
ordinary                               no FG_RST, READY N_SETTLE cycles after EN and after VOUT settles, CAL_OK
                                       kept
cut_lead, cut_reset_0 to _19,          WAKE dropped before the reset, at every cycle of the reset and in the settle
cut_settle                             interval: the reset runs its N_RST cycles, EN falls after it, READY stays
                                       low, CAL_OK is cleared
power_loss_awake, _reset, _idle        RST_N awake after a calibration, in a reset and in sleep: every output low
                                       and CAL_OK kept low
clock_stop_ordinary, clock_stop_cut    clock stopped at the edge that takes EN low, after an ordinary wake and
                                       after a calibration cut in its reset: EN and FG_RST stay low
every case, and the whole run          FG_RST never high while EN is low for longer than 1 ns
=====================================  ===========================================================================

The reset test (benches/seq_reset.sv, run by the same bench in Icarus) holds RST_N low with the other inputs unknown, then with WAKE and CAL high and the clock running, then with the clock unknown, and finally releases it in sleep. It counts outputs that are X or Z at each of these four points, and their number is the figure unknown_outputs.

The seq8 bench (scripts/seq8.tcl, a command bench with no corners) runs the eight-channel image through benches/sequencer8.spice around eight instances of the channel model (gain 3.72, offset 0), each woken by its own ENP and reset by its own RST through 1 kohm, with its own surface potential and its own held-gate capacitors. A behavioural selector passes the model chosen by SEL to the 2 pF sampling load while EN is high. The bench reads the sequencer's outputs as events from ngspice's value-change dump of the digital nodes, and VOUT from wrdata. It takes CHANNELS, N_LEAD, N_RST, N_WAKE, N_SETTLE, N_MUX and N_READ from benches/seq8_reset.sv and checks every edge against the rules above from the edges before it, so a change of the counts moves the expected times with them. Every READY it checks must rise exactly on the latest of N_WAKE after EN, N_SETTLE after its pair's enable or reset and N_MUX after SEL's move. It follows the expected CAL_OK bits and held gate levels through the schedule, and checks CAL_OK[7:0] before and after every case and VOUT at the end of every valid interval against the selected channel's level within 2 mV.

========================================  ===========================================================================
Case                                      Checks
========================================  ===========================================================================
power_on                                  every output low and known after RST_N
single_calibration (channel 5)            EN and ENP[5] only, SEL and CH at 5, RST[5] after N_LEAD for N_RST,
                                          READY N_SETTLE after the reset and held until WAKE falls, CAL_OK[5]
                                          with READY
scan_ordinary                             every step's ENP, SEL, READY and CH edges, eight READY pulses, READY no
                                          earlier than VOUT settling within 0.5 %, VOUT of the selected channel,
                                          EN low after the scan while WAKE stays high, only CAL_OK[5] high, the
                                          eighth READY at most 100 us after WAKE
single_ordinary (channel 2)               the mode changed between wakes: ENP[2] only, READY N_WAKE after EN
scan_calibration                          every pair's reset after its lead and inside its step, READY N_SETTLE
                                          after the reset, CAL_OK[k] cleared by the reset and set with READY
scan_read                                 calibrated read with SCAN and CH_IN moved while awake, which the wake
                                          ignores
cut_0_0 to cut_7_19                       WAKE dropped at every cycle of every pair's reset: the reset runs its
                                          N_RST cycles with ENP[k] and EN held, the next pair sleeps within the
                                          synchroniser's delay, no READY for pair k, CAL_OK[k] low, earlier bits set
                                          and later ones kept
cut_read, cut_settle                      WAKE dropped while pair 3 is read and in pair 2's settling after its reset:
                                          EN, ENP and READY fall within the synchroniser's delay, CAL_OK[2] low
cut_lead                                  SINGLE calibration of channel 3 cut before its reset: no RST, CAL_OK[3]
                                          kept
power_loss, scan_after_loss               RST_N in pair 1's reset: every output low, every CAL_OK bit cleared, and
                                          an ordinary scan after it
the whole run                             at most two ENP high, at most one RST, RST[k] only with ENP[k], ENP[k]
                                          only with EN, no unknown output after reset, the number of READY pulses
========================================  ===========================================================================

The eight-channel reset test (benches/seq8_reset.sv) holds RST_N low as the single channel's does, with SCAN high as well, releases it in sleep and then clocks four edges with CAL, SCAN and CH_IN unknown while WAKE is low. It counts unknown outputs at these five points.

Results
-------

In a run of the seq bench (`signoff sim signoff/phr_channel.toml seq`, with CHANNELS = 1, on the uncommitted tree above cbcd39a) all 32 cases passed with no unknown output, and READY came at least 7.45 us after VOUT had settled within 0.5 %, in the ordinary wake. Its wrdata traces were byte for byte those of the same run on cbcd39a, through signoff sim and through `tclsh scripts/seq.tcl` alike. The planted fault tests/faults/seq_reset_cut_short.patch, which ends the reset when WAKE falls, gave 20 failures in `tclsh scripts/seq.tcl` on a patched copy of the same tree.

In a run of the seq8 bench (`signoff sim signoff/phr_channel8.toml seq8`, on the same tree) all 171 cases passed with no unknown output. The run simulated 30.1 ms of bench time, ngspice took 125 s and the whole bench 3 min 10 s. READY came at least 5.44 us after VOUT had settled within 0.5 %, for channel 4 of the ordinary scan.

=====================================  =========
Figure                                 Value
=====================================  =========
failures                               0
unknown_outputs                        0
WAKE to the eighth READY, ordinary     90.51 us
WAKE to the eighth READY, calibration  320.50 us
=====================================  =========

The planted fault tests/faults/seq_sel_with_ready.patch, which drops READY on the edge that moves SEL, gave 1492 failures in `tclsh scripts/seq8.tcl` on a patched copy of the same tree. The fault's row was not run through `signoff run signoff/phr_channel8.toml --only faults` with these counts.

Flow
----

scripts/flow.tcl runs the stock OpenROAD flow on sky130_fd_sc_hd with flow/config.mk and flow/phr_seq.sdc for the single channel, or with the configuration and constraints given on its command line. flow/config8.mk defines PHR_SEQ_SCAN, sets CHANNELS = 8 and the eight-channel counts as top-level parameters and places the block on a 120 um square die, and flow/phr_seq8.sdc adds SCAN and CH_IN to the constrained inputs. Each configuration is timed at the slow and fast corners of the library, each alone, with the 5 % derate of its SDC.

The single channel's configuration routed without violations in a run of `tclsh scripts/flow.tcl` with SIGNOFF_DIR set, before the wake counter was added, and the flow was not run again for it. The eight-channel configuration with its present counts routed without violations in a run of the flow8 bench (`signoff sim signoff/phr_channel8.toml flow8`, on the uncommitted tree above cbcd39a), which took 3 min 18 s. The flow's elaborated design compares the counters with 24, 14 and 5, which are N_WAKE, N_SETTLE and N_MUX less one.

=============  ==========  ===================  ==================
Configuration  Violations  Setup slack, slow    Hold slack, fast
=============  ==========  ===================  ==================
CHANNELS = 1   0           797.51 ns            0.098 ns
CHANNELS = 8   0           795.78 ns            0.101 ns
=============  ==========  ===================  ==================

The eight-channel block placed 4536 um2 of cells at 46 % utilization. For the single channel, Yosys (read_slang, synth -noabc) gives the same 246 cells, type by type, with and without the wake counter, because the counter drives nothing when CHANNELS = 1.
