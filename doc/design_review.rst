Design review
=============

The plan of phr_channel was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan at the worst corner and reported only faults that they could show. The plan was fixed, and each fault is kept below with the case that broke it, its severity, the fix and the run that covers it. A second reading of the plan and the specification found four more cases, which follow in their own table. Every run named here is a bench of signoff/phr_channel.toml unless it says otherwise.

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
     - M1 is pfet_01v8 at L = 0.25 um and W = 100 um, so V_SG is 0.68 V at 2 uA (tt, 37 C). VRST follows V_SG of M1 through a replica in phr_bias. REFE is held within 50 mV of its calibration value.
     - channel bench at ss prints the gate and follower-output margins (follower_top_margin_v); run once outside CI with ``signoff sim signoff/phr_channel.toml channel --corner ss``
     - yes
   * - DR-2
     - serious
     - A pfet mirror over an nfet input pair leaves the pair out of saturation above about 1.0 V of input common mode at ss, 0 C.
     - The op-amp mirror is pfet_01v8_lvt. A block run of the op-amp outside the configuration gave a V_DS margin of the pair of 0.18 V or more from 0.9 to 1.5 V of common mode at tt, ss and ff, the least at ss and 1.5 V.
     - stability bench at both common-mode extremes (phase margin only, the pair's margin is not printed yet), gain bench
     - partly
   * - DR-3
     - serious
     - The 80 x 80 um sensing plate has 53 fF to substrate that nothing bootstraps, which cuts the coupling to 0.76 and the rejection to 12 dB.
     - The ISFET bench model carries the plate with 464 fF to a met4 shield and 2 fF to VSS. SHS drives the shield from the sensing follower, and FGR carries an equal 464 fF dummy driven by the reference follower, with 2 fF to VSS beside it.
     - gain and rejection benches
     - yes
   * - DR-4
     - serious
     - With VRST off in sleep the reset nfet sees V_GS = 0 and the gate is lost within 10 ms at ff, 70 C.
     - VRST is held through sleep by a keeper of a few nA. The reset switch is a transmission gate of L = 2 um devices, whose off nfet sees V_GS of -VRST or less.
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
     - sequencer bench (not built yet)
     - no, waits for the sequencer
   * - DR-7
     - serious
     - The drift allocation was divided by the whole gate capacitance instead of the passivation, so it allowed 0.25 fA where 0.2 fA of difference between the gates is the limit.
     - Drift is budgeted as I t / C_pass against 201 fF. Both gates are built alike, so their leakage cancels.
     - drift bench (stretch row)
     - yes
   * - DR-8
     - serious
     - A 5.4 um2 follower device makes 25 to 28 uV of flicker noise per gate, and the channel total exceeds 50 uV.
     - M1 is 25 um2, the mirror devices that set its current are 16 um long, and the op-amp input devices are 40 um2 each. The bench prints 75 uV at tt and 173 uV at ss, dominated by flicker noise of the bias branches that feed each follower and of the follower's own mirror.
     - noise bench (stretch row)
     - yes
   * - DR-9
     - serious
     - A 1 s hold with the 1 MHz clock or the default maximum step takes 1e7 time points, past the run's 30-minute limit.
     - Hold benches run without a clock or sequencer, with a maximum step of 1 ms, and state their minutes.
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
     - wake bench with the sequencer (the bench drives READY at its planned time until the sequencer lands)
     - partly, waits for the sequencer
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
     - sequencer bench (not built yet)
     - no, waits for the sequencer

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
     - It holds. Awake, the loss acts on the unbootstrapped part of the gate alone, 3.8 times more than in sleep. The first reset gate lost 31 mV of awake common mode per 1 s sleep at ff and 70 C. The drain junctions of the reset gate are now balanced and the loss is 0.54 mV per 1 s sleep (drift bench at ff, 70 C, gate voltages read at both wakes). No limit for the time between buffer calibrations is set, and no bench starts a wake with that charge already lost.
     - signoff/pending (hold_accumulation)
     - still open
   * - 2
     - A calibration at high supply and temperature leaves no headroom at low supply and cold.
     - It holds, and is worse than the case states. V_SG of M1 does not depend on the supply, but it moves from 0.604 V at 70 C to 0.775 V at 0 C (tt, a DC run of the follower alone with its gate at 0.45 V), and the bootstrap multiplies the change by 3.8 on the follower output (a copy of the wake bench with the reference current raised after calibration). A calibration at 70 C and a wake at 0 C would put both outputs about 0.65 V higher. The fix changes the plan (a V_SG held against temperature, or a bounded temperature range between calibrations) and waits for review.
     - signoff/pending (cross_calibration)
     - still open
   * - 3
     - A supply change after calibration reads as a pH change.
     - It holds for a reading against a fixed reference. The port table now states that VOUT is referred to VDD/2 and that the system must measure VDD on every wake. The supply_step bench calibrates at 1.98 V and wakes at 1.62 V at pH 7. In the whole run VOUT alone moves by the equivalent of 47 mV at the surface at every corner, and VOUT - VDD/2 by -0.10 to 0.21 mV. The project's own row holds that shift within 2 mV.
     - supply_step bench and row
     - fixed
   * - 4
     - Stopping the clock as WAKE falls leaves EN and FG_RST high for the whole sleep.
     - The sequencer is not built. Its description in the README says that CLK must run until EN is low, and its bench must stop CLK at the earliest permitted edge after an ordinary wake and after a calibration cut during reset, then check EN and FG_RST.
     - signoff/pending (seq_clock_stop)
     - not built yet
