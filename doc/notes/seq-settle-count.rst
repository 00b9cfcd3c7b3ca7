Sequencer settle count
======================

phr_seq raises READY N_SETTLE clock cycles after EN, and N_SETTLE must give twice the worst settling of the output after EN. The default of 16 cycles was chosen for a planned settling of 8 us. The wake bench with the sequencer co-simulated on the extracted core (signoff sim of the wake bench of commit b905dbc at tt, ss and ff, ordinary wake at pH 10, and a copy of the bench at pH 4) measures the output within 0.5 % of its final value as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - EN to settled, pH 10
     - EN to settled, pH 4
     - WAKE to settled, pH 10
   * - tt
     - 7.93 us
     - 7.78 us
     - 10.43 us
   * - ss
     - 8.07 us
     - 7.98 us
     - 10.57 us
   * - ff
     - 8.04 us
     - 7.63 us
     - 10.54 us

The worst is 8.07 us at ss, so 16 cycles give 1.98 times the settling and fall just short of the rule. The fix is N_SETTLE = 17, which is now the sequencer's default and gives 2.1 times the worst settling. The wake row is met with either count, because READY at 18.5 us after WAKE already comes later than the settled output. EN follows WAKE after 2 to 3 cycles of the synchroniser, depending on the phase of WAKE to the clock, so the settled output lies 10.1 to 11.1 us after WAKE at worst.

With the follower legs moved into the drawn pair and every leaf extracted, the wake bench of the whole run at 4779f36 settles 8.16, 8.26 and 7.99 us after EN at tt, ss and ff (ordinary wake at pH 10). The worst, 8.26 us at ss, still fits twice into 17 cycles (2.06 times), so N_SETTLE stays at 17.
