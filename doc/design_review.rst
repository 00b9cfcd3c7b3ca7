Design review
=============

The plan of phr_channel was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan at the worst corner and reported only faults that they could show. The plan was fixed, and each fault is kept below with the case that broke it, its severity, the fix and the run that covers it. A second reading of the plan and the specification found four more cases, a review of the first cut and of the change to the held gates found eleven more faults, and a review of the built channel and of the plan for the drawn leaves and the eight-channel version found eleven more. Each follows in its own table. Every run named here is a bench of signoff/phr_channel.toml unless it says otherwise.

Faults found in the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 20 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Run exists
   * - DR-1
     - serious
     - With a long-channel follower device (V_T about 1.05 V) the follower output at ss, 0 C and 1.62 V leaves no room above it for pH 4 with a reference step.
     - M1 is pfet_01v8 at L = 0.18 um and W = 29 um (the specification's 44 fF gate), so V_SG is 0.80 V at ss, 0 C and 0.67 V at tt. VRST follows V_SG of M1 over process through a replica in phr_bias (DR-16). REFE is held within 50 mV of its calibration value.
     - channel bench at ss prints the gate and follower-output margins (follower_top_margin_v); run once outside CI with ``signoff sim signoff/phr_channel.toml channel --corner ss``
     - yes
   * - DR-2
     - serious
     - A pfet mirror over an nfet input pair leaves the pair out of saturation above about 1.0 V of input common mode at ss, 0 C.
     - The op-amp mirror is pfet_01v8_lvt and the input pair nfet_01v8_lvt (DR-19). The stability bench prints the pair's V_DS margin at both common-mode extremes, 0.23 V or more.
     - stability bench at both common-mode extremes (opamp_pair_margin row), gain bench
     - yes
   * - DR-3
     - serious
     - The 80 x 80 um sensing plate has 53 fF to substrate that nothing bootstraps, which cuts the coupling to 0.76 and the rejection to 12 dB.
     - The ISFET bench model carries the plate with 74.5 fF to a met1 shield, 253 fF from the shield to the substrate and 2 fF to VSS (DR-15, DR-25). SHD drives the shield at the sensing gate's level, and FGR carries an equal MIM dummy and substrate load driven the same way by the reference follower.
     - gain and rejection benches
     - yes
   * - DR-4
     - serious
     - With VRST off in sleep the reset nfet sees V_GS = 0 and the gate is lost within 10 ms at ff, 70 C.
     - VRST is held through sleep by a keeper of a few nA. The reset switch is a transmission gate of an L = 2 um nfet and an L = 8 um pfet, whose off nfet sees V_GS of -VRST or less (DR-21).
     - channel bench (1 s sleep with the clock stopped between the calibration and the ordinary wakes, every corner), drift bench
     - yes
   * - DR-5
     - serious
     - ngspice puts gmin of 1e-12 S across every junction, so a held gate relaxes with a 0.1 s time constant and a 1 s hold reports about 110 mV whatever the devices do.
     - Every bench that holds a gate sets gmin = 1e-18 S and abstol = 1e-16 A and says so. The noise bench gives each gate a stated noiseless 1e18 ohm path to VRST. The stability bench must set its gates 0.16 V away from VRST against the leakage of the off reset gates (about 2e14 ohm at tt), so its stated noiseless paths are 1e12 ohm, whose pole with the gate lies at 0.2 Hz, below its sweep. The drift bench carries a control node whose only leak is gmin.
     - drift bench (control_mv)
     - yes
   * - DR-6
     - serious
     - WAKE falls during a calibration reset and the clock stops, so FG_RST stays high and ties both gates to a dead VRST.
     - FG_RST is gated by EN, and a calibration once started runs to the end of its reset before EN may fall. CAL_OK is cleared by RST_N and by any cut calibration.
     - seq bench: WAKE dropped at every cycle of the reset, FG_RST never high while EN is low, CAL_OK cleared (cut_reset cases)
     - yes
   * - DR-7
     - serious
     - The drift allocation was divided by the whole gate capacitance instead of the passivation, so it allowed 0.25 fA where 0.2 fA of difference between the gates is the limit.
     - Drift is budgeted as I t / C_pass against 201 fF. Both gates are built alike, so their leakage cancels.
     - drift bench (stretch row)
     - yes
   * - DR-8
     - serious
     - A 5.4 um2 follower device makes 25 to 28 uV of flicker noise per gate, and the channel total exceeds 50 uV.
     - M1 keeps the specification's 44 fF gate (5.2 um2, DR-23). The mirror devices that set its current are 16 um long, the bias sinks 10/8 um, and the op-amp input devices 40 um2 each. The bench prints 39.2 to 44.2 uV over the corners in the whole CI run, about half of it M1's own flicker noise.
     - noise bench (stretch row)
     - yes
   * - DR-9
     - serious
     - A 1 s hold with the 1 MHz clock or the default maximum step takes 1e7 time points, past the run's 30-minute limit.
     - The drift, crossing and hold benches run without a clock or sequencer. The channel bench co-simulates the sequencer and stops its clock in sleep once EN is low. Every hold runs with a maximum step of 1 ms and states its minutes.
     - CI time of the whole run, recorded in the README
     - yes
   * - DR-10
     - minor
     - Power-down switches in the VDD and VSS legs of the array add 1.7 % to the ground leg at ss, 0 C.
     - The switches are estimated at under 0.1 % of 4 units (a unit is 206 kohm at tt). VOUT is referred to VDD/2 by construction, and no midpoint port is brought out.
     - rejection bench with mismatch
     - yes
   * - DR-11
     - minor
     - The sensitivity is 42 mV/pH at 70 C, so pH 4 to 10 spans more than 228 mV there.
     - Linearity is judged over a 228 mV surface span at every temperature. The bench scales its pH steps from two spare sensors at pH 4 and 10.
     - linearity bench
     - yes
   * - DR-12
     - minor
     - READY may rise before the output has settled.
     - The wake figure is the later of READY and the output within 0.5 %, counted from WAKE.
     - wake bench with the sequencer co-simulated, READY taken from phr_seq
     - yes
   * - DR-13
     - minor
     - A 0.35 um wide res_high_po unit has 0.36 % mismatch.
     - The unit is res_high_po_0p69 of L = 435 um, about 300 um2.
     - rejection bench with mismatch
     - yes
   * - DR-14
     - minor
     - On power loss with REFE still held, the reset pfet's well falls with VDD and its junction conducts.
     - Calibration is lost on power loss. CAL_OK is cleared by RST_N, and the system must run a calibration wake first.
     - seq bench: RST_N awake, in a reset and in sleep (power_loss cases)
     - yes

Faults found in the first cut and in the held-gate change
---------------------------------------------------------

The first cut was read as netlists and runs, and the change to the held gates was reviewed before it was built. The figures come from the whole CI run of signoff/phr_channel.toml at tt, ss and ff, with the core extracted from its layout, unless a cell says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 20 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Run exists
   * - DR-15
     - serious
     - Each held gate carried about 680 fF bootstrapped to its follower output, so a calibration at 70 C and a read at 0 C raised both followers by about 0.65 V, out of the window at 1.62 V.
     - M1 has the specification's 44 fF gate (29/0.18 um), the sensing plate's shield is met1 (74.5 fF to the plate) and the reference dummy a MIM capacitor of the same value. The bootstrap factor fell from 3.8 to 1.54. The crossing still missed by about 55 mV at each end, so the shield and dummy are now driven at gate level (M20 to M22 in each follower) and the follower window is wider (M3 32 um, M4 24 um, M6 24 um). The full 0 to 70 C crossing holds with 27 mV at the top at ss and 31 mV at the bottom at ff (three recorded attempts, see the crossing-attempts note).
     - crossing bench (own rows), both directions, tt, ss and ff
     - yes
   * - DR-16
     - serious
     - VRST was 10/13 of VDD less a replica V_SG, so a calibration at 1.98 V left the followers 0.28 V higher than one at 1.62 V.
     - VRST is two nfet diodes less a replica of M1 at its current density, referred to VSS. It moves less than 4 mV between 1.62 and 1.98 V (block run of the bias).
     - crossing bench with pH 4 and 10 and the electrode 50 mV up and down, supply_step row
     - yes
   * - DR-17
     - serious
     - Noise of V_SG reached the surface 4.4 times over, and the bias branches' flicker noise dominated the noise row.
     - C_total / C_pass is now about 1.58. The bias sinks are 10/8 um. The noise bench prints 39.2 to 44.2 uV over the corners. The first cut's 173 uV came from gates that sat at VDD/2 because the bench set no gmin (noise-operating-point note).
     - noise bench (stretch row)
     - yes
   * - DR-18
     - serious
     - No interval between buffer calibrations was set, and ordinary wakes never reset the gates.
     - T_cal is the interval that keeps the awake common-mode loss within 35 mV at ff and 70 C. With the surface at the calibration pH the hold bench prints 28.3 s, and 50 to 89 s at 37 C, in the CI run at 5bebf4a (59.8 s at ff and 70 C on the schematics in an earlier run). The loss is the residual of the reset gate's two drain junctions, about 0.1 fA per gate on the schematics, which no size change removes (hold-leakage-sources note), and the drawn drain's perimeter, 0.16 % short on the 5 nm grid, doubles it (layout-junction-balance note). The interval serves a bench, not an implant, and a reset switch of another kind is the next step.
     - hold bench (own rows)
     - yes, figure stated
   * - DR-19
     - serious
     - The op-amp's 0.9 V input floor put the follower's floor at 0.92 V at 1.62 V and left a window of 0.27 V.
     - The input pair is nfet_01v8_lvt. Its range reaches 0.70 V at ss, 0 C and 1.62 V, below the follower's own floor. The pair's V_DS margin is a row of its own (0.231 V or more).
     - stability bench (opamp_pair_margin), crossing bench (crossing_pair_margin)
     - yes
   * - DR-20
     - serious
     - ngspice holds one temperature a run and carries node voltages between runs, so a crossing bench can recalibrate or drop the term under test.
     - The second run starts in sleep from the first run's sleep gate voltages and puts back the change of M1's gate charge with temperature, with the residual bounded at 1.9 mV. A control pair at one temperature matches one continuous run within 0.29 mV. The change of V_S - V_R across the crossing is printed (up to 6.0 mV at ff) and left to the error budget.
     - crossing bench (crossing_control, crossing_shift)
     - yes
   * - DR-21
     - serious
     - A VSS-referred VRST near 0.45 V weakens the off reset nfet, and its channel could leak the whole hold budget.
     - In sleep the keeper holds VRST near the gates' sleep level, 0.82, 0.65 and 0.98 V at tt, ss and ff, so the off reset channel sees a few tens of millivolts. The off reset pfet's gate sits 0.26 to 0.42 V above the keeper's VRST, an lvt diode below a copy of the keeper's level plus one pfet diode, so it stays above both of the pfet's terminals over pH 4 to 10 and well below the gate-induced drain leakage of a gate at VDD (reset-pfet-leakage and reset-gate hold level notes).
     - hold bench (switch V_DS printed), drift bench with the surface at pH 4, 7 and 10
     - yes
   * - DR-22
     - serious
     - The sensor's own leakage lands on FGS alone and does not fall with temperature.
     - The hold bench runs with the electrode at 0.6 and 1.2 V, at 37 and 70 C. The differential loss is 0.26 mV per 1 s sleep at the surface or less with the surface at the calibration pH, and the drift bench gives 0.21 mV or less with it held at pH 4 or 10, against the 1 mV of the drift row.
     - hold bench (hold_differential_loss)
     - yes
   * - DR-23
     - serious
     - A 44 fF M1 is below the noise optimum, so the noise row may miss.
     - Kept. M1 makes about half of the output noise power, and the noise row is met through the bias branch (noise-contributions note).
     - noise bench (stretch row)
     - yes
   * - DR-24
     - minor
     - The held gate can fall to 0 to 0.1 V after a cold calibration and a hot read, and dipped to 0.04 V during a wake at ss.
     - A gate floor of 0.2 V is a row of the channel bench, and the crossing bench prints its own. The least gate voltage awake is 0.361 V at ss in the channel bench and 0.262 V in the crossing.
     - channel bench (gate_floor), crossing bench (crossing_gate_floor)
     - yes
   * - DR-25
     - minor
     - A met1 shield needs an 8 um overhang, and its 250 fF to the substrate loads SHS.
     - The sensor model carries the 8 um overhang's 253 fF from the shield to the substrate, and the reference drive carries an equal MIM load. The follower loop is judged with both on the schematic, 74.4 deg or more.
     - stability bench (follower_pm), rejection bench
     - yes

Cases from the second reading
-----------------------------

Each case was run in the shortest simulation that could show it. The figures come from the runs named in the table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 22 8

   * - Case
     - Failing case
     - Result and fix
     - Covered by
     - Status
   * - 1
     - Ordinary wakes never reset the gates, so common-mode leakage adds up over many sleeps until the followers leave their window.
     - It holds. The hold bench measures the loss per 1 s sleep at every corner, at 37 and 70 C and with the electrode at 0.6 and 1.2 V, and sets T_cal from it (28.3 s at ff and 70 C, surface at the calibration pH). Wakes whose gates start with the loss of T_cal in them, in both signs, keep their gain and margins at ss and ff (DR-18).
     - hold bench and rows
     - closed, T_cal stated
   * - 2
     - A calibration at high supply and temperature leaves no headroom at low supply and cold.
     - It held for the first cut (both outputs about 0.65 V higher). After the held-gate change and the gate-level drive of the shield and dummy, the crossing bench calibrates at one end of 0 to 70 C and 1.62 to 1.98 V and reads at the other, both ways, and every crossing row is met at tt, ss and ff (DR-15, DR-20).
     - crossing bench and rows
     - fixed
   * - 3
     - A supply change after calibration reads as a pH change.
     - It holds for a reading against a fixed reference. The port table now states that VOUT is referred to VDD/2 and that the system must measure VDD on every wake. The supply_step bench calibrates at 1.98 V and wakes at 1.62 V at pH 7. In the whole run VOUT alone moves by the equivalent of 47 mV at the surface at every corner, and VOUT - VDD/2 by 0.12 to 0.71 mV (run 4e0ae5a, with the sequencer co-simulated). The project's own row holds that shift within 2 mV.
     - supply_step bench and row
     - fixed
   * - 4
     - Stopping the clock as WAKE falls leaves EN and FG_RST high for the whole sleep.
     - CLK must run until EN is low (doc/sequencer.rst). The seq bench stops CLK at the edge that takes EN low after an ordinary wake and after a calibration cut during its reset, and checks that EN and FG_RST stay low.
     - seq bench (clock_stop cases)
     - fixed

Faults found in the built channel and in the plan for the drawn leaves and eight channels
-----------------------------------------------------------------------------------------

The built single channel was read as netlists, runs and cases kept outside the project, and the plan gained the drawn leaves and the eight-channel version. One reviewer with no part in the change worked cases by hand. Nothing was simulated in that reading except a ten-line deck for DR-26, copies of the channel, drift and hold benches for DR-27, and a transmission-gate sweep for DR-33. DR-26 to DR-28 concern the single channel and are closed here. DR-29 to DR-36 concern the eight-channel version and are closed by its benches, whose figures below come from the whole CI run of the eight channels (doc/notes/ci-time.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 20 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Run exists
   * - DR-26
     - serious
     - ngspice folds the d_cosim path to lower case, so a clone under a folder with a capital letter cannot open the sequencer's image, the co-simulation runs with no ports, and a long bench was seen to hang.
     - benches/sequencer.spice links the image into each run folder under a lower-case name in a control section of its own, which runs before any analysis, and quits with status 1 when the link cannot be read. The seq bench copies the image into its run folder (doc/notes/cosim-path-case.rst).
     - tests/cosim_path.test, from a folder whose name holds capitals, with and without the image; CI runs from such a folder
     - yes
   * - DR-27
     - serious
     - Ten ordinary wakes at the default reltol moved VOUT by about 0.9 mV at tt and ff, mostly the solver's charge error on the held gates, and no bench showed that its figure had converged.
     - Every bench runs at reltol of 1e-4 from the configuration, and ``make convergence`` runs every bench that holds a gate at 1e-4 and at 5e-5, at tt or at ff for the rows that only ff judges, and records the change of each figure (doc/notes/solver-convergence.rst). The hold bench prints the differential change per ordinary wake from ten wakes 1 ms apart and the differential loss per second apart, and the error budget carries the change per wake at one sample a second over T_cal.
     - hold bench (hold_differential_per_wake), ``make convergence``, error budget. Every figure converged to a tenth except the change per wake, which reads -0.2 to -5.2 uV at 1e-4 and moves by 16 to 48 % at three of four settings when the tolerance is halved (make convergence at b93ad14), and stands in signoff/pending (doc/notes/hold-per-wake-resolution.rst)
     - yes
   * - DR-28
     - serious
     - T_cal rests on the reset gate's n and p drain junctions cancelling, and the kit's models never move junction leakage with process, so no corner shows a ratio error of silicon.
     - ``make junction`` runs the hold bench at ff with the reset pfet drain's junction on the held gates scaled to 0.8 and 1.2 of the drawn one, and doc/junction_ratio.rst records T_cal at 70 C and at 37 C for each. At either ratio T_cal at ff and 70 C falls from 28 s to 0.36 s, and at 37 C from 50 s to 10 to 17 s (``make junction`` at 5bebf4a), as the failing case foresaw. The datasheet states T_cal against that ratio and that the models do not corner junction leakage. A reset switch whose leakage does not rest on that balance remains the fix, and it is not built.
     - ``make junction``, outside CI
     - yes
   * - DR-29
     - serious
     - Eight steps of twice the pair's wake miss the 100 us scan, two pairs woken ahead draw over 60 uA, and legs switched at their gates share charge with the bias lines.
     - The legs are switched in their drain path inside phr_pair (phr_sink), and phr_bias hands out gate lines only. Pair k+1 wakes a whole step before it is read. READY waits N_WAKE (25) cycles from EN, N_SETTLE (15) from its pair's enable and N_MUX (6) from the move of SEL, each twice the worst settling that the scan bench measures at tt, ss and ff (12.6, 7.3 and 0.65 us when the counts were set; the CI run at 5bebf4a gives 12.6, 6.9 and 1.44 us at worst). The ordinary scan takes 90.7 us and draws 36.8 uA at worst.
     - scan bench, which prints the pair wake, the pair settling, the mux settling and the neighbour's wake disturbance at every corner (scan_time, scan_current and settling rows of signoff/phr_channel8.toml); seq8 bench
     - yes
   * - DR-30
     - serious
     - One CAL_OK bit cannot say which channels hold a calibration.
     - CAL_OK[7:0], one bit a channel, cleared by RST_N and when its pair's reset starts, set when that reset has completed and its READY has come.
     - seq8 bench: power-on, SINGLE calibration, then SCAN, and WAKE dropped at every cycle of every pair's reset in a calibration scan (171 cases, 0 failures)
     - yes
   * - DR-31
     - serious
     - The edge that ends READY also moves SEL and drops ENP, so a sample taken at READY's fall races the mux.
     - READY falls one cycle before SEL moves and ENP[k] falls.
     - seq8 bench, with the planted fault that moves SEL at READY's fall (caught); scan bench, whose crosstalk and control readings are taken at READY's fall
     - yes
   * - DR-32
     - minor
     - ENP falling with WAKE while a reset finishes sets the gate at the parked level.
     - RST[k] only while ENP[k] is high, and ENP[k] and EN held until a started reset ends.
     - seq8 bench (WAKE dropped in every reset cycle)
     - yes
   * - DR-33
     - minor
     - A plain transmission gate has a dead band near 1.0 V at ss, 0 C, 1.62 V.
     - phr_mux8 passes the low part of the window through a native nfet_03v3_nvt and the top through a pfet_01v8 of L = 0.35 um. lvt pass devices were rejected because an lvt pfet facing a parked VDD leaks 270 nA per um at ff and 70 C (mux8.rst). R_on is at most 788 ohm over each corner's window (0.75 V to VDD - 0.15 V), and the seven off switches leave under 1 pA on S and R at ff.
     - phr_mux8's own rows (ron, leakage, select) from DC sweeps of the extracted mux
     - yes
   * - DR-34
     - minor
     - A calibration scan takes about 0.32 ms and cannot meet a 100 us row.
     - The scan row names the ordinary scan, and the calibration scan's time is printed (322.7 us).
     - scan bench (cal_scan_time rows)
     - yes
   * - DR-35
     - minor
     - 0.1 % of a 114 mV step is near what the default reltol resolves.
     - The scan bench runs at reltol of 1e-4 with a control scan identical to the one before it. With four channels below pH 7 and four above, the control moves every reading by at most 0.041 mV at VOUT, against 0.05, and the crosstalk is at most 0.0079 mV at the surface, against 0.114.
     - scan bench (scan_control and scan_crosstalk rows)
     - yes
   * - DR-36
     - minor
     - The single channel's 20-sample mismatch plan on eight channels would take 45 to 50 min of CI.
     - The eight channels are eight draws in one run, with three samples at tt. signoff takes no fewer than two samples a row, and two at ss and ff would not fit in CI, so ss and ff run once without mismatch. The scan runs are the longest single runs of CI, and the other configurations run at a lower priority beside them.
     - CI time, recorded in doc/notes/ci-time.rst
     - yes

Faults found in the drawn leaves
--------------------------------

The landed single channel with its three drawn leaves was read as configurations, netlists, layout pages and runs, and the whole CI, decks at three corners and the hold bench with the reset pfet drain's junction scaled to 0.8 and 1.2 were run again. DR-37 and DR-38 are planned after the eight channels and stand in signoff/pending. DR-39 was found later, in the hold with the surface away from pH 7, and is closed.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 20 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Run exists
   * - DR-37
     - serious
     - With the reset pfet drain's junction at 0.8 or 1.2 of the model's, the hold bench at ff gives a differential loss of 7.81 and -7.46 mV per second of sleep at 70 C, against 0.28 mV at the models' ratio and the drift row's 1 mV, so the drift row and T_cal hold only at the ratio that the kit's models give.
     - Planned: a hold that does not rest on two junction types cancelling, and the two gates matched in the capacitance that a lost charge sees.
     - ``make junction``, which is to print the differential loss and T_cal at 0.8, 1 and 1.2
     - next step
   * - DR-38
     - minor
     - The follower loops and four of the model's block runs use the leaf schematics although the pair and the diffamp are drawn, so the model's two rows are labelled schematic.
     - Planned: the block runs on the extracted leaves, and the follower loops judged on the extracted pair where the loop can be broken there.
     - model bench and stability bench
     - next step
   * - DR-39
     - serious
     - With the surface at pH 4 after calibration, the reset pfet's gate slept below the held gate, and 1 s at 70 C drifted 4.7 mV (ff, 1.62 V).
     - Gate held above both terminals from a keeper copy.
     - drift_surface rows, scan control
     - yes
