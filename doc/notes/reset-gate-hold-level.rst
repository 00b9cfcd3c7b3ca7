Reset pfet gate held below the held gate
========================================

Cause. The reset gate's inverter pulled the reset pfet's gate (RSTB) up to VRST through a long nfet diode, which cannot lift it to VRST: 50 us after a reset it sat at 0.22 to 0.36 V against VRST at 0.55 V (transient of the old reset gate alone at tt, ss and ff). The drift and hold benches calibrate in the pH 7 buffer and keep the surface there, so both held gates slept at VRST and the off pfet had nothing across it. With the surface moved to pH 4 after the calibration, the sensing gate sleeps about 0.1 V above VRST, the pfet's gate is then 0.3 V or more below its source on the gate, and about 1 fA runs from FGS to VRST. A surface at pH 10 puts the gate below VRST, where VRST is the pfet's source, so the loss is lopsided. The drift bench with the surface held at pH 4 and 10 after a pH 7 calibration (``signoff sim signoff/phr_channel.toml drift`` with ``--at hold_ph=4,7,10`` at tt, ss and ff at 70 C, and at ff with 1.62 V, extracted leaves, before the change) gave the 1 s drift below, in mV at the surface with the electrode at 0.9 V.

==================  ========  ========  ========
Case, 70 C          pH 4      pH 7      pH 10
==================  ========  ========  ========
tt, 1.8 V           -1.50     0.005     0.17
ss, 1.62 V          -2.16     -0.083    0.12
ff, 1.98 V          -1.04     0.13      0.26
ff, 1.62 V          -4.67     0.28      0.73
==================  ========  ========  ========

In the eight-channel scan the parked pairs' gates sit at their sleep level while EN keeps VRST at its awake level, so their reset pfets carried the same current for most of the scan. With the even channels read below pH 7 (channel 0 at pH 4), the control scan moved readings by up to 0.228 mV at VOUT against the 0.05 mV row (``signoff sim signoff/phr_channel8.toml scan --corner tt --samples 0``, before the change). It had read every channel above pH 7.

A DC sweep of the reset pfet alone (0.42/8 um with its drawn drain, ngspice with the kit's combined library at tt, ss and ff, 0 to 70 C, 1.62 and 1.98 V) bounds its gate. The channel leaks less than 0.01 fA into the gate once its gate is no more than 0.05 to 0.1 V below the higher of its two terminals, and gate-induced drain leakage stays below 0.01 fA while the gate is no more than about 0.8 V above the held gate. A gate at VDD, the first design, fails the second bound in sleep (reset pfet leakage note), and one at VRST, as a pfet pull-up from VRST would give, fails the first bound wherever the held gate sits above VRST, as the parked pairs' gates do through a scan.

Fix. Each reset gate now has its own copy of the bias keeper: a stack of two pfet diodes (16/0.5 um, each in its own well) over two nfet diodes (0.42/16 um) from VDD to VSS, at half the keeper's pfet width and twice its nfet length. The node between the pfet diodes, VHOLD, lies 0.41 to 0.57 V above the keeper's VRST, and the stack draws 0.004 to 2.7 nA (DC runs of the stack beside the keeper at tt, ss and ff, 0 to 70 C, 1.62 and 1.98 V). An nfet_01v8_lvt diode (1/0.5 um) from VHOLD pulls RSTB up, and the reset nfet's inverter pulls it down (0.42/1 um) while RST is high. RSTB then sits 0.26 to 0.42 V above the keeper's VRST, and during a reset it falls to 0.003 to 0.2 V and never below VSS (transient of the reset gate and its stack beside the keeper after a 1 kohm, 2 ns reset edge, at tt, ss and ff, 0 to 70 C, 1.62 and 1.98 V). The old inverter gave a dip to -0.45 to -0.53 V in the same deck. Within 20 us of the reset's end RSTB is 0.06 V (ss, 0 C) to 0.29 V (ff, 70 C) above the keeper's VRST and well above the awake gates. At 70 C it is within 5 mV of its level 1 ms after the reset. At ss and 0 C it is still 0.07 V short after 2 ms, where the pfet's channel leaks least. In copies of the drift bench that print the gate levels (ngspice outside signoff, ss and ff at 70 C), the sensing gate slept between 0.08 V below and 0.13 V above VRST over pH 4 to 10, so RSTB is above the pfet's higher terminal and well within the gate-induced drain leakage bound. VHOLD does not move with EN, so the parked pairs of a scan keep the same margin.

A first cut pulled RSTB up to VHOLD through a pfet switched by RST. It held the gates as well, and its control scan at tt moved a reading by 0.015 mV, but the scan's operating point at ss no longer converged (gmin and source stepping failed, and ngspice fell back to a transient operating point), and the scan at ss did not finish within its 30 minutes against 9.8 min before the change (``signoff sim signoff/phr_channel8.toml scan --corner ss --samples 0``), so the whole CI failed on it. In copies of that run (ngspice outside signoff, the first 2 to 150 us) the operating point converged with RSTB held by a voltage source, and failed with RSTB reached from a forced VHOLD through the pfet or through 1 Mohm. With an nfet diode from VHOLD it converged and ran the first 150 us in 116 s, against 98 s for the old design. An lvt follower from VDD on VHOLD, tried next because a diode drains VHOLD while RST is high, converged in the copies, but in the redrawn pair's own run at ss its operating point failed and the scan again ran past 19 min, so the diode was kept. The operating point of the scan at ss is marginal in every version, the old design's included, which needed gmin stepping. With the design as drawn it fails there too and ngspice starts from a transient operating point, and the scan at ss runs in 14.5 min and at tt in 9.1 min (``signoff sim`` of the scan, samples 0), every READY reporting its own channel.

Each hold stack stands on the outer side of its follower's reset switch, beyond the gap or the reference capacitors. A first layout that put it between the switch and the capacitors lengthened both gate tracks by about 50 um and added 1.6 fF of unbootstrapped and 6 fF of bootstrapped capacitance to each gate. With the stacks outside, the reference pfet's RSTB slot stood beside C2's slot on FGR, which the sensing side has no twin of, and FGR carried 0.74 fF to its RSTB against 0.16 fF between FGS and its own. RSTB settles for milliseconds after each reset while VHOLD recovers, and that difference carried its creep into every reading: the control scan at tt moved a reading by 0.127 mV and at ss by 0.136 mV. A clearance of 4 um between the reference switch and C2 brings FGR's coupling to 0.25 fF and the control scan at tt to 0.035 mV (``signoff sim`` of the scan at tt and ss, samples 0).

Result. In the whole CI run at 5bebf4a (``.ci/run`` on a clean clone, 22 minutes, every configuration SIGNOFF PASS) the drift bench gives 0.006 to 0.21 mV of 1 s drift at 70 C over pH 4, 7 and 10, the worst at ff, 1.62 V and pH 10, and the hold bench's differential loss stays within 0.26 mV per 1 s sleep. The control scan moves a reading by at most 0.041 mV at VOUT (tt, three samples), 0.023 mV at ss and 0.030 mV at ff. The sixteen hold stacks raise the eight channels' sleep current from 0.0068 to 0.050 uA at ff and 70 C, and the single channel's from 0.0063 to 0.0117 uA. The rejection rows moved to 47.8 dB at tt and 41.4 dB at ss (20 samples), against 54.6 and 43.2 dB before the change, which was not traced further, and every row of both channel configurations holds. The drift bench's cases at pH 4 and 10 are the rows drift_surface (tt, ss and ff at 70 C) and drift_surface_low_supply (ff, 70 C, 1.62 V), and the scan bench reads its control scan with the even channels below pH 7.
