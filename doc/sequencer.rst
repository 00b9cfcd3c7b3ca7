Wake sequencer
==============

phr_seq (rtl/phr_seq.sv) drives the channel's EN and FG_RST from the system's WAKE and CAL. It is a five-state machine (sleep, lead, reset, settle, awake) on the 1 MHz bench clock, with one counter shared by its three intervals (N_LEAD, N_RST and N_SETTLE). WAKE and CAL are asynchronous to CLK and pass through two-stage synchronisers, so EN rises on the third clock edge after WAKE. RST_N clears every register at once and is released on the clock through a two-stage synchroniser of its own, so that no register leaves reset on an edge of its own choosing.

Ports
-----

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

Parameters
----------

========  =======  ===========================================================
Name      Default  Meaning
========  =======  ===========================================================
N_LEAD    10       cycles from EN to FG_RST, for the followers to settle
N_RST     20       cycles of FG_RST
N_SETTLE  17       cycles from the end of the reset, or from EN, to READY
========  =======  ===========================================================

Operation
---------

An ordinary wake raises EN and, N_SETTLE cycles later, READY. A calibration wake raises EN, then FG_RST after N_LEAD cycles for N_RST cycles, and N_SETTLE cycles after the reset raises READY and CAL_OK together. CAL_OK is cleared when a calibration starts, so a calibration that does not complete leaves it low. READY and EN fall on the third edge after WAKE falls.

A calibration whose reset has started runs the reset to its end before EN falls, even if WAKE has fallen, so the held gates are never left tied to VRST in sleep. FG_RST is gated by EN as well, so it cannot be high while EN is low. RST_N clears every output, CAL_OK included, because calibration is lost with the supply. The system must keep CLK running until EN is low and may stop it at the first edge after which EN is low.

Co-simulation
-------------

ngspice's d_cosim reorders separate ports, so rtl/phr_seq_cosim.sv packs CLK, RST_N, WAKE and CAL into seq_in[3:0] and EN, FG_RST, READY and CAL_OK into seq_out[3:0]. d_cosim takes each vector in its instance line most significant bit first. `make cosim` builds build/seq/phr_seq_cosim.vvp with Icarus Verilog. ngspice folds the model line to lower case, path and all, so benches/sequencer.spice links the image into each run folder under a lower-case name before the analysis starts and names it there without a folder, and a deck whose link cannot be read quits with status 1 at once (doc/notes/cosim-path-case.rst). The seq bench copies the image into its run folder for the same reason.

Verification
------------

The seq bench (scripts/seq.tcl, a command bench with no corners) runs the sequencer through d_cosim around the Verilog-A channel model (model/phr_channel_model.va with its default parameters). EN and FG_RST reach the model through dac_bridge outputs of 2 ns edges and 1 kohm, and VOUT carries the 2 pF sampling load. The bench clock is gated in the deck, so that in the clock-stop cases it stops at the edge that takes EN low. The checks read ngspice's wrdata output with the procedures of scripts/sequence.tcl and take N_LEAD, N_RST and N_SETTLE from the reset test, which prints them from the elaborated design. Each failing check is printed with its case, and their number is the figure failures.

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

In a run of the seq bench alone (`signoff sim signoff/phr_channel.toml seq -j 1`) all 32 cases passed with no unknown output, and READY came at least 8.05 us after VOUT had settled within 0.5 %, in the ordinary wake. The planted fault tests/faults/seq_reset_cut_short.patch, which ends the reset when WAKE falls, gave 20 failures in the same bench on a patched copy.
