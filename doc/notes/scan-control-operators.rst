Comparison operators in the scan bench's control section
========================================================

The scan bench checks that each READY it reads belongs to the channel that the sequencer reports on CH, and quits when it does not. Its first cut wrote the check with ``>`` and ``<>``. ngspice's control section takes ``<`` and ``>`` on a ``let`` or ``if`` line as redirection, so every check printed "ambiguous output redirect" and the comparison was never made. The same first cut closed the calibration scan's window 336 us after WAKE, before the eighth READY, and the broken check let the first READY of the next scan stand as the calibration scan's eighth (a calibration scan of 371.5 us at tt on the real sequencer, read from that run's log).

The bench now writes every comparison with ``gt``, ``ne``, ``eq`` and ``or``, which a ten-line deck showed to work in both ``let`` and ``if``, and the calibration window is 350 cycles, past the eighth READY of the calibration scan. The sleep and linearity benches for eight channels use the same operators.
