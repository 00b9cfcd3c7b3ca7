Eight-channel bench: settling band at the end of a scan
=======================================================

With the planted fault tests/faults/seq_sel_with_ready.patch the seq8 bench stopped with "measure: the signal ends outside its band" instead of counting misses. In the last step of a scan the fault takes EN low on the edge where READY falls, so VOUT is 0 at the end of the interval in which it should still be valid. The settling measure takes its band as 0.5 % of the value at that time, which is then zero wide, and it reports any later sample outside it as an error.

The bench now counts that error of the measure as the miss vout_valid_k (VOUT still moves at the end of its valid interval), and every other error of the measure still stops the bench. With the fault the bench then gave 1488 failures, and without it none.
