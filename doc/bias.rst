phr_bias
========

phr_bias turns the 1 uA bench reference on IREF into the gate lines of the follower legs (NBIAS and NCAS), the op-amp's bias current (IBA) and the reset level of the held gates (VRST). The follower legs themselves are phr_sink leaves inside each phr_pair, so one bias can serve one pair or eight, and the far end of a long bias line carries only gate voltages. The schematic is xschem/phr_bias.sch, and layout/phr_bias.tcl draws it in Magic.

Mirror
------

The reference is a wide-swing cascode of the legs' sizes. IREF flows through the enable switch MEN onto NCAS, through the resistor RC onto NBIAS, and down through the cascode MCREF (20/1 um, five fingers) and the sink MNREF (10/8 um, five fingers). MCREF's gate is on NCAS and its drain on NBIAS, which drives MNREF's gate, so NBIAS settles where MNREF carries IREF with its drain held by MCREF. Each copy (the pfet diode's sink MCP over MNP, the replica sink MCV over MNV and every phr_sink leg) has its cascode on NCAS and its sink on NBIAS at the reference's current density, so its sink sees the reference's V_DS whatever its own drain does.

The reference is one branch that IREF alone sets. A separate NCAS branch fed from the pfet mirror would make the mirror depend on its own cascode line and would hold a state at zero current, which would need a start-up circuit.

NCAS
----

NCAS lies IREF times RC above NBIAS. RC is a res_high_po_0p35 of L = 130 um, about 130 kohm, so NCAS is 0.13 to 0.14 V over NBIAS and the sinks run at V_DS of 0.16 to 0.20 V, above their V_DSAT. A self-cascode of the same devices holds the sink near 0.08 V, at the edge of saturation. A leg's drain sits on the follower's current diode (pfet_01v8 16/16 um to VDD), lowest at ss, 0 C and 1.62 V (0.37 V). There the leg's sink keeps 0.106 V over its V_DSAT and its cascode 0.134 V, so both are saturated at every corner and temperature.

VRST generator and keeper
-------------------------

The pfet mirror (pfet_01v8_lvt self-cascodes MPx under MQx, all on PGATE) copies the reference from the diode MQP and MPP, which MCP and MNP sink. MQV and MPV source 1 uA into MID. MCV and MNV sink 0.4 uA through the replica MREP (pfet_01v8 5.8/0.18 um, M1 of the follower at its current density, well at its source MID), and the remaining 0.6 uA flows down the stack of nfet diodes MDU and MDL. VRST is therefore the stack's two V_GS less the replica's V_SG, referred to VSS. MQA and MPA source IBA.

In sleep the passive keeper (MKS, the pfet diodes MKP1 and MKP2 and the long nfet diodes MKN1 and MKN2) holds VRST near the held gates' sleep level. It is off while EN is high, so it never loads the replica.

Enable
------

EN drives the inverter MPI and MNI, whose output is the sleep line. In sleep MSP pulls PGATE to VDD and turns off every pfet source, MDB opens the stack, MEN disconnects IREF, MSN pulls IREF to VSS, and MSB pulls NBIAS to VSS, with NCAS following through RC. Only the keeper draws current. MEN is an nfet_01v8_lvt because its source sits on NCAS near 0.8 V and an nfet_01v8 cannot pass 1 uA from 1.62 V at 0 C (doc/notes/bias-reference-switch.rst). Both of its sides are at VSS in sleep, so it leaks nothing.

Ports
-----

=======  =========  =====================================================================
Port     Direction  Description
=======  =========  =====================================================================
VDD      supply     1.62 to 1.98 V
VSS      supply     ground
EN       in         analog enable, 1.8 V logic
IREF     in         1 uA reference current, from a source enabled with EN
VRST     out        reset level of the held gates awake, held by the keeper in sleep
NBIAS    out        gate line of the follower legs' sinks, at VSS in sleep
NCAS     out        gate line of the follower legs' cascodes, at VSS in sleep
IBA      out        1 uA into the op-amp's bias diode, off in sleep
=======  =========  =====================================================================

Layout
------

.. figure:: phr_bias.png

   The bias as built (met1 blue, met2 pink, met3 green, resistor poly red), rendered from build/layout/phr_bias.gds by layout/render.py.

The bias is drawn from the kit's device generators in two rows, each wired through its own channel of met2 tracks, one a net, that its terminals reach on met3. The channels are joined by met3 links at the right end. The top row holds, from the left, the enable inverter, RC in eight stripes of 16.25 um in series, MSP, the pfet mirror, MREP, the stack and the keeper. The bottom row holds MSN, MEN and MSB, then the cascodes and the sinks of the nfet mirror. The block is 11,337 um2, about 171 by 66 um.

The mirror's legs are matched by standing side by side in one orientation with equal fingers: MCP, MCREF and MCV (fingers of 4/1 um), and MNP, MNREF and MNV (fingers of 2/8 um), the reference in the middle of each group. The pfet mirror's lower devices MPP, MPV and MPA stand side by side, and its upper devices MQP, MQV and MQA beside them. MREP is drawn as the follower's M1 is, a pfet_01v8 of L = 0.18 um in its own n-well and guard ring, tied to its source MID. The keeper's pfets MKP1 and MKP2 and the stack's MDU are drawn as the single fingers of the schematic, because the kit's models give a fingered device a different current in ngspice (doc/notes/bias-finger-binning.rst). Every device has its own guard ring, and the substrate is tied to VSS only. The EN track is separated from NBIAS and NCAS by the VSS track in the lower channel.

Ports are labelled on their met2 tracks in the top cell.

Verification
------------

signoff/phr_bias.toml judges the drawn bias on its own: DRC in KLayout and Magic, LVS, and its rows on the extracted bias at tt (37 C, 1.8 V), ss (0 C, 1.62 V) and ff (70 C, 1.98 V), each also at 0, 37 and 70 C. benches/bias.sp feeds IREF from a bench source switched with EN, drives EN through 1 kohm with 2 ns edges, and loads the bias with its next stages: two phr_sink legs each into a copy of the follower's current diode, the op-amp's bias diode on IBA (nfet_01v8 4/2 um), two reset gates (2 fF) and the routes of phr_channel. It reads the awake figures 93 us after EN rises and the sleep figures 9.9 ms after it falls.

The figures below are from ``signoff run signoff/phr_bias.toml -j 2`` (SIGNOFF PASS, extracted bias).

====================  ==================  ===============  ===============  ======
Row                   Limit               Least            Greatest         Status
====================  ==================  ===============  ===============  ======
vrst_awake            0.47 to 0.57 V      0.4776 V (ss)    0.5552 V (ff)    met
vrst_awake_top        at most 0.49 V      0.4776 V (ss)                     met
vrst_awake_floor      at least 0.50 V     0.5552 V (ff)                     met
vrst_sleep            0.5 to 1.1 V        0.642 V (ss)     0.984 V (ff)     met
leg_current           0.9 to 1.1 uA       0.971 uA (ff)    1.027 uA (ss)    met
leg_margin            at least 0 V        0.086 V (ff)     0.106 V (ss)     met
sleep_current         at most 16 nA       0.022 nA (ss)    6.16 nA (ff)     met
area (stretch)        none                11,337 um2                        measured
====================  ==================  ===============  ===============  ======

The windows of vrst_awake lie about the levels with which the follower benches were closed. The top of the follower output bounds VRST at ss, 0 C and 1.62 V (0.49 V at most), and the wake dip toward the gate floor bounds it at ff, 70 C and 1.98 V (0.50 V at least), as doc/notes/vrst-stack.rst gives them. vrst_sleep is held to the held gates' sleep level.

The bench's legs are the schematic phr_sink, whose devices are single instances of five fingers, while the drawn reference is extracted finger by finger. The model bins differ between the two, which moves the leg by up to 3.6%. With the leg written as single fingers, as its own layout extracts, the same bench on the extracted bias gives 0.999 to 1.000 uA at every corner and temperature, and on the schematic bias 0.999 to 1.000 uA as well. The extracted VRST lies within 3.1 mV of the schematic's, awake and in sleep.
