Counts of the eight-channel path test
=====================================

After N_WAKE was added and the eight-channel counts moved into rtl/phr_seq8_cosim.sv, tests/seq8_path.test failed its image-present case (status and EN delay right, scan time and pair 7's enable wrong). The test predicted the eighth READY from N_SETTLE, N_MUX and N_READ as written in the defaults of rtl/phr_seq.sv, which are the single channel's, and from a formula in which N_MUX set every step but the first.

The test now builds the eight-channel reset test in Icarus, reads the counts that it prints from the elaborated design, and follows the scan's rules step by step with sequence::ready_due, as the seq8 bench does. The run then gave the eighth READY 88 cycles after EN and pair 7's enable 73 cycles after it, and both cases passed.
