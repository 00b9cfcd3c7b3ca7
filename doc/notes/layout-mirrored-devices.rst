Mirrored devices and capacitor plates
=====================================

The reference follower and reset gate are the mirror images of the sensing ones. The first cut mirrored a device by sending each terminal's jog to the other side. For a one-finger device whose source and drain vias sit at the same height, the source jog then crossed the drain via, and LVS found VRST shorted to FGR and the reference follower's inner nets shorted to VDD. A device was then mirrored by exchanging the nets of its source and drain stripes, each stripe keeping its jog on its own side. It is now drawn as the flipped image of its twin (see Gate coupling of the mirrored reset gates).

Mirroring a cap_mim_m3_1 sent its top plate's met4 jog across the via3 strip by which the generator reaches the bottom plate, which shorted FGR to OUTR and REFE. Capacitors are never mirrored, and both plates are taken out on the side away from that strip, the bottom plate's met3 to the nearer slot and the top plate's met4 over it to the farther one.
