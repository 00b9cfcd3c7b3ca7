Differential change per ordinary wake
=====================================

The hold bench parts the differential change of the held gates per ordinary wake from their loss per second. It runs ten ordinary wakes 1 ms apart after its hold and takes SHS - OUTR 60 us into the first and into the last, divided by nine wakes and by the surface-to-output coupling of the follower pair. The first cut of that figure subtracted two node voltages that ngspice had measured separately, and ngspice keeps a measured value to seven digits, so on levels near 1.2 V the figure moved in steps of 0.12 uV. The bench now measures the difference SHS - OUTR itself.

The figure is near the solver's own charge error on the held gates. It was run at tt with the hold bench alone (``signoff sim signoff/phr_channel.toml hold --corner tt --samples 0 -D reltol=R``, revision 48971d6) at four tolerances.

============================  =========  =========  =========  =========
Setting                       1e-4       5e-5       2.5e-5     1.25e-5
============================  =========  =========  =========  =========
REFE 0.6 V, 37 C, uV          -10.13     0.56       -0.02      -0.23
REFE 0.6 V, 70 C, uV          -3.10      1.11       0.26       0.51
REFE 1.2 V, 37 C, uV          -9.60      0.63       0.06       0.49
REFE 1.2 V, 70 C, uV          -4.20      1.67       1.25       0.85
============================  =========  =========  =========  =========

At the configuration's reltol of 1e-4 that run read -3 to -10 uV at the surface. Below 5e-5 it stayed within 1.7 uV of zero but moved by up to 1 uV, and changed sign, between halvings, so it has no converged value to a tenth.

With the reset gates' hold stacks, ``make convergence`` at revision b93ad14 (the note on solver convergence) reads -0.2 to -5.2 uV at 1e-4, and halving the tolerance moves it by 16 to 48 % at three of the four settings. Its size is a few uV per wake at most, the solver's charge error, which DR-27 foresaw. Every other figure of the hold bench converged at 1e-4 in that run. The CI runs keep 1e-4, because a tighter tolerance gives no converged value either and no other figure needs it. The error budget carries the largest figure at 1e-4 (-5.2 uV, REFE 0.6 V, 37 C) over T_cal at one wake a second, 0.148 mV at the surface in the CI run at 5bebf4a; at that setting the figure at 5e-5 is smaller (-3.9 uV), so the term is overstated.
