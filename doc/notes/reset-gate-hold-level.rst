Reset pfet gate held below the held gate
========================================

Cause. The reset gate's inverter pulled the reset pfet's gate (RSTB) up to VRST through a long nfet diode, which cannot lift it to VRST. In sleep RSTB sat 0.15 to 0.25 V below the keeper's VRST, and awake at 0.1 to 0.4 V against VRST near 0.55 V. The drift and hold benches calibrate in the pH 7 buffer and keep the surface there, so both held gates slept at VRST and the off pfet had nothing across it. With the surface moved to pH 4 after the calibration, the sensing gate sleeps about 0.1 V above VRST, the pfet's gate is then 0.3 V or more below its source on the gate, and a few fA run from FGS to VRST. A surface at pH 10 puts the gate below VRST, where VRST is the pfet's source, so the loss is lopsided. The drift bench with the surface held at pH 4 and 10 after a pH 7 calibration (``signoff sim signoff/phr_channel.toml drift`` with ``--at hold_ph=4,7,10`` at tt, ss and ff at 70 C, and at ff with 1.62 V, extracted leaves, before the change) gave the 1 s drift below, in mV at the surface with the electrode at 0.9 V.

==================  ========  ========  ========
Case, 70 C          pH 4      pH 7      pH 10
==================  ========  ========  ========
tt, 1.8 V           -1.50     0.005     0.17
ss, 1.62 V          -2.16     -0.083    0.12
ff, 1.98 V          -1.04     0.13      0.26
ff, 1.62 V          -4.67     0.28      0.73
==================  ========  ========  ========

In the eight-channel scan the parked pairs' gates sit at their sleep level while EN keeps VRST at its awake level, so their reset pfets carried the same current for most of the scan. With the even channels read below pH 7 (channel 0 at pH 4), the control scan moved readings by up to 0.228 mV at VOUT against the 0.05 mV row (``signoff sim signoff/phr_channel8.toml scan --corner tt --samples 0``, before the change). It had read every channel above pH 7.

A DC sweep of the reset pfet alone (0.42/8 um with its drawn drain, ngspice with the kit's combined library at tt, ss and ff, 0 to 70 C, 1.62 and 1.98 V) bounds its gate. The channel leaks less than 0.01 fA into the gate once its gate is no more than 0.05 to 0.1 V below the higher of its two terminals, and gate-induced drain leakage stays below 0.01 fA while the gate is no more than about 0.8 V above the held gate. A gate at VDD, the first design, fails the second bound in sleep (reset pfet leakage note), and one at VRST, tried by pulling RSTB up through a pfet from VRST, fails the first bound wherever the held gate sits above VRST and gave readings that moved by tens of millivolts in the scan.

Fix. Each reset gate now holds RSTB at VHOLD, one pfet diode above a copy of the keeper's VRST. A stack of two pfet diodes (16/0.5 um, each in its own well) over two nfet diodes (0.42/16 um) from VDD to VSS copies the bias keeper at half its pfet width and twice its nfet length, so VHOLD lies 0.41 to 0.57 V above the keeper's VRST, and the stack draws 0.004 to 2.7 nA (DC runs of the stack beside the keeper at tt, ss and ff, 0 to 70 C, 1.62 and 1.98 V). The inverter (pfet and nfet of 0.42/0.5 um) pulls RSTB to VSS during the reset and to VHOLD otherwise. In sleep the held gates lie within about -0.15 to +0.25 V of VRST over pH 4 to 10, so RSTB is 0.25 V or more above the pfet's higher terminal and at most about 0.65 V above the held gate. VHOLD does not move with EN, so the parked pairs of a scan keep the same margin, and awake the read pair's gate sits 0.55 to 1.1 V below RSTB for the length of a wake. The short inverter nfet also ends RSTB's dip below VSS at the end of the reset, from -0.45 to -0.53 V to -0.03 to -0.06 V (transient of the reset gate alone after a 1 kohm, 2 ns reset edge, at tt, ss and ff).

Each hold stack stands on the outer side of its follower's reset switch, beyond the gap or the reference capacitors, so that the gate tracks stay as short as before. The pair is 51 um longer (45,072 um2).

Result. The same drift runs on the redrawn pair give 0.012 to 0.20 mV, the worst at ff, 1.62 V and pH 10, and the hold bench's differential loss stays within 0.25 mV per 1 s sleep (``signoff sim`` of the drift and hold benches, extracted leaves, after the change). The drift bench's cases at pH 4 and 10 are now the rows drift_surface (tt, ss and ff at 70 C) and drift_surface_low_supply (ff, 70 C, 1.62 V), and the scan bench reads its control scan with the even channels below pH 7.
