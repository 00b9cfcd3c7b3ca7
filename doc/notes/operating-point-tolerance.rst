Operating points with the gates floating at reltol 1e-4
=======================================================

The channel's benches now run at reltol of 1e-4 (the configuration's ``[spice] options``), which the held gates need (see the note on solver convergence). Two decks that start from an operating point with the channel awake then failed at ss on the drawn leaves, while every deck that starts asleep did not.

The model bench's gate run held EN high from the start. Its operating point went through dynamic gmin stepping, true gmin stepping and source stepping, failed each, and ngspice fell back to a transient operating point, whose warning the measurement package takes as a failed run. The stability bench's operating points failed the same way and fell back to a transient operating point in every pass of its offset trim. That fallback leaves FGR, which is held only through 1e12 ohm, far from its DC level, so the trim never settled and the bench stopped with the reference gate 78 mV from its set point (``signoff sim signoff/phr_channel.toml stability --corner ss``).

A deck of the extracted bias alone with its legs and loads, EN high, at ss, showed the cause. With gmin of 1e-18 and reltol of 1e-4 the operating point fails. It converges at once with gmin of 1e-18 and reltol of 1e-3, with the default gmin at reltol of 1e-4, and at gmin of 1e-18 and reltol of 1e-4 when it starts from an earlier solution. The solution is the same in every case that converges (NBIAS 0.6396 V, NCAS 0.7886 V, VRST 0.4776 V).

The gate run now wakes the channel at 2 us as the other benches do, with the reset moved to 12 to 19 us, and its figures are those of the failing deck's transient operating point within 3 uV. The stability bench, which holds no gate in a transient, runs its operating points and AC sweeps at reltol of 1e-3 and says so in its deck. At ss its margins then come out in 14 s: 66.9 deg for the op-amp loop and 77.4 deg for the worse follower loop.
