Offset of the reference follower's pfets
========================================

The first build of the pair took the empty space on the sensing side of the top row from the core's script, as the sum of the three capacitors' outlines plus 3 um each. The instance centres read from the saved phr_pair.mag put every pair of twins of the reset gates, M1 and the bottom row on the axis, but the midpoint of each pair of the followers' pfets 1.5 um to the right of it. The reference capacitors take 3.0 um more of the row than the space allowed, because the room before each capacitor is set by its two slots, the nearer one 1.6 um off its outline, and by the slots of the device before it, not by a fixed 3 um. Every pfet of the reference follower thus stood 3.0 um farther from the axis than its sensing twin. A build of the core's script in a scratch folder shows the same 1.5 um.

The width of the space is now found by a dry run of the top row with an empty space, as the sum of the origins of the two M7 less that of the two middle halves of M1, and every pair of twins in both rows is centred on the axis within the 5 nm grid. The follower pair's rows did not move (``signoff sim signoff/phr_pair.toml pair`` at tt, ss and ff before the change, and ``signoff run signoff/phr_pair.toml -j 2`` after it, both 0.99605, 0.99665 and 0.99475 V/V), since every device of the followers keeps its size and the gate routes keep their neighbours.
