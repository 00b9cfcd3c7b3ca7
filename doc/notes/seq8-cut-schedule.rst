Eight-channel bench: next wake inside a started reset
=====================================================

The first run of the seq8 bench gave 331 misses, all in the cases that drop WAKE inside a pair's reset. The bench started the next case 12 us after WAKE fell, but a started reset holds the wake for up to N_RST cycles after that. WAKE therefore rose again before the reset had ended, the sequencer saw WAKE high at the reset's end and carried on with the scan, and every later edge of the case and of the next one came where the bench did not expect it.

The bench now starts the next case 12 us after the later of WAKE's fall and the end of a started reset, as the single-channel bench does. With that schedule all 171 cases passed. The sequencer's behaviour was left as it is, and it is the single channel's as well: a wake whose WAKE falls and rises again before a started reset ends continues once the reset ends. In a scan the next pair's ENP has then fallen, so that pair wakes again at the next step's start and its READY waits N_SETTLE cycles from there.
