Op-amp input fingers in the extracted diffamp
=============================================

The crossing and hold benches judge the op-amp's input pair by V_DS beyond V_DSAT, and the stability bench by ngspice's own V_DS and V_DSAT of the pair. On the schematic the pair is M1 and M2 of phr_opamp, each drawn with its drain on the first stage and its source on the tail. In the extracted phr_diffamp the pair is eight fingers, and Magic writes some of them with drain and source exchanged, since the two ends of a finger are alike. The first run of the crossing bench on the drawn leaves at ss gave a pair margin of -1.24 V, and the stability bench refused the operating point of a finger whose V_DS and V_DSAT had unlike signs.

The scripts now find the tail as the one terminal that every device gated by P or N shares, and take it as each finger's source, so that the threshold replica and the margin see the right ends. The stability bench turns V_DS round where its sign differs from V_DSAT's. At ss the crossing pair margin is 0.172 V and the hold bench's 0.235 V, against 0.162 V and 0.224 V on the schematic op-amp in the earlier whole run.

The same crossing run first gave a margin near zero for a second reason: the channel's instance was read from the first line of benches/fixture.spice that ends with phr_channel, which is a comment, so the replica's bulk was tied to a net named after a word of it. The reader now takes only instance lines.
