Sequencer image under a folder with capitals
============================================

ngspice folds every line of a deck to lower case before the code models read it, and the path in d_cosim's sim_args is folded with the rest. A project checked out under a folder whose name holds a capital letter therefore asked Icarus for a path that does not exist. vvp printed "Unable to open input file" with the folded path, d_cosim warned that the co-simulator had 0 of its 4 inputs and outputs, and the sequencer's outputs stayed low, so a channel bench read a channel that never woke. A long bench in that state was seen to hang with both ngspice threads waiting.

The lines of a .control section keep their case, and d_cosim opens its image only when the first analysis starts. benches/sequencer.spice now has a control section of its own, which runs before the bench's analysis. It links build/seq/phr_seq_cosim.vvp into the run folder under a lower-case name, which the model line names without a folder, and it tests that the link can be read. When it cannot, the deck prints the missing path and quits with status 1 before any analysis, so the bench fails at once. The seq bench writes its own deck and copies the image into its run folder for the same reason.

tests/cosim_path.test runs benches/cosim_path.sp, a short deck with one ordinary wake, from a copy of the project under a folder whose name holds capitals. With the image, EN follows WAKE by 2 to 3 us and READY comes N_SETTLE cycles after EN. Without it, ngspice exits with status 1 and names the missing image. The wake bench also ran through signoff sim from a clone at /tmp/Integ, with READY at 19.5 us.
