Body jog of narrow fingers
==========================

The first layout of the bias took every device of more than one finger out with its source jog at a quarter finger below the centre, its drain jog a quarter above and its body jog at the centre. The pfet mirror's lower devices MPP, MPV and MPA have fingers of 1 um, so the drain jog at 0.25 um and the body jog at 0 overlapped on met2, and LVS found PCASP, PCASV and PCASA shorted to VDD (signoff extract signoff/phr_bias.toml). The body is now taken at the height of the top gate bar wherever a finger is narrower than 2 um, clear of both the source and the drain jogs, as the one-finger devices already were.
