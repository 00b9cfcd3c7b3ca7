phr_pair layout
===============

The drawn pair holds the two followers with their shield drives, the two reset gates, the reference capacitor with its dummy and the dummy's load, and the two follower bias legs, as spice/phr_pair.spice and its four leaf schematics give them. It is drawn by layout/phr_pair.tcl in Magic from the kit's device generators, with the shared helpers of layout/draw.tcl, and ``make build/layout/phr_pair.gds`` writes the GDS. The LVS schematic, build/netlist/phr_pair.spice, is the pair's netlist above the four leaf netlists with their estimated wire loads removed, because extraction gives the drawn wiring's capacitance instead.

.. figure:: phr_pair.png

   The pair as built (met1 blue, met2 pink, met3 green, MIM capacitors as dark squares). The image is drawn by ``$PYTHON_EXE layout/render.py build/layout/phr_pair.gds doc/phr_pair.png 1200`` from the built GDS.

Floorplan
---------

The pair is 526.9 um wide and 87.0 um high (45,855 um2, ``signoff run signoff/phr_pair.toml`` in the CI run at 5bebf4a). Its devices stand in two rows, and each row is wired through the channel of met2 tracks on its inner side, so that both channels lie between the rows.

==========  ==========================================================================  ==============
Row         Contents, from left to right                                                Channel
==========  ==========================================================================  ==============
top         sensing follower's pfets, sensing hold stack and RSTB diode, empty space as   below the row
            wide as the capacitors and their clearance, sensing reset switch, the four
            halves of M1, reference reset switch, a 4 um clearance, C2, C1 and C4,
            reference hold stack and RSTB diode, reference follower's pfets
bottom      sensing bias leg (MSW, MC, MN), sensing follower's nfets and C3, the same     above the row
            of the reference side in mirrored order
==========  ==========================================================================  ==============

The axis of the pair runs between the two middle halves of M1. The bottom row is centred on it. In the top row the capacitors of the reference side are balanced by an empty space on the sensing side, whose width is found by a dry run of the row, so that every follower, reset and bias device has its mirror image at the same distance from the axis (see the note on the offset of the reference follower's pfets). The top row is 509 um long against 448 um for the bottom row, because each hold stack with its clearance adds about 49 um on its side.

Matching
--------

Each M1 is drawn as two halves of two fingers (W = 14.5 um, L = 0.18 um), placed S R R S from the left, so that the two devices share one centroid. Each half has its own n-well and guard ring, tied to its own follower output, because the two followers' wells are at different potentials. The shield replica M20 stands among its follower's pfets, in an n-well of its own that is tied to the same output as M1's. The wide devices are drawn in fingers of at most 16 um, which keeps each row as high as its tallest long-channel device: M6 and M4 in two fingers of 12 um, and M3 and M9 in two fingers of 16 um. A device of the reference side is the mirror image of its sensing twin. It stands at the mirrored place and is drawn flipped, so that its jogs and slots lie on the mirrored sides and each held gate has the same neighbours.

Each reset gate is drawn in two parts. The switch (M1 and M2) stands next to the M1 halves, and the hold stack with the RSTB diode and pull-down stands outside the gap or the capacitors, so that the gate tracks do not run past it. C2 stands 4 um clear of the reference switch, because its FGR slot beside the reference pfet's RSTB slot coupled 0.74 fF from RSTB into FGR, against 0.16 fF on the sensing side, and RSTB settles for milliseconds after a reset (the note on the reset pfet's gate held below the held gate). The reset pfet's drain on the held gate is drawn 0.04 um longer than its source, which gives it the larger junction of the schematic (0.1386 um2 and 1.500 um drawn, 0.1289 um2 and 1.5024 um in the schematic), so that its leakage cancels the nfet drain's. The drawn perimeter is 0.16 % short because the 5 nm grid moves it in steps of 10 nm.

Bias legs
---------

Each leg of phr_sink stands at the outer end of the bottom row, below the pfets M7, M5 and M6 of the follower whose current it sinks, with MSW outermost, then MC (five fingers of 4 um, L = 1 um) and MN (five fingers of 2 um, L = 8 um). The reference leg is the flipped image of the sensing one at the mirrored place. The legs' drains (IBS and IBR) reach the upper channel through the links at the row ends, the sensing one on the left and the reference one on the right.

NBIAS and NCAS are shared by every pair that one bias serves, so they take the two tracks of the lower channel farthest from the row, beside the VSS track. There they are crossed only by their own stubs, and the nets that move when the pair wakes couple 3.8 fF into NBIAS in all (VSS, NCAS and the legs' own nodes between MC and MN left out), mostly from IBR, ENP and the reference follower's inner nets. With the tracks in row order this was 16.3 fF, 9.4 fF of it from the sensing follower's shunt source node (see the note on the gate-line tracks).

Gate routes
-----------

FGS and FGR each run on one met2 track next to the top row, from the M1 halves to their reset gate and, for FGR, to the top plates of C1 and C2. Each gate track lies between two tracks of its own follower output, which are tied together by met1 straps beyond the ends of the gate track, so that the route's capacitance to its neighbours is bootstrapped. The two gate tracks are the mirror images of each other about the axis. The shield tracks stay on the follower outputs and are not moved to SHD and DR, and there is no met1 plate under the gate tracks, because capacitance on SHD lifts each gate further in sleep (see the note on the shield of the gate routes).

In the extracted netlist of ``signoff run signoff/phr_pair.toml`` in the CI run at 5bebf4a, FGS has 12.5 fF to SHS and 1.0 fF to the drain of M1, and FGR 13.3 fF to OUTR and 4.9 fF to DR at the edge of C2. FGS carries 6.9 fF that the follower does not bootstrap (5.0 fF to the substrate, 0.7 fF to VDD, the rest to the reset gate's nets and the other side, 0.16 fF of it to RSTB), and FGR 10.9 fF (6.4 fF to the substrate, 1.9 fF to SHS, 0.9 fF to VDD and 0.25 fF to RSTB among them), with another 10.3 fF to REFE at the edge of C1. Within the four halves of M1 the FGR stubs cross the sensing tracks, because the FGR track lies farther from the row.

Wiring
------

Each terminal of a device is taken by a met2 jog to a slot beside the device, and from the slot a met3 stub runs to the net's track in the row's channel. A net has one track in each channel where it appears, and nets found in both channels are joined by met3 links beyond the ends of the rows, the sensing side's nets at the left end and all others at the right. Every MOS device has its own guard ring, which ties its body to its net. VSS is the only net that taps the substrate.

Ports
-----

Every port is labelled on its met2 track at the track's left end, in the upper channel where the net has a track there. FGR, DR, IBS and IBR carry labels in the same way without being ports, so that benches find them by name in an extraction that does not match its schematic, as under a planted fault.

==========  ===============  ==========================================
Port        Channel          Net
==========  ===============  ==========================================
VDD         upper            supply
VSS         both             ground, the only substrate tap
ENP         both             the pair's enable, followers and bias legs
RST         upper            reset of both gates
VRST        upper            reset level
NBIAS       lower            gate line of the legs' sinks MN
NCAS        lower            gate line of the legs' cascodes MC
REFE        upper            bottom plate of C1
FGS         upper            sensing gate
SHS         both             sensing follower output
SHD         both             sensing shield drive, to the sensor's met1 shield
OUTR        both             reference follower output
==========  ===============  ==========================================

Verification
------------

signoff/phr_pair.toml judges the drawn pair. ``signoff run signoff/phr_pair.toml`` in the CI run at 5bebf4a ended SIGNOFF PASS. It gave zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 71 devices and 12 ports, and the rows below on the extracted pair. The bench (benches/pair.sp) holds the pair alone. Both gate lines come from a bench reference of 1 uA into a self-cascoded diode of the legs' sizes, VRST is a stiff level per corner, ENP and RST come through 1 kohm with 2 ns edges, the sensor model sits on FGS with its shield on SHD, and SHS and OUTR each drive a 435 um res_high_po_0p69 input unit to mid-supply.

===============================================  ===========  ==========  ==========  ==========
Row                                              Limit        tt          ss          ff
===============================================  ===========  ==========  ==========  ==========
follower_gain, from the gates to SHS - OUTR      0.99 to 1.0  0.9960      0.9966      0.9948
surface_gain, from the surface (stretch)         none         0.9350      0.9369      0.9320
rejection, surface over REFE step (stretch)      none         50.5 dB     42.2 dB     52.7 dB
area (stretch)                                   none         45,855 um2
===============================================  ===========  ==========  ==========  ==========

signoff notes that the deck holds four kit devices in no layout, which are the bench's reference diode and the two input units. No mismatch run is part of this configuration. Copies of the three decks of this configuration's run before the reset gates gained their hold stacks (the legs are unchanged since), with a 0 V source added in the drain of each MSW and run in ngspice outside signoff, gave leg currents of 1.000, 0.968 and 1.028 uA at tt, ss and ff, equal on both sides.

The planted layout fault (tests/faults/pair_m1_well_at_vdd.patch) wires the well tap of one sensing half of M1 to VDD, and LVS fails on it in the same run.
