phr_channel8
============

phr_channel8 reads eight sensing gates through one difference amplifier. Each channel is a phr_pair with its own sensing and reference floating gates, so the rejection, hold and crossing of a channel are those of the single channel. The eight pairs share one phr_bias (NBIAS, NCAS and VRST), and phr_mux8 connects the selected pair's two follower outputs to the S and R inputs of one phr_diffamp. The wake sequencer phr_seq, built with CHANNELS = 8, wakes the pairs one step ahead of the read, selects them in turn and raises READY for each channel once VOUT has settled.

.. code-block:: text

   pair 0 ─ SHS0, OUTR0 ─┐
   pair 1 ─ SHS1, OUTR1 ─┤  phr_mux8        S, R
      ...                ├─ (two 8:1) ────────── phr_diffamp ── VOUT
   pair 7 ─ SHS7, OUTR7 ─┘  SEL[2:0], EN
   phr_bias ─ NBIAS, NCAS and VRST to every pair, IBA to the op-amp
   phr_seq (CHANNELS = 8) ─ EN, ENP[7:0], RST[7:0], SEL[2:0], READY, CH[2:0], CAL_OK[7:0]

spice/phr_channel8.spice assembles the top from the drawn leaves. The pairs stand in a column at a pitch of 82 um with the mux beside its middle, and the routes from the pairs to the mux (91 to 337 um of met2), the bias lines along the column (700 um) and the short routes to the difference amplifier are estimated wire loads in that netlist. A top-level layout would need a router and is not drawn.

Ports
-----

==============  =========  ===================================================================
Port            Direction  Description
==============  =========  ===================================================================
VDD, VSS        supply     1.62 to 1.98 V
IREF            in         1 uA reference current, present while EN is high
EN              in         enable of the bias, the mux and the difference amplifier
ENP0 to ENP7    in         enable of pair k
RST0 to RST7    in         floating-gate reset of pair k, only while ENP k is high
SEL0 to SEL2    in         channel connected to the difference amplifier, SEL0 least significant
FGS0 to FGS7    inout      sensing floating gate of channel k
SHD0 to SHD7    out        shield drive of channel k's sensing plate
REFE            in         reference electrode shared by the eight channels, 0.6 to 1.2 V
VOUT            out        VDD/2 + 4 (V_S - V_R) of the selected channel, into 2 pF
==============  =========  ===================================================================

Every control input is 1.8 V logic from phr_seq, whose eight-channel ports, modes and counts are described in sequencer.rst.

Operation
---------

An ordinary SCAN wake raises EN, ENP0 and ENP1 with SEL = 0. Step k selects channel k and wakes pair k + 1, so every pair is awake a whole step before it is read and no more than two pairs are awake at once. READY for channel k rises when VOUT has settled, and VOUT stays valid until one cycle after READY falls, because SEL moves and ENP k falls only one cycle later. After the eighth step every enable falls. A calibration SCAN wake resets each pair inside its step, after the pair has settled and before its READY, and sets that channel's CAL_OK bit with its READY. A SINGLE wake reads, and if asked calibrates, the one channel on CH_IN.

.. code-block:: text

   cycle      0                        25 28    34 37    43 46     73    79 82    88 91
   EN      ___================================================ // ===================___
   ENP[0]  ___============================____________________ // ______________________
   ENP[1]  ___=====================================___________ // ______________________
   ENP[2]  _______________________________==================__ // ______________________
   ENP[7]  ___________________________________________________ // _==================___
   READY   ____________________________==_______==_______==___ // _______==_______==____
   SEL, CH    0...........................1........2........3. // .6........7...........

The first READY waits 25 cycles from EN, twice the 12.5 us in which the bias, the difference amplifier and the first two pairs settle together. A later READY comes 6 cycles after SEL moves, when its pair has been awake for 15 cycles, more than twice the 6.9 us of a pair that wakes with the bias already up. The mux step settles within 1.44 us and the disturbance of the next pair's wake within 0.85 us. The settling times are measured by the scan bench at every corner (the note Settling times of the eight-channel scan), and the counts are set to twice the worst.

The mux's pass devices are native nfet_03v3_nvt and pfet_01v8 transmission gates (mux8.rst), whose on-resistance stays below 0.8 kohm over each corner's follower window and whose off switches leave under 1 pA on S and R although the parked pairs hold their outputs at VDD.

Testbenches
-----------

=============  =====================================================================================
Bench          What it runs
=============  =====================================================================================
scan           a calibration scan at pH 7 and five ordinary scans: a at pH 7 + d_k and b at pH 7 - d_k
               for the even channels and the other way round for the odd ones (d_k = 3 pH x 0.78^k,
               so that every channel steps by its own amount), c equal to b (control, channels at
               pH 4.0, 5.2, 5.9 and 6.4 and at 7.5, 8.1, 8.4 and 9.3), d as c with channel 3 down by 114 mV (crosstalk) and e as c with the
               electrode 50 mV up (rejection); readings at each READY's rise (gain) and fall (control,
               crosstalk, rejection), each checked against the channel on CH; settling times from
               scripts/scan.tcl
sleep8         an ordinary scan, then 10 ms with the clock stopped; supply current from 5 to 10 ms
linearity8     a SINGLE calibration wake of channel 5, then 13 surface levels over 228 mV, endpoint
               line of VOUT against the surface (scripts/linearity.tcl)
seq8, flow8    the sequencer's self-checking bench around eight channel models, its reset test in
               Icarus, and the stock OpenROAD flow with CHANNELS = 8 (sequencer.rst)
=============  =====================================================================================

Every deck holds the gates with gmin of 1e-18 S and abstol of 1e-16 A at the configuration's reltol of 1e-4. The scan and linearity benches clock the sequencer with a windowed sine, which sets no breakpoint, so the sequencer sees each edge at most one maximum step (0.25 us) late (the note Run time of the eight-channel scan).

Results
-------

The figures below are from the whole CI run at revision 5bebf4a (``.ci/run`` on a clean clone with an empty HOME, 22 minutes), with the pair, the difference amplifier, the bias and the mux extracted from their layouts. signoff/phr_channel8.toml and signoff/phr_mux8.toml both ended SIGNOFF PASS. The scan rows take three mismatch samples at tt. signoff takes no fewer than two samples a row and CI holds no more runs, so ss and ff run once without mismatch, and the single channel's rejection rows keep their twenty samples there. The control scan holds channels 0, 2, 4 and 6 below pH 7 (down to pH 4) and the others above.

==========================================  =================  ============  =============  ============
Row                                         Limit              tt (3)        ss             ff
==========================================  =================  ============  =============  ============
Gain of every channel, V/V                  3.496 to 4.104     3.721-3.731   3.733-3.735    3.709-3.716
Crosstalk at the surface, mV                at most 0.114      0.0079        0.0040         0.0044
Control scan at VOUT, mV                    at most 0.05       0.041         0.023          0.030
Ordinary scan, us                           at most 100        90.50-90.63   90.62          90.65
Calibration scan, us                        none               322.5-322.7   322.5          322.6
Average scan current, uA                    at most 60         35.7-36.8
Rejection of the worst channel, dB          at least 40 (tt),  48.7          41.6           48.9
                                            30 (ss, ff)
Nonlinearity of channel 5, % of span        at most 0.5        0.016         0.025          0.033
Sleep current, uA                           at most 0.5                                     0.050
==========================================  =================  ============  =============  ============
